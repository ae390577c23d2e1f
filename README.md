# SpreadTrim Bias

A self-calibrating reference-current and bias-distribution macro on IHP SG13G2 (1.2 V sg13_lv MOS, rppd,
rhigh, cap_cmim) for a wearable vital-signs chip. It gives four 1 uA PMOS-sourced bias currents that are
valid within 30 us of every power-up, from 1.08 to 1.32 V and 0 to 85 C. The reference core is
current-mode, with weak-inversion NMOS diodes in place of bipolars (a PTAT term dV/R1 from two diodes in the
ratio 1:8, a CTAT term VGS/R2). A two-stage Miller op-amp closes the core loop; its offset is trimmed at every
power-up by a 5-bit successive-approximation search that uses that same op-amp, open loop, as the comparator,
while the mirror gate is held on a MIM capacitor. A sensing start-up restarts the core whenever it stalls.

All six leaf cells are on transistors and the trim logic acts in ngspice; the reference core and the op-amp are
drawn in Magic and every row simulates their extraction. A real-number model (model/stb_model.sv) serves the chip's
simulations: its parameters are fitted from block runs at each corner, and its settled current agrees with the
transistors' power-up. The trim logic has a self-checking testbench around the model and a reset test, and goes
through the kit's OpenROAD flow. doc/datasheet.md describes the macro for its users.

## Block diagram

```
                          C_hold (cmim 4 pF, pg to VDD)
 ┌───────────┐ out  ┌──────────┐  pg   ┌───────────────────┐ pg, vcp ┌─────────────┐
 │ stb_opamp ├─────►│ stb_hold ├──────►│ stb_core          ├────────►│ stb_mirror  ├─► iout0..3
 │ bias pb   │◄─────┤ S_loop   │◄──────┤ MA, MB (gate pg)  │         │ 4 PMOS units│
 │ from ipt  │ inp, │ S_in     │ va,vb │ M4 x1 at va       │         │ + cascodes, │
 └─▲──▲───▲──┘ inn  └────▲─────┘       │ R1 + M5 x8 at vb  │         │ vcp bias    │
   │tp│tn │tc            │ hold, trim  │ R2a, R2b          │         └─────────────┘
   │  │   │              │             │ MP: NMOS copy of  │
 ┌─┴──┴───┴───┐  pg, pb │             │ M4 (gate va): ipt │
 │ stb_trimdac│◄────────┼─────────────┴──────┬────────────┘
 │ va-vb pair │◄ va, vb │                    │
 └─────▲──────┘         │                    │ va (sense)
       │ code<4:0>, srch│  out ◄─ kick ┌─────┴────────┐
       │                │              │ stb_startup  ├─► core_ok
 kit sg13g2 cells on vddd buffer every line; inverters on vdd drive the analog switches;
 comp = NAND2(out, trim), tied to out while eq = 1
       │
 clk, rst_n ─► stb_ctrl (SystemVerilog; d_cosim/Icarus in benches) ─► valid
```

The trim DAC steers 31 binary-weighted unit currents (and one search unit) into the sources of the op-amp's
input pair, across two matched rppd resistors RS: at the trip point V(inp) - V(inn) = RS (Ia - Ib), so every
step is 2 RS Iu. Code c puts c units on tp and 31 - c on tn; the search unit joins tn while srch = 1. The
DAC's zero, and the reset state, is code 16 with srch = 1. The units copy the core's current, which in the search is
the current that the untrimmed offset left the loop when pg was held (0.76 of it at +15 mV); a PMOS pair on the
core's nodes va and vb, whose difference is that offset, steers two copies of the core's current into the DAC's bias
the other way, so that offsets of -15 to +15 mV are trimmed to within a step, except at ff_hot +13 and +14 mV, where
the step in the search is still short enough to end a code high (signoff/pending).

After the POR the logic waits until core_ok has been high for four cycles, holds pg (hold), and turns the op-amp
into the comparator (trim: both inputs on va, Cc off the output). Each of the five trials takes three cycles: the
trial code is set on a rising edge with eq, which shorts the first stage and ties out to the NAND2 that reads it
until the falling edge, and comp is sampled 2.5 us later, on the third rising edge, where the next trial is set.
A search that ends on code 0 or 31 gets one more trial there with the search unit out, the DAC's full reach, and
is retried only if the offset lies beyond it. Then the loop closes in two steps and valid rises after two more
cycles with core_ok high, 25.3 to 25.5 us after the supply crosses 1.08 V on a 10 us ramp (26 edges, so a clock
up to 15% slow still meets 30 us; 27 edges when the core starts only after rst_n, as on a fast ramp, which needs
at least 0.90 MHz; 3 edges more after a search that ends on code 0 or 31). Every switch that hold and trim steer
takes its gate from inverters on vdd, so a logic without its supply (vddd late) leaves the loop closed.

The 0.6 mV of offset after trim is split in two rows of our own: the silent search (the trim bench's transient has
no noise) must end within 0.51 mV in every sample, half of the largest LSB (0.493 mV) plus 0.017 mV for the
comparator's remaining dynamic and bias errors, and three sigma of the comparator's input noise over one decision's
band (.noise from 10 kHz, below which the noise is slower than the search and the code absorbs it, to 200 kHz, the
1/(2T) of a 2.5 us decision) must stay within the 0.09 mV left.

## Results

Each row's worst figure over tt, ss_cold and ff_hot, first with the reference core and the op-amp extracted from
their layouts (Magic, C only; the configuration CI runs, `signoff run signoff/spreadtrim.toml` in the checkout of
the DAC's steering pair and range trial, 2026-12-26, before its commit; `.ci/run` on a clean clone of fa5276d gave
the same figures in every row but the model's, which the model bench run below gives), then on the schematic
(`signoff run` of a copy of the configuration without its two [[cell]] layouts, at 5b5f85d, before the steering pair: not run again, so the schematic column of every trim and DAC row is of the
earlier DAC; its verdict was FAIL only for the planted fault in the drawn core, r2b_segments_of_r1, which a schematic
run cannot show). trim_powerup_ss_hot is at the ss_hot crossing, not at the three corners; the trim_reach and
trim_near rows add an op-amp offset of -15 to +15 mV to nominal devices (the rows trim_reach_settle and trim_near_*
and their figure t_settle_us came later: their figures are from `signoff sim signoff/spreadtrim.toml trim_offset` in
the checkout of this design, 2026-12-27). With the cells drawn, the core and
startup benches read MP's and M4's currents on replicas at the macro's nodes. Mismatch rows ran 30 fixed-seed
samples a corner (40 for trim_powerup_ss_hot); mismatch draws follow the netlist's device order, so the samples of
the two columns are not the same draws. The model and logic rows come from the model and from Icarus, as their names
say.

| Row | Limit | Extracted (worst, corner) | Schematic (worst, corner) |
|---|---|---|---|
| iout_typ | 0.98 to 1.02 uA at tt | 0.988 uA | 0.992 uA |
| iout_corners | 0.8 to 1.2 uA | 0.968 to 1.029 uA | 0.971 to 1.034 uA |
| valid_time | at most 30 us | 25.50 us (ss_cold; 25.32 at ff_hot) | 25.50 us |
| settle_time | at most 30 us | 23.50 us (ss_cold) | 23.32 us (ff_hot) |
| recovery_time | at most 30 us | 15.95 us (ss_cold) | 16.48 us (ss_cold) |
| supply_current | at most 12 uA at tt | 10.51 uA | 9.60 uA |
| offset_after_trim | at most 0.6 mV, every sample | 0.500 mV (tt sample 13) | 0.475 mV (ss_cold sample 17) |
| offset_before_trim (stretch, reported) | none | -1.25 to +0.97 mV at tt (sigma 0.51 mV) | -1.37 to +0.91 mV at tt (sigma 0.54 mV) |
| dac_lsb | at most 1 mV | 0.984 mV (ss_cold) | 0.985 mV (ss_cold) |
| dac_range | at least 15 mV | 15.11 mV (tt) | 15.11 mV (ff_hot) |
| drift | at most 250 ppm/C | 103.0 ppm/C (ff_hot) | 100.8 ppm/C (ff_hot) |
| drift_stretch (stretch) | at most 120 ppm/C | 103.0 ppm/C: met | 100.8 ppm/C: met |
| line | at most 2 % | 0.065 % (ff_hot) | 0.066 % (ff_hot) |
| compliance | at most 1 % at 1.08 V | 0.082 % (ff_hot) | 0.083 % (ff_hot) |
| phase_margin | at least 55 deg | 70.8 deg (tt) | 73.7 deg (ff_hot) |
| output_match (stretch) | at most 1 % | 0.82 % (tt sample 19): met | 0.70 % (tt sample 9): met |
| model_agreement (model against transistors) | at most 2 % | 0.057 % (tt; 0.030 ss_cold, 0.031 ff_hot; model bench run above) | 0.081 % (ff_hot) |
| logic_bench (Icarus, around the model) | 0 failures | 0 of 308 cases | |
| logic_reset (Icarus) | 0 unknown outputs | 0 of 1820 samples | |
| flow_violations (OpenROAD) | 0 | 0 | |
| flow_slack_slow, flow_slack_fast (5% derate) | at least 0 ns | 0.383 ns (slow), 0.133 ns (fast), both hold | |
| model_drift (own, from the model) | at most 250 ppm/C | 107.1 ppm/C (ff_hot) | 105.1 ppm/C (ff_hot) |
| order_valid (own: vddd 20 us first; vdd dip) | at most 30 us | 25.50 us (ss_cold, vddd first) | 25.50 us (ss_cold, vddd first) |
| order_settle (own) | at most 30 us | 23.50 us (ss_cold) | 22.76 us (ff_hot, vddd first) |
| order_code (own: code kept through a vdd dip) | 1 | 1 | 1 |
| ipt_ptat (own, R1) | 1.2 to 1.45 | 1.279 (ff_hot) to 1.341 | 1.279 to 1.341 |
| srch_shift (own, R2, signed) | 0.45 to 0.55 LSB | 0.500 LSB | 0.500 LSB |
| dac_step_min (own) | at least 0.968 mV | 0.974 mV (tt) | 0.974 mV (ff_hot) |
| opamp_gain (own, R4, R8) | at least 80 dB | 87.4 dB (ff_hot) | 87.3 dB (ff_hot) |
| vddd_static (own, R5) | at most 0.5 uA | 0.108 uA (ff_hot) | 0.108 uA (ff_hot) |
| startup_threshold (own, R7) | at least 5 % | 13.2 % (ff_hot) | 13.1 % (ff_hot) |
| dac_bias_step (own) | at most 13 % | 0 % | 0 % |
| lag_peak (own: vddd 20 us late) | at most 10 % | 1.16 % (tt) | 1.05 % (tt) |
| lag_valid (own) | at most 30 us | 25.50 us | 25.50 us |
| iout_spread (own: mismatch, tt) | 0.95 to 1.05 uA | 0.973 to 1.013 uA | 0.975 to 1.016 uA |
| trim_silent (own) | at most 0.51 mV, every sample | 0.500 mV (tt sample 13) | 0.475 mV (ss_cold sample 17) |
| trim_powerup_ss_hot (own: datasheet power-up at ss, 1.08 V, 85 C, 40 samples) | at most 0.51 mV, every sample | 0.481 mV (sample 35) | 0.502 mV (sample 20) |
| trim_reach_left (own: op-amp offset -15 to +15 mV, nominal) | at most 1 mV | 0.700 mV (ff_hot, -15 mV) | |
| trim_reach_valid (own) | at most 30 us | 49.96 us (tt, ss_cold, ff_hot at +15 mV, ss_cold at -15 mV): unmet, pending | |
| trim_reach_searches (own) | at most 1 | 2 (the same four): unmet, pending | |
| trim_reach_settle (own: outputs within 1%) | at most 30 us | 54.83 us (ff_hot, +15 mV; the same four): unmet, pending | |
| trim_near_left (own: 13 to 14.5 mV either side) | at most 1 mV | 1.12 mV (ff_hot, +13 mV; and +14 mV): unmet, pending | |
| trim_near_valid (own) | at most 30 us | 49.96 us (ff_hot, +14 and +14.5 mV): unmet, pending | |
| trim_near_settle (own) | at most 30 us | 54.58 us (ff_hot, +14.5 mV; ff_hot +14, tt and ss_cold +14.5 mV): unmet, pending | |
| comparator_noise (own, .noise estimate) | at most 0.09 mV (three sigma) | 0.0897 mV (ff_hot) | 0.0882 mV (ff_hot) |
| core_loop_pm (drawn core, spreadtrim_core.toml) | at least 55 deg | 70.8 deg (tt; signoff sim, extracted) | |

The drawn core passes the kit's DRC and matches its schematic in LVS (`signoff run signoff/spreadtrim_core.toml`,
SIGNOFF PASS). stb_core is 85.8 x 103.8 um (8911 um2) with 566 fF of extracted wiring, stb_opamp 124.7 x 127.7 um
(15919 um2) with 564 fF. Our own measurement of two kit rules (`make rules`) gives an LU.b margin of 18.1 um (core)
and 15.5 um (op-amp), and 0.06 um of Metal1 space beside wide lines in both; there is no wide line on Metal2 to
Metal5 within 2.24 um of another, and no TopMetal2. comparator_noise is the tightest row (0.3 uV left at ff_hot
on the extracted core); trim_silent keeps 10 uV (tt sample 13), and their sum, at most 0.586 mV (tt), is under the
0.6 mV of offset_after_trim.

Five planted faults are caught in the same runs: search_unit_wrong_side (row srch_shift), r2b_segments_of_r1 (R2b
drawn with R1's eight segments, row model_drift at 340 ppm/C), stall_keeps_trial_code (row logic_bench),
dac_cd2_on_vdd (all of the DAC's loop cap from d to vdd again, row trim_powerup_ss_hot) and, in the drawn core's
configuration, m5_unit_on_va (LVS).

Beside CI, doc/crossings.md records each block's shortest bench at seven crossings of process, supply, temperature
and passives (schematic). Every block works there; the DAC's LSB, the output current against the passives, drift at
ff_wcs and the comparator's noise at two crossings miss their rows' limits and are listed in `signoff/pending`, with
the design attempts made on them.

## The model and the logic

The model bench (`bench/model.sh`) runs four simulations at the corner it is given: the block runs of
`bench/model_fit.sp` (the 32 codes in run mode, the supply and temperature sweeps, a start from a supply ramp and a
forced collapse), the dac and startup benches, and the transistors' power-up. `bench/model_fit.py` fits the model's
parameters from the first three, the model runs the power-up's stimulus in Icarus, and error_pct compares the
settled currents. In a run of the model bench at the three corners (`signoff sim`, core and op-amp extracted,
2026-12-26, with the DAC's steering pair and the model's run-mode DAC scale k(r)) the model found the transistors'
code at each corner and agreed within 0.057%; its other figures against the transistors' own benches (the checkout's
`signoff run` above) were:

| Figure | tt | ss_cold | ff_hot | Transistors' bench |
|---|---|---|---|---|
| valid after the supply reaches 1.08 V, model | 25.50 us | 25.50 us | 25.32 us | powerup: 25.50 / 25.50 / 25.32 us |
| valid again after a 2 us collapse, model | 18.50 us | 18.50 us | 18.31 us | collapse: 22.50 / 23.50 / 18.32 us |
| back within 1% after the collapse, model | 12.62 us | 15.45 us | 11.04 us | collapse: 12.68 / 15.95 / 11.10 us |
| drift with the code held, model | 20.1 ppm/C | 45.2 ppm/C | 107.1 ppm/C | drift: 20.7 / 50.0 / 103.0 ppm/C |

At tt and ss_cold the transistors' core_ok falls once more about 3 us after the core restarts from the collapse, so
SETTLE's 16 cycles begin again and valid returns 4 us later than the model's (doc/failures.md); the outputs are
back within 1% as the model has it.

Beside CI the model bench also ran at the seven crossings (`signoff sim bench/side/crossings.toml model`,
schematic, 2026-12-25, before the DAC's steering pair and the model's run-mode DAC scale; not run again): error_pct 0.003 to 0.11%, except fs, where the model's search ended one code below the
transistors' (15 against 16) and the settled current differed by 1.31%. The balance there lies within a few
microvolts of a decision, where the transistor comparator's own dynamic error decides.

Records too long for the transistors come from the model. The logic bench (`make logic`) runs 308 power-ups
of the model with the real stb_ctrl: 200 seeded random offsets over +-25 mV with random supply, temperature and
release phase, nine full supply ramps, fixed offsets at the DAC's ends, and core_ok dropped after every clock edge of
a power-up, before and after VALID. Every search ended on the nearest code. Without a retry valid rose within 28.64
us (a search that ends on code 0 or 31 takes the range trial's three cycles); the 91 power-ups whose offset lay
beyond the DAC's reach railed, failed the range trial, were retried once and raised valid within 49.96 us (a run in
the checkout, 2026-12-26). The DAC's linearity from the fitted bit weights is within 0.0013 LSB (DNL) and 0.0007 LSB (INL) at every corner,
and the fit leaves at most 3.5 uV of the transistors' 64-point transfer unexplained.

The logic's flow (`make flow`, two cores; ORFS took 111 s in a run in the checkout, 2026-12-26) gives 258 cells with
3280 um2 of cell area (27 registers), no routing or antenna violation, and 0.383 ns (slow) and 0.133 ns (fast) of
worst slack with a 5% derate, both on a hold check.

## Release check

`signoff run --release` on each configuration, in the project's checkout at 0517bc4 beside the locked limits (so that
the lock check compares them), 2026-12-25. It was not run again for the rows trim_powerup_ss_hot, trim_reach_* and
trim_near_* and the fault dac_cd2_on_vdd added since. With them, `signoff run signoff/spreadtrim.toml` ends in SIGNOFF
OPEN: six of our own rows, trim_reach_valid, trim_reach_searches, trim_reach_settle and the three trim_near rows,
miss at op-amp offsets of 13 to 15 mV and stand in signoff/pending, each with its recorded attempts in its
out_of_reach. The notes that
signoff prints under each check are left out here; the long N/A reasons are cut at 110 characters.

```
signoff 1.6c: spreadtrim (models, ihp-sg13g2); logs in build/signoff/spreadtrim
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog bias macro has no timi...
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog bias macro has no timi...
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog bias macro has no timi...
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog bias macro has no timi...
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
PASS  spec         35 of 35 items passed, 1295 s
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 132 s
SIGNOFF PASS spreadtrim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals

signoff 1.6c: spreadtrim_core (analog, ihp-sg13g2); logs in build/signoff/spreadtrim_core
PASS  lock         2 of 2 items passed, 0 s
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lvs          2 of 2 items passed, 1 s
PASS  pex          2 of 2 items passed, 1 s
PASS  spec         2 of 2 items passed, 6 s
PASS  drc          2 of 2 items passed, 6 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 6 s
figures: stb_opamp.area_um2=15919 stb_core.area_um2=8910.7
SIGNOFF PASS spreadtrim_core: 6 passed; not applicable: lef, rebuilt, goals
```

Both ended in SIGNOFF PASS, so no locked row is open. signoff/pending also lists four cases of our own, the
crossings beside CI where a figure misses its row's limit (the DAC's LSB, the output current against the passives,
drift at ff_wcs and the comparator's noise). signoff's release check does not judge rows under keys without a
colon. Three design attempts are recorded for each of them in doc/crossings.md. For the DAC's LSB, the output current and
the noise none is a mend. For drift at ff_wcs all three (four or six M5 units in place of eight, R1 and R2 set again)
hold the crossings on the schematic, but each misses drift_stretch at ff_hot (131 and 138 ppm/C) or leaves the DAC's
LSB 0.5 uV from dac_lsb, so none was taken.

## What the project needs

- `signoff`, the machine's tested sign-off command: it runs the benches at the corners and judges every row.
  Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in
  `signoff/pending`.
- Python 3 with NumPy (the model bench's fit), which `.ci/run` installs from PyPI where it is missing.
- ngspice 45 (with the kit's OSDI models), xschem, Icarus Verilog (`iverilog`, d_cosim's `ivlng`), GNU make,
  bash and awk; the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).
- OpenROAD, Yosys and the kit's OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), for the
  trim logic's flow.
- Magic and KLayout (with its Python module, for the layout and the rule margins); for `make powerup`'s plot,
  matplotlib, which `make powerup` installs into a venv in build/ where the Python it is given lacks it.

## Commands

    make powerup    # the whole-circuit power-up at typical: prints its figures, writes doc/plots/powerup.png
    make plots      # the datasheet's curves (iout_temp, dac_steps, compliance) from CI's run folders in
                    # build/signoff/spreadtrim/spec, or from those that SPECS names
    make layout     # the drawn core (layout/*.tcl in Magic): GDS into build/gds/
    make rules      # our own LU.b and wide-line spacing margins on that GDS
    make flow       # the trim logic through OpenROAD-flow-scripts (build/flow/): violations, slacks, cells, area
    make logic      # the trim logic's testbench around the model and its reset test (Icarus): failures, unknowns
    make check      # the test command: build from source (netlists, logic, layout), the measurement and rule
                    # tests, then signoff run on every configuration in signoff/

`make` alone builds the xschem netlists and the compiled logic into build/. `.ci/run` installs what it uses,
prints `signoff/pending`, and runs `make check`; it fails on SIGNOFF FAIL.

Timings on this machine (8 cores): one run of the trim bench (one sample, the whole circuit with the logic, 57 us
of transient) takes about 27 s of CPU (800 s for 30 samples), one of trim_powerup (44 us) about 45 s. `.ci/run` on a
clean clone of 5b5f85d with an empty HOME, nothing else running, took 3508 s (58.5 min): the measurement and rule
tests, the layout, `signoff run signoff/spreadtrim.toml` (2050 s for its rows, the 90 trim runs and the 40
trim_powerup runs most of it, and 1341 s for its four faults, most of it dac_cd2_on_vdd's 40 samples, which ran on
two cores) and `signoff run signoff/spreadtrim_core.toml` (about 20 s). The clean-clone run of 47928be, before that
fault was added, took 2220 s. With the trim_offset rows and the DAC's steering pair, `.ci/run` on a clean clone of
fa5276d took 4531 s (75.5 min): 2728 s for the rows, 1652 s for the four faults. The same on dda6dc9 (documents
changed only) took 5281 s (88 min): 3391 s for the rows, 1734 s for the faults. With the trim_near and
trim_reach_settle rows (21 more trim_offset runs), the clean clone of 462cbc5 took 7124 s (119 min): 4571 s for the
rows, 2382 s for the faults; its figures for those rows are the ones above.

## Where things are

- `xschem/` the six leaf cells (`stb_trimdac.sch` is typed out by `xschem/gen_stb_trimdac.py`, and says so)
- `layout/` the Magic scripts of the drawn core (stb_core, stb_opamp), `layout/extblock.py` (EXTBlock over rppd),
  `layout/rule_margins.py` (our LU.b and spacing measurement)
- `spice/stb_analog.spice` the hand-written top; `rtl/stb_ctrl.sv` the trim logic; `tb/stb_ctrl_cosim.sv`
  its one-vector wrapper for d_cosim
- `model/stb_model.sv` the real-number model; `bench/model.sh` its command bench (block runs in
  `bench/model_fit.sp`, the fit in `bench/model_fit.py`, the model's power-up in `tb/stb_model_powerup.sv`)
- `tb/stb_logic_bench.sv` the logic's self-checking testbench around the model, `tb/stb_ctrl_reset.sv` its reset
  test, `bench/logic.sh` the command bench that builds and runs both; `tb/stb_clock.sv` the benches' 1 MHz clock;
  `bench/spiceinit.sh` the .spiceinit of run folders made outside signoff (the model bench, the measurement tests)
- `flow/` the logic's OpenROAD flow: `run.sh` (the flow bench), the ORFS `config.mk`, `stb_ctrl.sdc`, and
  `final.tcl`, which times the routed block at one Liberty corner
- `bench/*.sp` the benches (plain ngspice decks; `bench/dut.inc` holds the macro's instance and loads),
  `bench/side/` the runs beside CI (`side.toml`, and `crossings.toml` with its own corners)
- `signoff/spreadtrim.toml` the macro's configuration, `signoff/spreadtrim_core.toml` the drawn core's (each
  includes its locked limits copy), `signoff/pending`
- `tests/meas/run.sh` and `tests/cases/` the tests of the benches' own measurements, `tests/rules/run.sh` those
  of the rule margins, `tests/faults/` the planted faults (patches that signoff applies to a copy)
- `doc/datasheet.md` the datasheet, `doc/design_review.rst` the review table, `doc/failures.md` the design failures met, `doc/crossings.md`,
  `doc/attempts/` the three recorded attempts on the rows that stay unmet (their out_of_reach), `doc/plots/`
