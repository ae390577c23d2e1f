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
| powerup | iout_ua | 0.979 | 1.023 | 1.033 | **1.234** | **0.785** | 1.040 | 0.945 |
| powerup | idd_ua | 10.34 | 10.79 | 11.98 | 11.75 | 9.79 | 10.93 | 10.19 |
| loop (op-amp) | pm_deg | 74.7 | 66.7 | 71.2 | 65.6 | 77.9 | 70.3 | 72.2 |
| loop | gain_db | 89.4 | 92.0 | 86.7 | 88.8 | 87.2 | 91.8 | 92.3 |
| noise (comparator) | vn3_mv | **0.098** | 0.076 | 0.089 | 0.077 | **0.097** | 0.084 | 0.085 |
| dac (trim DAC) | lsb_mv | **1.016** | 0.894 | 0.926 | **1.005** | 0.938 | **1.028** | 0.930 |
| dac | range_mv | 15.74 | **13.86** | **14.34** | 15.58 | **14.51** | 15.92 | **14.41** |
| dac | srch_shift_lsb | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 | 0.500 |
| dacloop (DAC bias loop) | overshoot_pct | 0 | 0 | 0 | 0 | 0.006 | 0 | 0 |
| startup | thr_pct | 7.7 | 15.6 | 7.8 | 11.2 | 17.0 | 17.5 | 15.0 |
| core | ipt_ratio | 1.341 | 1.296 | 1.296 | 1.347 | 1.259 | 1.323 | 1.305 |
| compliance (mirror) | dev_pct | 0.051 | 0.019 | 0.083 | 0.039 | 0.008 | 0.009 | 0.008 |
| drift (after trim) | tc_ppm | 41 | 112 | 102 | 173 | **389** | 38 | 88 |
| line | dev_pct | 0.056 | 0.020 | 0.066 | 0.021 | 0.073 | 0.022 | 0.023 |

Bold marks a figure outside the limit of its row at the locked corners. Every block works at every crossing: the
macro reaches VALID at 25.3 to 25.5 us, the loop keeps 65 deg of margin and 87 dB of gain, the start-up lets go at
7.7% of M4's final current or more, and the DAC's bias loop does not overshoot.

## What misses, and why

- **The DAC's LSB** leaves its 0.968 to 1.000 mV window off the ss_cold / ff_hot diagonal (0.894 to 1.028 mV), and
  its reach falls to 13.9 mV at ff_cold. The unit current follows the core current and ipt in a blend that puts
  the LSB at the same value at ss_cold and ff_hot. The other diagonal is not held by that blend, and the DAC's
  reference copy MNM carries 1.15 to 1.27 times its share (DIBL at its higher drain), which moves with process.
  Listed in signoff/pending (crossing_dac_lsb).
- **The output current** is 0.785 uA at ff_wcs and 1.234 uA at ss_bcs, outside 0.8 to 1.2 uA. It goes as the rppd
  sheet resistance, which the later absolute trim against an off-chip resistor is to take out (crossing_iout).
- **Drift** is 389 ppm/C at ff_wcs: M5 keeps only 2.4 Ut of VDS there and loses current as it warms (crossing_drift).
- **Comparator noise** three sigma is 0.097 to 0.098 mV at ff_wcs and ss_hot, over the 0.09 mV of the trim's split
  (crossing_noise).

These runs were made on the schematic before the core was drawn; the powerup, loop, noise, dac and dacloop rows were
run again (schematic, 2026-12-26) once the DAC's bias took the steering pair on va and vb.

## Trim on the datasheet's power-up

The trim_powerup bench powers the macro up as the datasheet gives it (both supplies on one 10 us ramp, rst_n released
as vdd crosses 1.08 V, the first clock edge 0.95 us later) with mismatch, and reads the offset after trim in VALID.
At the six other crossings it ran with 20 samples on the schematic (`signoff sim bench/side/crossings.toml
trim_powerup --corner C --samples 20`, 2026-12-26, with the DAC's steering pair); ss_hot is the row
trim_powerup_ss_hot (40 samples, core and op-amp extracted, from the README's run):

| | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs |
|---|---|---|---|---|---|---|---|
| offset_mv, worst sample | 0.481 | 0.384 | 0.443 | 0.437 | 0.456 | 0.443 | 0.449 |
| t_valid_us | 25.96 | 25.96 | 25.96 | 25.96 | 25.96 | 25.96 | 25.96 |

Every sample is within trim_silent's 0.51 mV. With all of the DAC's loop cap from d to vdd, as before it was split
between vdd and vss (the planted fault dac_cd2_on_vdd), 5 of the same 40 samples at ss_hot end over 0.6 mV, at most
0.761 mV (the README's run; doc/failures.md).

## Attempts on the DAC's LSB

(Made on the DAC before its steering pair, whose bias was one copy of the core's current and the PTAT copy.)
The step is 2 RS Iu. Iu is a copy of the current into MND (the core's unit current through MRA plus the PTAT copy
through MPT), scaled by MNM's fingers and raised by MNM's DIBL, because MNM's drain d follows vdd while MND's sits at
its own VGS. We read these at the DAC's zero with zero-volt probes at MRC, MPT, MNM and one unit, in the dac bench's
deck as `signoff sim` writes it, run again in ngspice with an operating point (schematic at the crossings; core and
op-amp extracted at the locked corners):

| Corner | Core copy (uA) | PTAT copy (uA) | RS (kohm) | RS x core copy (mV) | MNM's DIBL gain | V(d) (V) | Iu (nA) | lsb_mv |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.973 | 0.130 | 26.07 | 25.4 | 1.163 | 0.730 | 19.5 | 1.018 |
| ff_cold | 1.030 | 0.131 | 21.02 | 21.6 | 1.198 | 0.806 | 21.1 | 0.891 |
| ff_hot_low | 1.026 | 0.168 | 21.34 | 21.9 | 1.188 | 0.751 | 21.5 | 0.924 |
| ss_bcs | 1.242 | 0.122 | 21.02 | 26.1 | 1.155 | 0.768 | 23.9 | 1.006 |
| ff_wcs | 0.779 | 0.141 | 26.07 | 20.3 | 1.274 | 1.032 | 17.9 | 0.936 |
| sf | 1.047 | 0.130 | 23.45 | 24.5 | 1.215 | 0.954 | 21.8 | 1.026 |
| fs | 0.952 | 0.127 | 23.45 | 22.3 | 1.209 | 0.856 | 19.8 | 0.931 |
| tt | 0.994 | 0.128 | 23.45 | 23.3 | 1.213 | 0.903 | 20.7 | 0.975 |
| ss_cold | 0.974 | 0.097 | 25.68 | 25.0 | 1.175 | 0.789 | 19.1 | 0.985 |
| ff_hot | 1.021 | 0.177 | 21.34 | 21.8 | 1.242 | 1.007 | 22.6 | 0.975 |

RS times the core's current spreads from 20.3 mV (ff_wcs) to 26.1 mV (ss_bcs). That current is dV/R1 plus VGS/R2,
and the diodes' VGS moves with the NMOS process and with the current itself, so an I R product of it is only as
steady as VGS (sf against fs alone gives 24.5 and 22.3 mV). The PTAT copy and MNM's DIBL gain were set to bring
ss_cold and ff_hot together. The DIBL gain is larger at the fast corners, which helps, but it also follows vdd
(1.242 at ff_hot, 1.188 at ff_hot_low), so the two diagonals part. Side runs on the same decks with the DAC's
netlist edited show how far a blend can go: with MNM's drain held at nr by an ideal cascode the steps spread from
0.733 to 0.874 mV, and no PTAT share (MPT 1.4u, 2.8u, 4.2u) nor ideal fixed drain level (0.3, 0.6, 0.9 V) brought
the ratio of the largest to the smallest step over the ten corners under 1.15. The window allows 1.033.

The three attempts, each built into the netlists and run with `signoff sim` (dac bench, lsb_mv, the largest step;
crossings on the schematic, locked corners with the core and op-amp extracted unless noted):

| Attempt | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Before | 1.018 | 0.891 | 0.924 | 1.006 | 0.936 | 1.026 | 0.931 | 0.975 | 0.985 | 0.975 | |
| 1. PTAT share doubled (MPT 2.8u, MND 36 fingers) | 1.031 | 0.894 | 0.947 | 0.997 | 0.967 | 1.029 | 0.942 | 0.982 | 0.977 | 1.004 | ff_hot leaves; not kept |
| 2. MNM cascoded (MNC 2u/2u, gate on tc; MND 29 fingers) | 1.066 | 0.900 | 0.953 | 1.046 | 0.908 | 1.010 | 0.948 | 0.976 | 1.010 | 0.963 | wider; not kept |
| 3. RS1, RS2 at R1's width (0.5u x 45.5u; stb_opamp, locked corners schematic) | 1.008 | 0.884 | 0.916 | 0.998 | 0.927 | 1.017 | 0.923 | 0.967 | 0.977 | 0.968 | same spread; not kept |

1. The PTAT copy's I R does not follow the NMOS process, so a larger share of it should dilute the core's process
   term. MND went from 33 to 36 fingers to put tt back near 0.98 mV. The spread barely moved (0.894 to 1.031 mV,
   reach 13.85 mV at ff_cold), because the PTAT share adds a temperature term of the same size, and ff_hot left the
   window at a locked corner.
2. An NMOS cascode with its gate on tc (0.44 to 0.71 V, ground-referred) holds MNM's drain near 0.2 to 0.4 V
   whatever vdd is, so the DIBL gain should lose its supply term. It lost its process term too: the steps spread
   from 0.900 to 1.066 mV, and ss_cold (1.010) and ff_hot (0.963) left the window.
3. RS is 1u wide and the core's R1 and R2 are 0.5u wide, so a width term of the passives' corners could differ
   between them. At 0.5u x 45.5u every step fell by about 0.8% and the ratio of ss_bcs to ss_cold stayed at 1.021,
   so the passives' term does not come from the width. The spread is unchanged (0.884 to 1.017 mV) and tt falls
   out (0.967).

The miss stays open. A blend of the core's copies cannot hold 3% over the process, so the units need a
reference whose I R does not follow the MOS process (for example a VBE of the kit's npn13G2 in place of the diodes'
VGS in a small reference of the DAC's own), or a window that the locked rows do not fix at 3%. Neither was tried.

## Attempts on the comparator's noise

We split the .noise run of the noise bench at ss_hot into its devices (the per-device integrated input noise over
10 kHz to 200 kHz, in the bench's deck as `signoff sim` writes it, run again in ngspice, schematic). The total is
32.75 uV rms (0.0983 mV three sigma) against 30.0 uV for the 0.09 mV row:

| Devices | Each (uV rms) | Share of the power |
|---|---|---|
| M1, M2 (input pair) | 15.6 | 45% (of each: channel thermal 61%, PSP's igig 23%, flicker 16%) |
| RS1, RS2 (source resistors) | 10.3 | 20% |
| RL3, RL4 (load resistors) | 10.0, 10.3 | 19% |
| M3, M4 (mirror load) | 8.3, 8.6 | 13% |
| the rest (M7, the DAC's units) | under 1 | 2% |

RS's thermal noise refers to the input as it is (4kT RS, 22.7 nV/rtHz at 26 kohm and 85 C). The load's noise
current refers through the degenerated pair, which has about RS + 1/gm per side, and gm RS is near 0.8 here, so
the load's share goes nearly as RS squared and hardly falls with more pair current. The pair's own thermal noise
falls as its current rises. At ff_wcs the total is 32.2 uV for the same reasons (wcs passives, 85 C).

| Attempt | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Before | 0.0983 | 0.0764 | 0.0894 | 0.0771 | 0.0967 | 0.0836 | 0.0846 | 0.0857 | 0.0859 | 0.0897 | |
| 1. 32 always-on units a side (stb_trimdac) | 0.0923 | 0.0720 | 0.0850 | 0.0716 | 0.0925 | 0.0788 | 0.0798 | 0.0805 | 0.0798 | 0.0855 | still over at ss_hot, ff_wcs; not kept |
| 2. RS1, RS2 halved (1u x 45.5u, stb_opamp) and Iu doubled; locked corners schematic | 0.0812 | 0.0629 | 0.0745 | 0.0631 | 0.0800 | 0.0684 | 0.0697 | 0.0691 | 0.0685 | 0.0733 | mends; stb_opamp, not kept |
| 3. RSP, RSN (1u x 94u) beside RS1, RS2 in stb_trimdac and Iu doubled | 0.0813 | 0.0630 | 0.0746 | 0.0632 | 0.0802 | 0.0686 | 0.0699 | 0.0704 | 0.0698 | 0.0745 | mends; fails trim_silent at ss_cold, not kept |

Figures are vn3_mv of the noise bench (crossings on the schematic, locked corners with the core and op-amp extracted
unless noted). The dac bench's figures of each attempt:

| Attempt | lsb_mv at the crossings (ss_hot, ff_cold, ff_hot_low, ss_bcs, ff_wcs, sf, fs) | lsb_mv at tt, ss_cold, ff_hot | smallest step, reach at the locked corners |
|---|---|---|---|
| 1 | 1.035, 0.905, 0.953, 1.019, 0.971, 1.042, 0.945 | 0.990, 0.997, 1.010 | 0.990 mV, 15.34 mV |
| 2 | 1.000, 0.879, 0.913, 0.988, 0.930, 1.011, 0.919 | 0.963, 0.969, 0.970 (schematic) | 0.962 mV, 14.92 mV |
| 3 | 1.014, 0.890, 0.925, 1.001, 0.943, 1.024, 0.931 | 0.974, 0.980, 0.979 | 0.973 mV, 15.09 mV |

1. Extra current in the pair lowers its own noise without touching the LSB. A 25.6u x 80u device of 32 unit fingers
   on each of tp and tn adds about 0.6 uA a side. In the same per-device split at ss_hot the pair fell from 15.6
   to 13.6 uV each, but the load's resistors barely moved (10.3 to 9.8 uV), and the figure stayed over at ss_hot
   and ff_wcs (0.092). The extra current also moved the second stage's balance, so the op-amp's offset at the DAC's zero rose from 0.04 to 0.10 mV to 1.0 to 1.8 mV,
   and the LSB rose 1.5% (ff_hot 1.010 mV).
2. Halving RS halves its own share and quarters the load's. MNM at 4 fingers doubles Iu, so that 2 RS Iu stays near
   its value. The noise is mended at every corner (0.081 mV at worst, ss_hot), but the LSB fell 1.3% (tt 0.963 mV,
   below 0.968) and RS would need retuning, and stb_opamp is drawn.
3. The same halving, made in the DAC: stb_trimdac owns tc, tp and tn, so two rppd resistors of RS's width from tc
   to tp and to tn sit in parallel with RS1 and RS2, and MNM doubles Iu. At 94u rather than 91u the LSB at the three
   corners stays inside its window below its old largest step (0.985 mV), which keeps the half-LSB part of
   trim_silent where it was. The noise is 0.081 mV at worst (ss_hot), 0.075 mV at the locked corners. The op-amp's
   offset at the DAC's zero rises to 0.43 to 0.57 mV, and the run-mode loop's phase margin is 62.4 deg at worst (tt,
   loop bench, extracted; 73.2 deg in the CI run of 5b5f85d). At the three locked corners (extracted) the rows of
   the dac, dacloop, loop, powerup and noise benches held: smallest step 0.973 mV, reach 15.09 mV, overshoot 0.09%
   at most, gain 87.2 dB, iout 0.972 to 1.024 uA, valid at 25.50 us at worst, idd 10.28 uA at tt. The trim bench did not:
   at tt all 30 samples held (trim_silent 0.494 mV at worst, sample 24), but at ss_cold sample 1 ended at
   0.585 mV (untrimmed -0.127 mV, code 15) against the 0.51 mV of trim_silent, and we stopped the run after 13
   samples. The search's result is about 0.1 mV beyond half an LSB the run-mode balance there, which points at the larger
   systematic offset (the comparator's threshold in trim mode no longer sits where the closed loop balances); we
   did not isolate it. Not kept, so the noise miss stays open. The way on is this change with the second stage's
   balance (M6) set again for the new pair current, which is a change of stb_opamp.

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
locked corners. With four units M5 keeps 3.3 Ut at ff_wcs and 85 C and loses 6.8% (shares bench), and dV falls to
about two thirds, so R1 shrinks with it. R2 at 720u balances ss_bcs against ff_wcs. The second attempt, the same with
R2 at 708.75u, also keeps drift_stretch (at most 120 ppm/C) at ff_hot, at the cost of the crossing margin and of the
DAC's LSB at ff_hot (0.9995 mV against the 1.0 of dac_lsb). The third attempt took the middle way, six M5 units
(M5g and M5h removed) with R1 set for the balance of ss_bcs against ff_wcs (400u, 375u and 360u first, then 387.5u)
and R2 at 725u: it holds the crossings with 9 ppm/C to spare but gives 138 ppm/C at ff_hot.

Drift (drift bench, tc_ppm, schematic; the locked corners with `--schematic`):

| Attempt | Change | ss_hot | ff_cold | ff_hot_low | ss_bcs | ff_wcs | sf | fs | tt | ss_cold | ff_hot | Outcome |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | M4 : M5 = 1 : 8, R1 450u, R2 731.25u | 41 | 112 | 102 | 173 | **389** | 38 | 88 | 20 | 49 | 101 | |
| 1 | M5e..h removed (1 : 4), R1 318.75u, R2 720u | 31 | 116 | 131 | 205 | 221 | 68 | 28 | 55 | 39 | 131 | mends; drift_stretch at ff_hot missed (131) |
| 2 | as 1 with R2 708.75u | 46 | 98 | 111 | 186 | 243 | 50 | 14 | 37 | 57 | 112 | mends; dac_lsb 0.9995 mV at ff_hot |
| 3 | M4 : M5 = 1 : 6 (M5g, M5h removed), R1 387.5u, R2 725u | 26 | 128 | 138 | 241 | 237 | 110 | 57 | 88 | 19 | 138 | mends by 9 ppm/C; drift_stretch at ff_hot missed (138) |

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

The three attempts show the trade in this core: every setting that brings the worst crossing under 250 ppm/C
raises ff_hot over the 120 ppm/C of drift_stretch (131 and 138) or leaves the DAC's LSB 0.5 uV from dac_lsb at
ff_hot. The rows of attempts 2 and 3 other than drift were not run (attempt 3's come from the drift bench alone,
run on a copy of the project). We did not take any of them into the design. The first trades a crossing beside CI
for the stretch row drift_stretch at a locked corner (131 ppm/C at ff_hot against 120), it slows the recovery at
ss_cold by 5 us, and it brings the DAC's LSB at ff_hot to 0.993 mV, 7 uV from dac_lsb. Taking it would also mean drawing the core again (the 1 + 4 array and
new resistor segments, since R1 and R2 at 318.75u and 720u share no whole 56.25 um segment), extracting it, and
running the trim's 90 mismatch samples again against trim_silent, which keeps only 6 uV on the present core. The
schematic in the project stays at 1 : 8, and crossing_drift stays listed with this record.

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
