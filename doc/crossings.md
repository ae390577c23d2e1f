# Crossings

The locked corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C,
bcs passives). Each block's shortest bench was also run once at the seven crossings that the specification's ranges
allow, with `signoff sim bench/side/crossings.toml BENCH --corner C` (schematic, nominal devices, no mismatch):

| Crossing | MOS | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ff_cold | ff | 1.08 V | 0 C | bcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

## Results

| Bench (block) | Figure | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|---|
| powerup (whole macro) | t_valid_us | 25.5 | 25.5 | 25.5 | 25.5 | 25.3 | 25.5 | 25.5 |
| powerup | iout_ua | 0.980 | 1.023 | 1.033 | **1.234** | **0.785** | 1.040 | 0.958 |
| powerup | idd_ua | 9.44 | 9.79 | 11.03 | 10.55 | 9.07 | 9.92 | 9.44 |
| loop (op-amp) | pm_deg | 77.2 | 69.2 | 73.6 | 68.4 | 80.1 | 72.7 | 74.6 |
| loop | gain_db | 89.3 | 91.9 | 86.7 | 88.8 | 87.1 | 91.7 | 92.2 |
| noise (comparator) | vn3_mv | **0.099** | 0.077 | 0.090 | 0.077 | **0.097** | 0.084 | 0.085 |
| dac (trim DAC) | lsb_mv | **1.018** | 0.891 | 0.924 | **1.006** | 0.936 | **1.026** | 0.931 |
| dac | range_mv | 15.76 | **13.81** | **14.30** | 15.59 | **14.48** | 15.89 | **14.42** |
| dac | srch_shift_lsb | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |
| dacloop (DAC bias loop) | overshoot_pct | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| startup | thr_pct | 7.7 | 15.6 | 7.8 | 11.2 | 17.0 | 17.5 | 15.0 |
| core | ipt_ratio | 1.341 | 1.296 | 1.296 | 1.347 | 1.259 | 1.323 | 1.305 |
| compliance (mirror) | dev_pct | 0.051 | 0.019 | 0.083 | 0.039 | 0.008 | 0.009 | 0.008 |
| drift (after trim) | tc_ppm | 41 | 112 | 102 | 173 | **389** | 38 | 88 |
| line | dev_pct | 0.056 | 0.020 | 0.066 | 0.021 | 0.073 | 0.022 | 0.023 |

Bold marks a figure outside the limit of its row at the locked corners. Every block works at every crossing: the
macro reaches VALID at 25.3 to 25.5 us, the loop keeps 68 deg of margin and 87 dB of gain, the start-up lets go at
7.7% of M4's final current or more, and the DAC's bias loop does not overshoot.

## What misses, and why

- **The DAC's LSB** leaves its 0.968 to 1.000 mV window off the ss_cold / ff_hot diagonal (0.891 to 1.026 mV), and
  its reach falls to 13.8 mV at ff_cold. The unit current follows the core current and ipt in a blend that puts
  the LSB at the same value at ss_cold and ff_hot. The other diagonal is not held by that blend, and the DAC's
  reference copy MNM carries 1.15 to 1.27 times its share (DIBL at its higher drain), which moves with process.
  Listed in signoff/pending (crossing_dac_lsb).
- **The output current** is 0.785 uA at ff_wcs and 1.234 uA at ss_bcs, outside 0.8 to 1.2 uA. It goes as the rppd
  sheet resistance, which the later absolute trim against an off-chip resistor is to take out (crossing_iout).
- **Drift** is 389 ppm/C at ff_wcs: M5 keeps only 2.4 Ut of VDS there and loses current as it warms (crossing_drift).
- **Comparator noise** three sigma is 0.097 to 0.099 mV at ff_wcs and ss_hot, over the 0.09 mV of the trim's split
  (crossing_noise).

These runs were made on the schematic before the core was drawn.
