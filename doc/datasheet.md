# SpreadTrim Bias datasheet

SpreadTrim Bias is a reference-current and bias-distribution macro on IHP SG13G2 for a wearable
vital-signs chip. It sources four 1 uA bias currents from vdd and raises `valid` within 30 us of every
power-up. The reference core is current-mode: weak-inversion NMOS diodes in the ratio 1:8 give a PTAT
term (dV / R1) and a CTAT term (VGS / R2), and a two-stage Miller op-amp closes the loop. At every
power-up the op-amp's offset is trimmed by a 5-bit successive-approximation search that uses the same
op-amp, open loop, as the comparator, while the mirror gate is held on a MIM capacitor. A sensing
start-up restarts the core whenever it stalls, and the trim logic keeps its code through such a stall.

Unless a line says otherwise, every figure below comes from `signoff run signoff/spreadtrim.toml` of
2026-12-25 in `.ci/run` on clean clones of bd13c67 and 0517bc4 (CI, the same figures in both), with the reference core and the op-amp simulated from their extracted
layouts (Magic, C only) and the other four analog blocks from their schematics. "Schematic" figures come
from the `signoff run` of 2026-12-25 made before the two cells were drawn. Typical is tt (1.2 V, 27 C);
the extremes are ss_cold (ss, 1.08 V, 0 C, worst-case passives) and ff_hot (ff, 1.32 V, 85 C, best-case
passives).

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | analog supply; the outputs are sourced from it |
| vddd | supply | 1.08 to 1.32 V | supply of the trim logic and of the interface cells |
| vss | ground | | common ground |
| iout0 to iout3 | output | vdd | 1 uA each, cascoded PMOS sources, into 0.1 to 0.7 V |
| clk | input | vddd | 1 MHz trim clock |
| rst_n | input | vddd | power-on reset, active low, asynchronous; must follow vdd (see Power-up) |
| valid | output | vddd | high once the trim is found and the loop has settled; on the 10 us ramp, with an op-amp offset from -15 to +5 mV, the outputs are then within 1% (see Power-up) |
| pg | analog | vdd | mirror gate, a monitor and test pin only; leave it unconnected |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.08 | 1.2 | 1.32 | V |
| vddd | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | 0 | 27 | 85 | C |
| clk frequency, 10 us supply ramp | 0.87 | 1.0 | 1.0 | MHz |
| clk frequency, any ramp (the core may start after rst_n) | 0.90 | 1.0 | 1.0 | MHz |
| Output voltage (each iout, at vdd = 1.08 V) | 0.1 | | 0.7 | V |

The clock bound follows from the count. On the 10 us ramp the core reports core_ok before rst_n is released, and
valid rises 26 clock edges after rst_n, 25.3 to 25.5 us at 1 MHz: a clock up to 15% slow (0.87 MHz) still meets 30
us. On a fast ramp, such as 1 us, the core reports core_ok only after rst_n is released, WAIT's count starts a cycle
later and valid rises 27 edges after rst_n. 27 edges meet 30 us with a clock of at least 0.90 MHz, so a 1 us ramp
with a 0.87 MHz clock misses 30 us. A search that ends on code 0 or 31 (an op-amp offset of about 14 mV or more:
from +14 mV at ff_hot, from +14.5 mV at tt and ss_cold and at -14.5 mV at ss_cold; trim_offset bench in the
clean-clone CI of 462cbc5) takes the range trial's 3 edges more: 29 edges, which meet 30 us with a clock of at least
0.97 MHz, and 30 edges on a fast ramp, which meet it only at 1.0 MHz.

## Electrical characteristics

Worst figure over the three corners, extracted core and op-amp (CI) and schematic (the README's results, from
the runs it names; the schematic column is of the DAC before its steering pair). Mismatch rows use 30 fixed-seed
samples per corner.

| Parameter | Condition | Min | Typ (tt) | Max | Schematic | Unit |
|---|---|---|---|---|---|---|
| Output current, each output | trimmed, no mismatch | 0.968 (ss_cold) | 0.988 | 1.029 (ff_hot) | 0.971 to 1.034 | uA |
| Output current, 30 mismatch samples | tt, after trim | 0.973 | | 1.013 | 0.975 to 1.016 | uA |
| Spread of the four outputs | 30 samples, tt | | | 0.82 | 0.70 | % |
| Drift, box method, 0 to 85 C | code held | | 20.7 | 103.0 (ff_hot) | 100.8 | ppm/C |
| Line, 1.08 to 1.32 V | | | 0.022 | 0.065 (ff_hot) | 0.066 | % |
| Compliance, 0.1 to 0.7 V | vdd = 1.08 V | | | 0.082 (ff_hot) | 0.083 | % |
| Valid, from vdd reaching 1.08 V | 10 us ramp | 25.32 (ff_hot) | 25.50 | 25.50 | 25.50 | us |
| Outputs within 1%, from vdd reaching 1.08 V | 10 us ramp | 23.32 (ff_hot) | 23.50 | 23.50 (ss_cold) | 22.52 to 23.32 | us |
| Outputs within 1% after a 2 us collapse | code held | 11.10 | 12.68 | 15.95 (ss_cold) | 16.48 | us |
| Supply current from vdd, outputs excluded | valid | 9.28 (ss_cold) | 10.51 | 12.52 (ff_hot) | 9.60 at tt | uA |
| Supply current from vddd | valid | | 0.012 | 0.108 (ff_hot) | 0.108 | uA |
| Op-amp offset before trim | 30 samples at tt | -1.25 | sigma 0.51 | 0.97 | -1.37 to 0.91, sigma 0.54 | mV |
| Op-amp offset after trim | 90 samples | | | 0.500 | 0.475 | mV |
| Op-amp offset after trim, rst_n released as vdd crosses 1.08 V | ss, 1.08 V, 85 C, wcs; 40 samples | | | 0.481 | 0.502 | mV |
| Op-amp offset left after trim, an offset of -15, -10, -5, 5, 10 or 15 mV added | nominal devices, rst_n as vdd crosses 1.08 V | | | 0.700 | | mV |
| Trim DAC step | 32 codes, srch 0 | 0.974 | 0.975 | 0.984 (ss_cold) | 0.974 to 0.985 | mV |
| Trim DAC reach, smaller end | | 15.11 (tt) | 15.11 | | 15.11 | mV |
| Reference-loop phase margin | | 70.8 (tt) | 70.8 | 72.0 | 73.7 | deg |
| Op-amp gain, run mode | DC | 87.4 (ff_hot) | 92.1 | | 87.3 | dB |
| Start-up threshold, of M4's final current | | 13.2 (ff_hot) | 16.7 | | 13.1 | % |

The offset after trim is split in two of our own rows: the silent search (the transient has no noise) must
end within 0.51 mV in every sample, and three sigma of the comparator's noise over one decision's band must
stay within 0.09 mV. Both margins are thin (see the README).

### Stretch and unmet figures

Both stretch rows are met: drift at most 103.0 ppm/C against 120 (drift_stretch), and the four outputs within
0.82% of one another in every sample against 1% (output_match). The specification's rows hold at the three corners.
At the crossings of process, supply, temperature and passives that lie between them (doc/crossings.md, schematic,
beside CI) four figures miss and are listed in signoff/pending with the design attempts made on them:

| Figure | Crossing | Value | Limit |
|---|---|---|---|
| Output current | ff_wcs, ss_bcs | 0.785, 1.234 uA | 0.8 to 1.2 uA |
| Drift | ff_wcs | 389 ppm/C | 250 ppm/C |
| Trim DAC step | off the ss_cold / ff_hot diagonal | 0.894 to 1.028 mV | 0.968 to 1.000 mV |
| Comparator noise, three sigma (estimate) | ss_hot, ff_wcs | 0.098, 0.097 mV | 0.09 mV of the trim's split |

The absolute current follows the rppd sheet resistance and the diodes' VGS. The later revision's absolute trim
against an off-chip resistor is meant to take that out.

Six of our own rows miss at the three corners, all on an op-amp offset of 13 to 15 mV (25 to 29 times the untrimmed
offset's sigma), and are listed in signoff/pending with the design attempts made on them (trim_offset bench, core
and op-amp extracted, clean-clone CI of 462cbc5):

| Figure | Case | Value | Limit |
|---|---|---|---|
| Valid, from vdd reaching 1.08 V (trim_reach_valid) | +15 mV at tt, ss_cold, ff_hot; -15 mV at ss_cold | 49.96 us | 30 us |
| Searches (trim_reach_searches) | the same four | 2 | 1 |
| Outputs within 1%, from vdd reaching 1.08 V (trim_reach_settle) | the same four | 49.73 to 54.83 us | 30 us |
| Offset left (trim_near_left) | ff_hot +13 and +14 mV | 1.12, 1.07 mV | 1 mV |
| Valid (trim_near_valid) | ff_hot +14 and +14.5 mV | 49.96 us | 30 us |
| Outputs within 1% (trim_near_settle) | ff_hot +14 and +14.5 mV; tt and ss_cold +14.5 mV | 54.34, 54.58; 32.00, 32.80 us | 30 us |

In the search the DAC's units take their current from the held mirror gate, which carries the current that the
untrimmed offset left the loop, and the steering pair leaves the step a few % short at large positive offsets. At
ff_hot that is more than half a step over 13 steps, so from +13 mV the search ends a code high; where it ends on
code 31 or 0 the range trial takes the offset for one beyond the DAC's reach and the search runs again (at 15 mV to
the right code, 0.01 to 0.31 mV left); and at tt and ss_cold +14.5 mV the range trial's 3 cycles leave the outputs
settling past 30 us.

## Trim sequence

The logic (stb_ctrl, 258 cells of sg13g2_stdcell) runs from clk. After rst_n rises it waits until the
start-up reports a running core (core_ok) for four cycles. It then holds the mirror gate on C_hold (hold),
turns the op-amp into a comparator (trim: both inputs on va, Cc off the output) and runs five trials of
three cycles each, from the code's top bit down. Each trial sets its code on a rising edge and shorts the
first stage (eq) until the falling edge, and comp is sampled on the third rising edge. The search unit (half
an LSB) stays in during the search, so the result is the code nearest the balance. The loop then closes in
two steps, and valid rises after two more cycles with core_ok high.

```
clk      _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
rst_n    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
core_ok  __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
state     WAIT (4 + 2 sync) |HOLD|  SAR: 5 trials x 3 cycles  |CL1|CL2|SETTLE 2|VALID
hold     _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
trim     ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
eq       ______________________/‾\_____/‾\_____ ... /‾\_________________________________
code     16 (srch 1)            |1xxxx|b4 kept, 1 on b3| ...  | final, srch 0
valid    ___________________________________________________________________/‾‾‾‾‾‾‾
```

| Step | Cycles | Lines |
|---|---|---|
| Reset | | run mode (hold = trim = 0), code 16 with srch 1 (the DAC's zero), valid 0 |
| WAIT | 4 with core_ok high, after a two-flop synchroniser | run mode |
| HOLD | 1 | hold 1 |
| SAR | 15 (5 trials of 3) | trim 1, eq for the first half cycle of each trial |
| CHECK | 3, only after a search that ends on code 0 or 31 | the code kept, srch 0: the DAC's full reach |
| CLOSE | 2 | srch 0 and trim 0, then hold 0 |
| SETTLE | 2 with core_ok high (16 after a stall in VALID) | run mode |
| VALID | | valid 1 |

A search that ends on code 0 or 31 gets one more trial at that code with the search unit out, the DAC's full reach
(CHECK): an offset within it keeps its code, and valid rises three cycles later. Only an offset beyond the reach is
searched once more from the reset state; it ends on the same code, and valid then rises up to 49.96 us after the
supply (logic bench, from the model).

The trim's reach as measured: the DAC reaches 15.1 mV or more on either side at zero offset (dac bench). In the
search its units take their current from the held mirror gate, which the untrimmed offset moves by about 1.4% per
mV; a pair on the core's nodes va and vb steers the DAC's bias against that. With an offset of -15 to +15 mV in
series with the op-amp's input (nominal devices, 10 us ramp), the offset left in VALID is at most 0.70 mV at the
three corners for -15, -10, -5, 5, 10 and 15 mV, and at most 0.82 mV from 13 to 14.5 mV either side except at ff_hot
+13 and +14 mV, where the search ends a code high (1.12 and 1.07 mV; trim_offset bench, core and op-amp extracted,
CI of 462cbc5). From -14 to +13.5 mV valid rises 25.96 us after the supply reaches 1.08 V. An offset that ends on
code 31 or 0 (from about 14 mV) takes the range trial; where the held step is a few % short there, the trial finds
the offset beyond the reach and the search runs again: valid then rises 49.96 us after the supply (tt, ss_cold and
ff_hot at +15 mV, ss_cold at -15 mV, ff_hot at +14 and +14.5 mV; 28.96 us at tt -15 mV, ss_cold -14.5 mV and tt and
ss_cold +14.5 mV). The untrimmed offset's sigma over mismatch is 0.52 mV.

## Power-up, stall and supply order

With both supplies on one 10 us ramp and rst_n released as vdd crosses 1.08 V, valid rises 25.3 to 25.5 us
after that crossing and every output is within 1% of its final value 23.3 to 23.5 us after it (powerup
bench). The outputs overshoot by about 30% while the supply is still ramping, before valid. On this ramp, the one
the timing is given for, valid means settled outputs for an op-amp offset from -15 to +5 mV (trim_offset in the CI
of 462cbc5, extracted, at -15, -14.5, -14, -13, -10, -5 and +5 mV). From +10 mV the held current is about 14% or
more low, and the outputs come within 1% 1.5 to 3.9 us after valid, and past 30 us where the search ends on code 31
(see the unmet figures). On a slower ramp the loop tracks the still rising supply with an input error, so the search
can run and valid can rise while the supply is still ramping, with the outputs a few percent off their final value;
they come within 1% only once the supply has stopped ramping. On this power-up the search starts 7 us after rst_n,
and with 40 mismatch samples the offset after trim is at most 0.481 mV at ss, 1.08 V, 85 C with wcs passives (row
trim_powerup_ss_hot, the first clock edge 0.95 us after rst_n, core and op-amp extracted), and 0.46 mV or less at
the six other crossings (20 samples, schematic, side runs; doc/crossings.md). At tt / ss_cold / ff_hot, side runs
made before the DAC's steering pair, and not run again, gave 0.481 / 0.441 / 0.447 mV (40 samples, extracted).

![power-up at typical](plots/powerup.png)

If the core stalls (collapse bench: the mirror gate pulled to vdd for 2 us after valid), valid falls, the
code is kept, and the outputs are back within 1% within 11.1 to 16.0 us of the release (valid again after
18.3 to 23.5 us, collapse bench: at tt and ss_cold core_ok falls once more as the core restarts, and SETTLE counts
its 16 cycles again). Until valid has first risen, a stall returns the logic to the reset code and
starts a new search. core_ok reaches the logic through a two-flop synchroniser, so a stall that begins in the
two cycles before valid's edge still lets valid rise for one cycle before it falls (logic bench).

The two supplies may come in either order (lag and order benches). With vddd 20 us late, the loop runs
closed at the DAC's unpowered lines, the outputs stay within 1.06% of their final value, and valid rises
25.3 to 25.5 us after vddd reaches 1.08 V. With vdd 20 us late, core_ok reads low (its inverter is on vdd), so the
logic waits; valid rises 22.3 to 25.5 us after vdd reaches 1.08 V. rst_n must be held low until vdd has reached
1.08 V: with rst_n released on vddd alone and vdd late, the search can run while vdd is still ramping, and
at ff_hot valid rose 0.5 us before the outputs were within 1% (1.7% off; order bench, listed in
signoff/pending). A dip of vdd to 0 with vddd up is seen as a stall once vdd falls below about 0.6 V: valid
falls, the code is kept, and valid returns 14.1 to 17.5 us after vdd is back at 1.08 V (order bench). valid is
not a supply monitor: on a 10 us fall the outputs leave their 1% band at vdd = 1.17 V (tt) to 1.30 V (ff_hot),
while valid falls only 7.3 to 7.5 us after the fall begins.

## Curves

Output current over temperature with the trim code held (drift bench, core and op-amp extracted, the run of the README's results):

![output current over temperature](plots/iout_temp.png)

The trim DAC's input-referred transfer at the trim's bias, search unit out and in (dac bench, the same run):

![DAC transfer](plots/dac_steps.png)

Each output's current over its voltage at vdd = 1.08 V (compliance bench, the same run):

![compliance](plots/compliance.png)

The drawn reference core (layout/stb_core.tcl, 85.8 x 103.8 um):

![core layout](plots/stb_core_layout.png)

## Real-number model

model/stb_model.sv models the macro for the chip's simulations. Its ports are the macro's pins (vdd, vddd, vss
and the four currents as `real`, clk, rst_n and valid as logic; pg, a test pin, is left out), and it instances
the real stb_ctrl. The core
current is a PTAT term plus a CTAT term in temperature, the loop's residual offset is the op-amp's offset
plus the trim DAC (five bit weights and the search unit), the start-up has its threshold and the supply at
which it starts the core, and the outputs follow a first-order settling. Its defaults are the typical
corner's fit. A chip testbench can set `temp_c` and `vos_mm` (a mismatch offset) hierarchically, pulse
`stall` to collapse the core, and give MATCH0 to MATCH3 for the outputs' spread (output_match gives their
size).

The model bench fits the parameters at each corner from block runs and compares the model's settled output
current with the transistors' power-up at that corner (a signoff sim run of the model bench, core and op-amp
extracted, 2026-12-26):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settled output current, model | 0.9873 uA | 0.9674 uA | 1.0284 uA |
| Settled output current, transistors (power-up) | 0.9879 uA | 0.9677 uA | 1.0287 uA |
| Disagreement (row model_agreement, at most 2%) | 0.057% | 0.030% | 0.031% |
| Trim code, model and transistors | 15, 15 | 15, 15 | 16, 16 |
| Drift with the code held, model and drift bench | 20.1, 20.7 ppm/C | 45.2, 50.0 ppm/C | 107.1, 103.0 ppm/C |

At the seven crossings (schematic, beside CI, 2026-12-25: before the DAC's steering pair and the model's run-mode
DAC scale, not run again) the disagreement was 0.003 to 0.11%, except at fs, where the model's
search ended one code below the transistors' and the currents differed by 1.31%. A code off the transistors' is the
model's largest error, about 1.3% of the current for one LSB of residual offset.

## Trim logic

stb_ctrl goes through the kit's OpenROAD flow (flow/, sg13g2_stdcell; ORFS 111 s, a run in the checkout): 258 cells,
3280 um2 of cell area with 27 registers, no routing or antenna violation, worst slack 0.383 ns at the slow corner and
0.133 ns at the fast corner with a 5% derate (the worst path is a hold check at both). Its self-checking
bench around the model and its reset test are summarised in the README.
