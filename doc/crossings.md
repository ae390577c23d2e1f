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

## Attempts on drift at ff_wcs

The side bench `shares` (bench/side/shares.sp, in crossings.toml and side.toml) splits the core current at the
code the drift bench finds into its PTAT term (M4's current, equal to R1's) and its CTAT term (MB's current less
it), and reads what an M5 unit loses to its low VDS against a replica at VDS = VGS(M4). On the schematic at
ff_wcs the core runs at its lowest current density of all corners: VGS(M4) falls from 212 to 170 mV over 0 to 85 C,
M5's VDS from 5.9 to 2.4 Ut, and an M5 unit loses 5.1% of its current at 0 C and 13.8% at 85 C (5.3% and 8.0% at
tt). That loss takes dV at 85 C down to 94.4 mV (100.2 mV at tt), so the PTAT term rises by only 1208 ppm/C of the
output (1302 at tt). The CTAT term falls by 1598 ppm/C (1303 at tt) because VGS(M4) is lowest there and so falls
fastest relative to itself. The net is the bench's -389 ppm/C, a current that falls 3.2% over the range, most of it
above 45 C. ss_bcs is the opposite case (VGS(M4) 289 to 255 mV, PTAT +1251 and CTAT -1078 ppm/C, +173 net), and the
mirror adds 1 to 1.4 ppm/C anywhere. R1/R2 tilts every corner alike, so no ratio of the two holds ff_wcs and
ss_bcs within 250 ppm/C together. The spread between them has to shrink, and M5's loss is the part of it that the
core can change: fewer M5 units carry more current each and keep more VDS. That is reachable in this revision on
the schematic.

The first attempt (M4 : M5 = 1 : 4, R1 and R2 set again) meets the row at every crossing and keeps every gating row at the
locked corners, so no second or third attempt was made. With four units M5 keeps 3.3 Ut at ff_wcs and 85 C and loses
6.8% (shares bench), and dV falls to about two thirds, so R1 shrinks with it. R2 at 720u balances ss_bcs against
ff_wcs. A variant with R2 at 708.75u keeps drift_stretch (at most 120 ppm/C) at ff_hot, at the cost of the crossing
margin and of the DAC's LSB at ff_hot.

Drift (drift bench, tc_ppm, schematic; the locked corners with `--schematic`):

| Attempt | Change | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | M4 : M5 = 1 : 8, R1 450u, R2 731.25u | 41 | 112 | 102 | 173 | **389** | 38 | 88 | 20 | 49 | 101 | |
| 1 | M5e..h removed (1 : 4), R1 318.75u, R2 720u | 31 | 116 | 131 | 205 | 221 | 68 | 28 | 55 | 39 | 131 | mends; drift_stretch at ff_hot missed (131) |
| 1, variant | as 1 with R2 708.75u | 46 | 98 | 111 | 186 | 243 | 50 | 14 | 37 | 57 | 112 | mends; dac_lsb 0.9995 mV at ff_hot |

The other rows of attempt 1 (R2 720u), schematic, crossings first and the locked corners after them:

| Bench, figure | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|---|
| powerup, iout_ua | 0.989 | 1.027 | 1.056 | **1.243** | **0.7999** | 1.044 | 0.948 | 0.995 | 0.975 | 1.056 |
| powerup, t_valid_us | 25.5 | 25.5 | 25.5 | 25.5 | 25.3 | 25.5 | 25.5 | 25.5 | 25.5 | 25.3 |
| powerup, t_settle_us | 23.5 | 22.9 | 22.5 | 22.5 | 25.8 | 23.5 | 23.5 | 23.5 | 22.5 | 23.6 |
| powerup, idd_ua | 9.50 | 9.77 | 11.24 | 10.57 | 9.22 | 9.91 | 9.27 | 9.58 | 8.36 | 11.86 |
| core, ipt_ratio | 1.351 | 1.326 | 1.326 | 1.358 | 1.292 | 1.335 | 1.328 | 1.333 | 1.351 | 1.308 |
| startup, thr_pct | 7.7 | 15.8 | 7.6 | 11.2 | 16.8 | 17.6 | 15.1 | 16.8 | 14.5 | 12.9 |
| loop, pm_deg | 86.3 | 78.5 | 82.9 | 77.5 | 88.8 | 81.9 | 83.9 | 82.9 | 84.1 | 82.6 |
| loop, gain_db | 89.3 | 92.0 | 86.7 | 88.5 | 87.1 | 91.8 | 92.2 | 92.0 | 92.9 | 87.3 |
| dac, lsb_mv | **1.023** | 0.895 | 0.940 | **1.014** | 0.949 | **1.031** | 0.934 | 0.980 | 0.989 | 0.993 |
| dac, lsb_min_mv | 1.021 | **0.894** | **0.938** | 1.012 | **0.947** | 1.030 | **0.933** | 0.979 | 0.988 | 0.991 |
| dac, range_mv | 15.85 | **13.87** | **14.55** | 15.70 | **14.69** | 15.97 | **14.47** | 15.18 | 15.33 | 15.37 |
| line, dev_pct | 0.075 | 0.026 | 0.087 | 0.028 | 0.096 | 0.029 | 0.030 | 0.030 | 0.029 | 0.087 |
| compliance, dev_pct | 0.052 | 0.019 | 0.083 | 0.041 | 0.008 | 0.009 | 0.008 | 0.024 | 0.077 | 0.083 |
| noise, vn3_mv | **0.098** | 0.076 | 0.089 | 0.077 | **0.096** | 0.084 | 0.085 | 0.084 | 0.084 | 0.088 |
| dacloop, overshoot_pct | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| collapse, t_recover_us | 25.7 | 13.8 | 17.9 | 17.1 | 19.2 | 17.1 | 16.2 | 16.6 | 21.3 | 15.2 |

Every row that gates holds at tt, ss_cold and ff_hot, and bold marks a figure outside its row's limit as before.
The stretch row drift_stretch, met before at ff_hot (101 ppm/C), is missed there (131). The crossings' other
misses (DAC LSB, output current, noise) stay where they were. Recovery after a collapse is slower at ss_cold (21.3 us; 16.5 us in the README's schematic column) and
reaches 25.7 us at ss_hot, under the 30 us of recovery_time. The diodes' mismatch counts for more against the smaller dV: iout_spread (spread bench, 30
samples at tt, schematic) reads 0.972 to 1.031 uA, within 0.95 to 1.05 (0.978 to 1.017 in the README's schematic
column). What was not run: the trim and match mismatch rows and the extracted netlists. The layout still draws eight M5 units around M4, so the drawn core does not match
this schematic until it follows (a 1 + 4 cross, or four units and four dummies in the 3 x 3 array, with R1 at 318.75u
and R2a, R2b at 720u).

## Attempts on the output current against the passives

The output current is the core's VGS(M4)/R2 + dV/R1, copied by the mirror, so it follows the rppd sheet (234, 260
and 286 ohm/sq at bcs, typical and wcs) and VGS(M4). Each crossing has a locked corner with the same MOS, supply and
temperature and the other passives, so the two effects can be read apart (shares bench before the attempts,
schematic). ss_bcs gives 1.234 uA at 0 C against 0.971 at ss_cold, 1.271 times for a sheet ratio of 1.222, and
ff_wcs 0.785 uA at 85 C against 1.034 at ff_hot, 0.759 times for 0.818. The current moves more than the sheet
because VGS(M4) and dV grow with the current itself (VGS(M4) 289 against 279 mV at ss and 0 C, 170 against 185 mV
at ff and 85 C; dV 94.4 against 100.4 mV at ff), so it goes as the sheet to the power -1.2 cold and -1.4 at ff hot.
The MOS corners move VGS(M4) by about 30 mV at 0 C (249 mV at tt, 279 at ss, 222 at ff), 12% of it, and the CTAT
term carries two thirds of the current, which gives about 9% of it. At the locked corners the two effects cancel,
and at these two crossings they add. To keep 0.8 to 1.2 uA at both, the MOS part must stay within about +7% and -8%,
a third less than now. The CTAT share is not free, though: the drift row holds it where VGS(M4)'s fall balances
the PTAT term's rise. The levers left are a larger PTAT share (which tilts the drift), a flatter PTAT term so that
the balance needs less CTAT (R1 with a higher temperature coefficient), and a steeper CTAT term from a lower VGS(M4)
(which costs M5 its VDS again). None of them is reachable in this revision within the drift row, and the absolute
trim against an off-chip resistor that the specification plans for the next revision removes both effects.

The three attempts were made on top of the drift mend above (M4 : M5 = 1 : 4), each with R1 and R2 set for about
1 uA at tt. Output current (powerup bench, iout_ua) and drift (drift bench, tc_ppm), schematic, crossings and then
the locked corners (`--schematic`):

| Attempt | Change | Bench | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | drift mend (R1 318.75u, R2 720u) | powerup | 0.989 | 1.027 | 1.056 | **1.243** | **0.7999** | 1.044 | 0.948 | 0.995 | 0.975 | 1.056 |
| | | drift | 31 | 116 | 131 | 205 | 221 | 68 | 28 | 55 | 39 | 131 |
| 1 | larger PTAT share: R1 281.25u, R2 850u | powerup | 0.986 | 1.003 | 1.085 | 1.190 | 0.822 | 1.035 | 0.950 | 0.992 | 0.946 | 1.086 |
| | | drift | **492** | **707** | **723** | **719** | **408** | **611** | **614** | **621** | **481** | **724** |
| 2 | flatter PTAT term: R1 as rppd 84u in series with rsil 10600u (w 1u, +3100 ppm/C), R2 1126u | powerup | 0.924 | 1.109 | 1.110 | **1.263** | **0.796** | 1.044 | 0.976 | 1.010 | 0.941 | 1.111 |
| | | drift | 212 | 51 | 51 | 82 | **366** | 90 | 121 | 99 | 212 | 49 |
| 3 | steeper CTAT term: M4 and MP two units each, M5 eight (2 : 8), R1 213.75u, R2 855u | powerup | 0.999 | 1.039 | 1.078 | **1.223** | 0.822 | 1.051 | 0.969 | 1.009 | 0.963 | 1.078 |
| | | drift | **431** | **459** | **459** | **626** | 242 | **515** | **443** | **506** | **431** | **455** |

Other rows at the locked corners (schematic), tt / ss_cold / ff_hot:

| Attempt | core, ipt_ratio | dac, lsb_mv | dac, lsb_min_mv | dac, range_mv | other |
|---|---|---|---|---|---|
| 1 | 1.339 / 1.357 / 1.318 | 0.978 / 0.963 / **1.036** | 0.978 / **0.963** / 1.034 | 15.16 / **14.93** / 16.03 | startup thr_pct 14.3 / 12.4 / 10.9; loop pm_deg 82.3 / 83.5 / 81.1, gain_db 91.4 / 92.5 / 86.6; line dev_pct 0.075 / 0.030 / 0.080; compliance dev_pct 0.023 / 0.057 / 0.084; supply idd_ua 10.18 at tt |
| 2 | **1.124 / 1.134 / 1.113** | **1.025** / 0.990 / **1.083** | 1.024 / 0.989 / 1.081 | 15.88 / 15.34 / 16.75 | supply idd_ua 11.38 at tt |
| 3 | 1.319 / 1.342 / 1.279 | **1.018** / 0.999 / **1.068** | 1.017 / 0.998 / 1.060 | 15.76 / 15.48 / 16.44 | supply idd_ua 11.15 at tt |

Attempt 1 brings both crossings inside 0.8 to 1.2 uA (1.190 and 0.822 uA), but only because a drift of 400 to 720
ppm/C lifts the hot crossing and lowers the cold one: every drift figure misses, and the DAC's LSB leaves its window
at ss_cold and ff_hot, since the units follow the larger PTAT share. Attempt 2 flattens the PTAT term as meant, but
rsil's own spread (6.02 to 7.98 ohm/sq, 14%) is larger than rppd's, so the current spreads further (1.263 and 0.796
uA); ipt loses its PTAT slope (ratio 1.11 to 1.14 against 1.2 to 1.45), the LSB leaves its window, and 11 mm of rsil
would not fit beside the core. Attempt 3 lowers VGS(M4) by half M4's current density, so that the CTAT term is
steeper and the balance needs less of it. The current at the crossings narrows (1.223 and 0.822 uA), but M5 is back
at eight units of the old density, and the balance it needs could not be found with the current held at 1 uA:
every corner but ff_wcs drifts 430 to 630 ppm/C, and the LSB leaves its window. None of the three is a mend, and
each schematic change was reverted. The best figures stay those of the drift mend, 1.243 uA at ss_bcs and 0.7999
uA at ff_wcs, which the planned absolute trim is to bring in.
