# Review table

The findings of the plan's design review ("SpreadTrim Bias: design review of the architecture", R1 to R8) and
the cases of the second review (issue 4), each with the test or run that shows it in this project, its
figure, and the run that made it. The issue asked for the second review's cases in doc/design_review.rst;
this project keeps one review table, and they are here, below R1 to R8.

All figures are from the schematic (xschem netlists with estimated wire loads; nothing is drawn yet).
"CI run" is `signoff run signoff/spreadtrim.toml` of 2026-12-25 (the configuration that `make check` runs);
"side run" is `signoff sim bench/side/side.toml BENCH --corner C` of the same day, outside CI. Corner names:
tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C), ff_hot (ff, 1.32 V, 85 C). Mismatch rows: 30 fixed-seed samples
a corner.

## Design review R1 to R8

| Finding | Test or run | Figure | Run |
|---|---|---|---|
| R1. ip must be PTAT, not a zero-TC copy | core bench: ipt at 0 and 85 C (row ipt_ptat); dac bench: dac_lsb, dac_range at three corners | ipt 0.506 -> 0.662 uA, ratio 1.309 (tt); 1.339 (ss_cold), 1.275 (ff_hot), against 358/273 = 1.311. LSB 0.982 / 0.989 / 0.995 mV, reach 15.21 / 15.31 / 15.41 mV (tt / ss_cold / ff_hot) | CI run |
| R2. The search unit is a full unit, half an LSB; the reset state is the DAC's zero | dac bench: srch_shift_lsb (row srch_shift); trim bench: offset_after_trim every sample | shift 0.5002 / 0.5002 / 0.5003 LSB; offset after trim worst 0.490 / 0.566 / 0.522 mV (tt / ss_cold / ff_hot), 90 of 90 samples within 0.6 mV | CI run |
| R3. 2 us a decision with eq, Cc out in trim mode; a decision from the opposite rail | r3_comparator: the op-amp and DAC at the trim's bias, 10 mV the wrong way for 3 us, then eq for 1 us with 0.03 mV the right way | ss_cold: out 0.928 V (up) and 0.465 V (down) 1 us after eq falls, against the NAND2's 0.54 V: both decided (down crosses at 0.81 us; up never leaves the right side). tt: down 0.23 us, up 0.40 us; ff_hot: down 0.16 us, up already past the threshold when eq falls | side run |
| R4. The offset budget: A >= 80 dB, unit sigma, the trip term | loop bench gain_db (row opamp_gain); trim bench offset_after_trim, 30 samples at each corner | A = 86.4 / 87.7 / 81.5 dB; offset after trim as in R2. Systematic offset at the DAC's zero -0.005 / -0.052 / +0.009 mV (dac bench offset_zero_mv) | CI run |
| R5. No static current from analog nodes through kit cells | powerup bench: idd_vddd_ua in VALID (row vddd_static) beside idd_ua | vddd 0.012 / 0.007 / 0.107 uA (the last is the kit cells' leakage at 85 C ff); idd_ua 8.82 uA at tt | CI run |
| R6. CLOSE without a kick; SETTLE watches the core; a collapse mid-search | collapse bench (after VALID, code held); r6_midsearch (pg pulled to vdd for 2 us, 14 us after vdd reaches 1.08 V, inside the search); the logic bench that drops core_ok in every state is not built (signoff/pending) | collapse: back within 1% in 13.5 / 15.6 / 11.8 us, code 16 held, valid again after 18.5 us at tt (16 SETTLE cycles after a stall in VALID). Mid-search: a new search, valid 29.5 us after the release with code 16 at tt and at ss_cold, as undisturbed | CI run; side run |
| R7. The start-up lets go only when the core holds itself | startup bench (row startup_threshold, the project's own): a second stb_startup on a replica of M4, its sense swept, against M4's final current in the macro; r7_startup: start from zero, run mode, code held at 0, 11, 21, 31 (about -15, -4.5, +4.5, +15 mV: the end codes and three sigma of the 1.5 mV untrimmed offset) at ss_cold and ff_hot; powerup in every trim sample | threshold 11.16 / 11.96 / 8.96% of M4's final current (ss_cold / tt / ff_hot; at least 5%), without the tracking part MR, so a lower bound; injector 1.99 / 2.58 / 2.55 uA with kick at 0.6 V, 0.002 / 0.015 / 0.18 pA once off. Every case starts: ss_cold settles in 10.6 / 8.5 / 8.3 / 11.5 us to 0.84 / 0.95 / 1.06 / 1.18 uA; ff_hot 7.9 / 4.7 / 6.2 / 6.9 us to 0.82 / 0.95 / 1.09 / 1.26 uA (codes 0 / 11 / 21 / 31). All 90 trim samples reach VALID (t_valid_us 28.5) | CI run; side run |
| R8. The second-stage load on pb, not pg: run-mode gain | loop bench: gain_db beside pm_deg | A = 86.4 / 87.7 / 81.5 dB; phase margin 88.8 / 85.4 / 92.6 deg (tt / ss_cold / ff_hot) | CI run |

## Second review (issue 4)

| Case | Status | Test or run | Figure | Run |
|---|---|---|---|---|
| 1. Comparator noise and the 0.6 mV budget | still open, listed in signoff/pending (comparator_noise) | noise: .noise of the op-amp and DAC at the trim's bias (an estimate: ngspice's transient is silent) | input-referred 60.0 / 59.8 / 63.2 uV rms over 7 kHz to 0.5 MHz (tt / ss_cold / ff_hot), 84 nV/rtHz at 100 kHz, 276 nV/rtHz at 1 kHz; three sigma plus the 0.49 mV half LSB: 0.670 / 0.669 / 0.680 mV, above 0.6 mV | side run |
| 2. Unequal steps of load-side injection | fixed: the DAC injects at the pair's sources across matched RS (rppd); the pair's wells on their sources | dac bench, row dac_step_min (the project's own) beside dac_lsb | steps 0.981 to 0.982 / 0.988 to 0.989 / 0.993 to 0.995 mV (tt / ss_cold / ff_hot) | CI run |
| 3. Stall rules in SETTLE and a second stalled search | the rule is in rtl/stb_ctrl.sv (until VALID every stall restores the reset code and searches again, without limit; after VALID every stall keeps the code and restarts SETTLE); its test, the logic bench, is not built yet (signoff/pending) | collapse bench (after VALID) and r6_midsearch (before VALID) show one stall of each kind | as R6 | CI run; side run |
| 4. The search unit's sign and the DAC's zero | fixed: zero and reset state at code 16 with srch = 1; the search unit joins tn, the side with 31 - c units | dac bench, row srch_shift (the project's own); trim bench reads the untrimmed offset there | shift 0.500 LSB at every corner; offset before trim -3.05 to +1.90 mV at tt (sigma 1.22 mV) | CI run |
