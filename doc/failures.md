# Design failures met, with cause and fix

Each note: what failed, why, and what was changed. Every figure here is from the schematic. Where a note
names a bench, the figure comes from that bench of the project (the run before the fix); where it names none,
it comes from block runs made while designing (by a helper on its first cut, or on the top), decks that are
not kept in the project, so those figures cannot be re-run as they stand. "Bench" notes are failures of the
project's own benches and measurements, found by their tests (tests/meas/run.sh) or by a run.

## Core (stb_core)
- **Diodes in deep weak inversion had no VDS left at ff_hot.** At IC <= 0.1 (W/L ~ 10 for 0.4 uA) the kit's
  lv NMOS has VGS ~ 0.1 V at ff_hot, and a diode's VDS is its VGS: below 4 Ut the current depends on VDS,
  and M5 (8 units, 80 mV lower) would sit near 0 V. Fix: unit W = L = 1u, M4 at IC ~ 0.6 and M5 at IC ~ 0.08;
  VGS(M4) is 0.19 V at ff_hot and 0.32 V at ss_cold. A sweep of unit size at the three corners chose it
  (least box drift with an ideal op-amp: 20 to 70 ppm/C).
- **In moderate inversion VGS at a PTAT current is nearly flat in temperature** (M4 0.301 -> 0.288 V over
  85 C at W = L = 1u with R1 = 120k), so the first R2 guess gave +650 to +1500 ppm/C. Fix: R1/R2 = 0.415
  (188k / 452k), found by the same sweep.
- **MP's higher VDS (pb ~ 0.7 V against M4's 0.26 V) adds ~20% by DIBL**, and the share varies with process
  (ipt 0.40 / 0.51 / 0.63 uA at ss, tt, ff at 0 C): ipt is PTAT in temperature (ratio 1.31 over 0..85 C) but
  not process-free. Fix: none in the core; the DAC's PTAT share is set by simulation on the real ipt.
- **A cascode bias made from a copy of the core current would block the start-up** (at zero current vcp
  floats near vdd and the cascodes are off, so pulling pg low moves nothing). Fix: vcp from a PMOS diode
  (W/L = 0.1) on a 1.48 Mohm rhigh to vss, which exists with the core off.
- **An unbounded stand-in op-amp found a false high-current operating point** (pg at -3 kV, the cascodes
  limiting at 5 to 50 uA). Fix: the stand-in is limited to the rails; the real circuit has no such state.

## Start-up (stb_startup, first cut by a helper; its notes)
- A bare sense NMOS at VDS = vdd/2 carried 1.5 to 2.5x M4 through DIBL and leaked 9 nA at ff_hot. Fix: cascode
  it with an 8x NMOS on the same gate va.
- The single-stage comparator held n1 only at vdd - 100 mV at ff_hot (sense and gate leakage against the
  weak pull-up). Fix: buffer the sense node through two inverters.
- The injector NMOS leaked 5 to 12 nA at ff_hot with VGS = 0. Fix: two NMOS in series, the middle node lifted
  to vdd by a PMOS on n1 (0.6 pA).
- A pg-gated fraction used alone as the reference gave 1.2x margin over the capture level at ss_cold, or
  below 1x at ff_hot. Fix: a mostly fixed reference (long PMOS), with a small pg-gated part.
- A strong injector (14 to 23 uA) with a slow op-amp stand-in gave a relaxation oscillation (branch current
  0.2 to 3 uA every 2 us). Fix: injector cut to 2 to 3 uA.

## Op-amp (stb_opamp, first cut by a helper; its notes, then the top's)
- A plain common-source second stage gave 58 to 71 dB at ff_hot (short-channel output conductance). Fix:
  cascodes on both second-stage devices (M6C on tc, M7C on pb).
- With Cc left on out in trim mode the comparator was slow (Miller capacitance on x). Fix: trim = 1 floats Cc
  at both ends (MS1, MS2, MS3).
- A long M6 put a slow pole on x. Fix: a short, narrow M6 (L = 3u).
- Phase margin 41 to 55 deg through the path va -> MP -> pb -> M7 (the op-amp's own bias moves with the core).
  Fix: small M7 with a cascode, Cc = 4.5 pF.
- An RC on M7's gate made a pole-zero doublet and a slow settling tail. Fix: removed.
- A decoupling cap on pb held a memory of the last decision. Fix: removed.
- The DC operating point fell into the zero-current state. Fix: nodesets in the benches that need an op.
- Trim and hold released on the same edge kicked pg by -17 mV. Fix: two-step CLOSE in the logic (trim falls
  one cycle before hold).
- **With the DAC injecting at the pair's sources, the body effect scaled the LSB by n (~1.15)**, a factor
  that moves with process and temperature (dac bench at tt: 1.46 mV for a 1.27 mV design). Fix: each input
  device in its own n-well tied to its source (tp, tn); V(inp) - V(inn) = V(tp) - V(tn) at balance.
- **That cost the pair its VSD at ff_hot** (0.13 V over the 0.35 V mirror), and the DAC's steps grew 3% from
  code 0 to 31 there (dac bench ff_hot, steps 0.986 to 1.018 mV). Fix: M3, M4 4x wider and M6 with them,
  50 mV lower; steps then equal to 0.2%.
- **After that change, eq left out at the top rail at every corner**, and the trim's decisions leaned one way
  (systematic offset -0.31 mV; one tt sample of 30 ended at 0.606 mV after trim). Cause: at x = y, M6
  (2.8u) sank less than M7's current. Fix: M6 W = 3.3u, found by the r3_comparator run beside CI at the
  three corners (out leaves eq near mid-rail, systematic offset under 0.06 mV; trim at tt then 0.49 mV worst
  of 30).

## Trim DAC (stb_trimdac)
- **Injection at the load drains makes the steps unequal** (the second review's case 2): the input-referred
  shift is 2 n Ut atanh(dI/IT), so the last step is ~3% larger than the first at a 15 mV reach, more than the
  +-1.6% LSB window allows. Fix: the DAC is a steered tail into the input pair's sources, across two matched
  rppd resistors; the pair stays balanced and every step is 2 Rs Iu.
- **The units' gates are ~18 pF** (32 units of 0.8u x 80u for a 0.25% current sigma), so a plain diode bias
  settles in 5 to 20 us (tau >= Cgg/gm of a unit, 3.3 us). A replica loop (4 replica units against a 1/35
  copy of the reference, an NMOS follower onto pu) with a 0.15 pF or 0.5 pF compensation cap on d oscillated
  in the whole circuit (pu 0.5 to 1.05 V every 3 to 7 us: the DAC currents swung with it, the search ended at
  code 21 instead of 16 and iout dipped 10% every 7.5 us after VALID; powerup at tt). Fix: CD = 2 pF on d
  (dominant pole); pu settles ~6 us after the core starts, before the search (powerup at tt).
- Two faster alternatives failed: a diode of a quarter of the units' L (fast, but the unit/diode ratio moved
  +-7% over the corners and the steps spread 0.88 to 1.05 mV at ss_cold), and a diode with a slow replica
  correction loop (its correction ran out of range at ss_cold: the LSB 0.79 to 0.91 mV over the corners).
- **The LSB moved with the corners**: with a zero-TC unit current alone, 2 Rs Iu was 3% high at ss_cold and
  2.4% low at ff_hot (dac bench). Fix: a PTAT part (MPT, on pb, ~1/11 of the bias at tt) so that the LSB is
  equal at ss_cold and ff_hot, then Rs (l) set to centre the LSB in the window that the LSB and range rows
  leave: 0.982 / 0.989 / 0.995 mV at tt / ss_cold / ff_hot.
- **The LSB leaves its window at the crossings** (0.891 to 1.026 mV, dac bench, crossings): RS times the core's
  current follows the diodes' VGS over the MOS process (20.3 to 26.1 mV), and MNM's DIBL gain, which partly makes up
  for it at ss_cold and ff_hot, follows vdd. A doubled PTAT share and a cascode on MNM (gate on tc) both left the
  spread at 1.15 or wider. Fix: none yet (doc/crossings.md, signoff/pending).
- **Always-on units on tp and tn, tried for the comparator's noise, unbalanced the second stage**: 0.6 uA more a
  side moved the op-amp's offset at the DAC's zero to 1.0 to 1.8 mV and gained little noise, because the load's
  share refers through RS. Fix: none kept. RSP, RSN in parallel with RS and twice the unit current mended the
  noise (0.081 mV at ss_hot) but left a 0.45 mV systematic offset, and one trim sample at ss_cold ended at
  0.585 mV (trim_silent 0.51); the second stage's balance has to follow the pair current (doc/crossings.md, two attempts).
- **Offsets toward +-15 mV were trimmed on a scaled step** (trim_offset bench: an offset source in series with the
  op-amp's inp after stb_hold's switches, nominal devices, core and op-amp extracted): the units copied the core's
  current, and the held pg carries the current that the untrimmed offset v leaves the closed loop, T(v) = 0.76 / 1.19
  of the zero-offset current at +15 / -15 mV (tt, op of the loop at the DAC's zero, side runs). The search found its
  code on a step scaled by T(v); once the loop closed the core came back to its own current, the correction scaled
  back, and the error grew as the square of the offset: 2.29 to 2.45 mV left at -15 mV, up to 1.64 mV at +-10 mV. The
  dac bench (zero offset) and the model (bit weights that do not depend on the held bias) could not show it. Fix: a
  PMOS pair on va and vb (MXB, MXA, 40u : 90u, L 2u, 15 and 6.7 kohm in their sources) steers two copies of the core's
  current into the bias, so that the units' current in the search follows v the other way; the PTAT copy halved and
  MXA's width keep the LSB where it was (0.975 / 0.984 / 0.977 mV): at most 0.70 mV left at -15, -10, -5, 5, 10 and 15
  mV at the three corners (not between them: the note below). Three cuts before it (whole power-ups, schematic, side
  runs): the pair balanced on one copy, 1.05 mV at ff_hot -15 mV, since its gain 1/(2 n Ut) falls hot while the loop's
  sensitivity to v rises (1.29 to 1.50 %/mV, ss_cold to ff_hot); 1 : 3 on two copies with the whole PTAT copy (L 1u),
  0.76 mV, but the LSB 1.020 mV at ff_hot (the PTAT share doubled); 1 : 9 on two copies beside a quarter copy and no
  PTAT copy, 0.78 mV, but the LSB near 1.026 mV at ss_cold (from the units' current).
- **A PMOS pair device of 40u in one finger carried almost nothing** (the first cut above): the kit's model reads a
  single finger wider than about 10 um wrong (side runs at tt: PMOS 40u/1u one finger 0.17 uA where 10u carries
  2.0 uA at the same bias; NMOS 24u/6u one finger 16.7 uA against 10.8 uA in four fingers of 6u). Fix: the pair in
  fingers of 5u. Seen in the product and not changed here: the start-up's XMC (NMOS 24u/6u in one finger).

## Hold, logic and the trim's accuracy (stb_hold, stb_ctrl)
- **One trim sample of 30 at ff_hot ended at 0.662 mV** (untrimmed -2.88 mV; code 19 where 18 was right;
  CI run before the fix). Cause: in trim mode the DAC's units take their current from the held pg, and the held
  pg was not the final one: HOLD came while the loop was still settling (iout 2.6% above final at ff_hot; this
  and the kick and droop below from the powerup bench at ff_hot with more nodes saved, a run while designing,
  not kept),
  SHORT kicked pg by +1 mV (-1.4% of current) and pg drooped 0.4 mV over the search, so every trial's shift was
  a few % off and the last decision, 0.135 mV from the balance, went the wrong way. Fix: WAIT 8 cycles in
  place of 4 (the loop settles to ~0.3% before HOLD) and C_hold 4 pF in place of 2 (half the kick and the
  droop). Offset after trim then 0.490 / 0.566 / 0.522 mV worst of 30 at tt / ss_cold / ff_hot; valid at 28.5 us.
- **After a collapse in VALID, valid came back 7.5 us after the release while the outputs were within 1% only
  at 13.5 us** (collapse bench, tt): 5 SETTLE cycles suit the end of the search, not a core restarting from
  zero. Fix: 16 SETTLE cycles after a stall in VALID (valid again at 18.5 us, tt).
- **On the datasheet's power-up the trim at ss_hot ended over 0.6 mV in 3 samples of 40** (0.720, 0.643 and
  0.602 mV, each on code 16 where 15 was right; trim_powerup bench, ss, 1.08 V, 85 C, wcs passives, core and
  op-amp extracted, a run while designing). The trim bench released rst_n at 25 us, long after the supply, and no
  trim ran at the crossings, so neither saw it. Cause: CD, all of it from d to vdd, dragged d up with the supply
  ramp; the DAC's bias loop slewed back at about 41 mV/us and was still moving when the search began (at ss_hot
  pu 0.10 V off at the hold, 48 mV of drift within the first trial), and the comparator's trip follows pu by 6 to
  7 uV per mV through the DAC's current into the pair's sources. With d held at its final value until 12 us the
  worst sample ended on code 15 (0.317 mV). Tried on copies and dropped: twice the loop gain (8 replicas, MNM of 4
  fingers) overshot 17% in the dacloop bench (dac_bias_step 13%); with 0.3 Mohm in series with CD for a zero, pu
  went into a relaxation oscillation in trim mode; CD all to vss let pu fall to 0.13 V in the ramp. Fix: CD
  split 4:1 between vdd and vss, the same 2 pF and the same loop, so that the ramp leaves d near its settled
  value: pu within 12 mV at the hold and 2.6 mV by the first decision; worst of the 40 samples 0.487 mV. CD2 has
  its own mismatch draw, so from this change every bench's samples draw the DAC's units and the cells after the
  DAC (start-up, mirror, hold, kit cells) anew; the core's and the op-amp's draws are kept. On the same new draws
  with CD2 tied to vdd (the old circuit; the planted fault dac_cd2_on_vdd) 4 of 40 samples end over 0.6 mV
  (0.709, 0.656, 0.616, 0.603 mV), and with the split those four end on code 15 at 0.30 to 0.42 mV. The trim
  bench's own release at 25 us came after the old loop had settled (its tt sample 13 read the same untrimmed
  offset, within 2 uV, and the same code with rst_n at 60 us); its figures moved with the new draws.
- **An offset of 15 mV ended on code 31, and the logic retried it as a rail** (trim_offset at +-15 mV once the DAC's
  bias followed the offset: codes 31 and 0, 0.03 to 0.31 mV left, valid 46.96 us after the supply): with a step of at
  most 1 mV the search's top trial lies at 15 steps, at most 15 mV, so an offset at the DAC's specified reach ends
  on code 31 (or 0), which the logic took for a disturbed search. Fix: a railed code gets one more trial at that code
  with the search unit out, the DAC's full reach of 15.5 steps; only an offset beyond it is retried (3 more cycles, 29
  edges to valid, for an offset that ends on code 0 or 31). Not enough at 15 mV: the held step is still a few % short
  of the run step there, so the trial takes 15 mV for beyond the reach at tt, ss_cold and ff_hot +15 mV and ss_cold
  -15 mV (valid 49.96 us, the right code after the retry); tt -15 mV keeps its code (28.96 us). Listed in
  signoff/pending (trim_reach_valid, trim_reach_searches), three attempts in the rows' out_of_reach.
- **Between the rows' offsets, +13 to +14.5 mV ended a code high at ff_hot, were retried, or settled after 30 us**
  (trim_offset at 13 to 14.5 mV either side in a signoff sim run, 2026-12-27, the same in the CI of 462cbc5, which the
  rows at -15, -10, -5, 5, 10 and 15 mV did not sample; core and op-amp extracted): at ff_hot code 30 for 29 at +13 mV
  (1.12 mV left) and 31 for 30 at +14 mV, which the range trial then took for beyond the reach (valid 49.96 us); at tt
  and ss_cold +14.5 mV code 31 and the range trial put the outputs within 1% at 32.0 and 32.8 us; from +10 mV the
  outputs came within 1% 1.5 to 3.9 us after valid. Cause: the held gate carries the current that the untrimmed offset
  left the closed loop (a fifth low at +15 mV); the steering pair leaves the held step a few % short at large positive
  offsets, more than half a step over 13 steps at ff_hot, and after CLOSE the loop still has to bring the current
  back. Fix: none kept (side runs, 2026-12-27, each run named in its record; signoff/pending: trim_near_left,
  trim_near_valid, trim_near_settle, trim_reach_settle; the attempts in doc/attempts/keeper_*.md). A keeper on pg, an
  OTA from vb - va that pulls the held gate to the core's balance while trim = 1, put every code within a step with
  one search, but it upset the search of small offsets (9 of 56 trim samples over 0.6 mV, ended on the wrong side of
  the DAC's zero; its turn-on at the first trial is the likely cause, not run down), and after a railed search the
  op-amp's Cc, which keeps the hold's gate, pulled pg back at CLOSE (outputs at 30.0 to 32.2 us). Refreshing Cc to pg
  in each eq left out 6 to 17 mV below pg at CLOSE, since x sits below y in run mode. Along the way: a five-transistor
  keeper could not reach pg (its output lies below its pair's sources, 0.70 V at ff_hot against pg near 0.9 V) and
  latched the core at twice its current; a symmetric keeper's 8u/10u output devices in one finger sank 0.42 uA at
  balance, where 2u fingers gave -0.57 mV of offset (the kit's model and wide single fingers, above).
- **With the DAC's steering pair, valid came back 4 us later after a collapse** (collapse bench: 22.50 / 23.50 us at
  tt / ss_cold against 18.50 / 19.50 before; ff_hot 18.32 as before): core_ok falls once more 2.7 us after it rose
  (tt, a run of the bench's deck with core_ok saved), so SETTLE's 16 cycles begin again. The outputs are back within
  1% at 12.68 / 15.95 / 11.10 us, as before. The changes on the start-up's nodes are the pair's gates on va (1.3 pF)
  and vb and the two new copies' gates on pg; which of them makes the dip was not run down. Fix: none yet.

## Benches and measurements (found by tests/meas/run.sh on behavioural stand-ins)
- **Each clock edge was two posedges in the logic**: the adc_bridge had an unknown band (0.3 to 0.7 vddd),
  and 0 -> X -> 1 is two rising edges in Verilog, so the logic ran at twice the clock and its search went
  wrong. Fix: one threshold (in_low = in_high = vddd/2).
- The dac bench kept its largest step in a vector of an earlier plot, which the next `op` replaced, so no
  figure came out. Fix: keep values that outlive an analysis in variables.
- The compliance bench took the output current with the wrong sign (dev_pct -0.6 for +0.6). Fix: i(Vo).
- The loop bench named a vector of the first AC plot as `$pv.tv`, which ngspice reads as a variable
  `pv.tv`. Fix: `{$pv}.tv`.
- The code was read at the last time point of the run, outside the measure's interval. Fix: 0.1 us earlier.
- **The first dac bench measured the closed-loop transfer**, where the loop's own offset moves the core
  current and every unit with it: steps 0.85 to 2.49 mV for a DAC whose steps are equal at fixed bias. In trim
  mode pg is held, so the units keep their current. Fix: the bench biases a second op-amp and DAC from core and
  mirror copies on the macro's pg and closes that op-amp with a bench servo.
- The dac bench's own B-source for the inverted search line used the node name es, which bench/static_lines.inc
  already uses for the eq line: the search unit never left tn, and srch_shift read 3.0 LSB. Fix: own names.
- The drift and line benches searched the code with alterparam on bit parameters that bench/static_lines.inc
  no longer had (after the code lines became one swept source). Fix: a DC sweep over the 32 codes and the code
  nearest the balance.
- `eq` is an operator in ngspice's expressions: v(eq) in a wrdata line stopped the deck. Fix: not saved.
- The noise run took the square root of ngspice's noise spectrum, which is already in V/rtHz (densities of
  hundreds of uV/rtHz against a 60 uV rms total). Fix: the spectrum as it is.
- **The logic did not load on a clone whose path held capitals** (the measurement tests of the powerup, trim
  and collapse benches failed on a clean clone under /tmp/tmp.MI9..., code 0 and no valid): ngspice lower-cases
  the netlist, and with it the path to the compiled logic in the d_cosim card ("Unable to open input file").
  Earlier clean clones had passed only because their random folder names had no capitals. Fix: the card names
  stb_ctrl.vvp in the run's own folder, and the deck's first control line (control lines keep their case)
  links it there from the build; ngspice loads the logic when the analysis starts, after that line.
- **The drift and line benches printed the output before's figure for an output with no answer**: in their
  loop over the four outputs, a `let` (or `meas`) that fails keeps the vector of the last pass, so a dead
  output 2 read as output 1's drift (found by the dead-output case of tests/meas/run.sh: tc_ppm#3 printed
  161.9). Fix: each pass drops its vectors (unlet) after printing; compliance does too (there a new plot each
  pass had hidden it).
- **The dac bench gave a search-unit shift of 31 LSB for a DAC with no steps** (the ratio of two rounding
  residues; dead-DAC case). Fix: under a 1 uV mean step it prints no shift and says why.
- **A closed-loop AC peaking did not show the DAC bias loop's stability**: with CD cut to 0.2 pF the loop's
  margin is -65 deg (loop broken at MF's gate, a side run), yet the response of V(pu) to an AC current at d
  showed no peak (with the margin far below zero, |1 + T| is not small at the crossover). Fix: the dacloop
  bench takes the step response instead: 0% overshoot with CD 2 pF, 26% with 0.9 pF (38 deg), growing
  oscillation with 0.5 and 0.2 pF (tt, cells edited in a copy, a side run).
- The r6 mid-search run waited for a second rise of valid, which a collapse before the first VALID does not
  give. Fix: the first rise.

## Second round: trim accuracy, noise, supplies (the review of the first cut)
Figures in this section are from the schematic. "cmpdyn" is the side bench bench/side/cmpdyn.sp (the comparator's
threshold after a decision of the other sign, against its static one, in the macro itself); the static comparisons
come from decks made from the trim bench's own sample decks with the logic replaced by fixed lines, side runs that
are not kept.

- **The search ended one code off in a few samples (F1).** Two causes, found by comparing, in the same sample, the
  run-mode null at each trial code with the comparator's static threshold in trim mode:
  1. The held bias. pg is held at the reset code's loop state, which still carries the untrimmed offset, and the
     core current moves about 1.1% per mV of offset (2.7% for its PTAT part). The DAC units and the op-amp's bias
     follow it in run mode but not in trim mode, so the threshold at trial code c differed from the null by about
     11 uV x (c - 16)^2 - 7 uV x (c - 16), nearly the same in every sample (ss_cold: 18, 54 and 107 uV one, two and
     three codes below 16). With pg forced to the final bias the two agree within 2 uV. Fix: a smaller untrimmed
     offset (sigma 1.2 mV to 0.5 mV, pair 32u/3u, degenerated load), so that nearly every sample trims by at most one
     code.
  2. The comparator's dynamics. In eq the second stage's own offset drove out to a rail, and with 31 dB in the
     first stage and a 1 us decision out could not come back across the NAND2's threshold for overdrives up to 45
     uV (ss_cold). Fixes: three cycles a trial with eq for half a cycle (2.5 us of decision), out tied to the NAND2's
     output during eq (the NAND2 sits at its own trip point), the load and the second stage degenerated so that the
     second stage's balance tracks the first stage's load over the codes.
- **eq gated by the clock in the analog top glitched** at the end of the eq cycle (eq falls a clock-to-q after the
  clock rises: a 0.6 ns pulse). Fix: eq ends on the falling edge inside the logic (eq_q and a negative-edge copy),
  and no clock enters the macro.
- **A bigger tail put the input pair in triode at ff_hot** (VSD 0.10 V with a 6u/24u load at 2 uA: y at 0.35 V
  against tp at 0.46 V; loop bench, ff_hot). Fix: a wider load at W/L 1.25 with 40 kohm degeneration, y at 0.27 V.
- **A cascode of the second-stage PMOS on vcp sat in triode at ff_hot** (out = pg = vdd - 0.36 V leaves room for
  one saturated PMOS only). Fix: the self-cascode on pb kept: M7 in triode under M7C by design.
- **In trim mode the comparator oscillated** (tt, cmpdyn: the decision flipped three times over the input sweep).
  Out's swing moved M6C's source, whose gate is the tail node tc, and the tail node's jump reached x through the
  mirror's delay. Fix: CTC, 0.5 pF cmim from tc to vss.
- **The larger core diodes cost the loop its margin** (47 deg at tt and ff_hot with Cc 4.5 pF, loop bench). Cc 9.6
  pF gave 68 deg; with the degenerated mirror that followed (a third of the loop gain) 9.6 pF left the loop slow
  (settling after valid, collapse recovery 26 us at ss_cold), and 4.5 pF with RZ 300u gives 74 to 75 deg.
- **A PMOS half in the comparator's reset switch leaked from comp into out when vddd sat above vdd** (line bench at
  ff_hot, which sweeps vdd with vddd fixed: 1.37%, the offset moving 0.9 mV with vdd). Fix: an NMOS-only switch.
- **Every logic line low with vddd absent left the op-amp's inputs floating and Cc out** (F4): the run-mode switches
  were NMOS on vddd-driven gates. Fix: the gates of every analog switch that hold and trim steer come from inverters
  on vdd (two for the PMOS halves), so that an unpowered logic leaves run mode; core_ok's inversion also sits on vdd,
  so that a macro without vdd reads as stalled (the review of the changed plan, finding 1).
- **Right after merging the larger diodes the DAC's LSB left its window** (0.969 mV at tt, smallest step 0.968 mV at
  ff_hot). Fix: RS 91u.
- **An experiment with M6 at L = 4u** (a smaller load on x) moved the systematic offset by 0.4 mV and set the
  comparator oscillating at tt; back to L = 8u.

## Core, mirror and layout in the second round
- **W = L = 4u diodes did not keep the bias** (side runs on copies, not kept): the kit's VT at L >= 4u is about 50
  mV below that at 1u, so VGS(M4) fell from 0.265 to 0.215 V at tt, iout from 1.000 to 0.883 uA with the old
  resistors, M5 sat at 65 mV at ff_hot and no R1, R2 pair gave better than ~200 ppm/C there. Fix: 3u x 6u (W/L
  0.5), R1 450u, R2 731.25u.
- **The new core alone pushed the DAC's LSB out of its window** (0.964 mV, reach 14.94 mV; ipt fell ~20%). Fix: the
  DAC's bias diode MND at L = 16u in 33 fingers and MPT 1.4u.
- **The start-up's threshold had thin margin at ss_hot and ff_hot_low** (5.7% and 5.5%, startup bench at the
  crossings). Fix: its reference PMOS 2 x 50u; 7.7% now.
- **The first degenerated mirror unit (135 kohm) left the units 10 to 20 mV of VSD at ss_cold**: compliance read
  1.06% at 1.08 V. Fix: 90 kohm with the cascode bias MCB at 1u/24u.
- **A drawn device has no name to probe**: the core and startup benches read MP's and M4's currents by device name,
  and with the cells extracted every run gave no value (CI run with the layouts). Fix: replicas of MP and M4 in the
  benches, with their gates on the macro's va and their drains at pb and va.
- **Layout** (the drawn core's DRC and LVS in signoff/spreadtrim_core.toml): LVS refused the estimated wire loads
  (ideal elements; removed, as the extraction carries the wiring); Sal.d between R1 and R2 segments at 0.86 um
  pitch (1.32 um now); CntB where two rows shared a ring line; the kit procedure's own small switches with vias
  broke M1.b, M2.b and V1.b (drawn without generator vias); a vdd stub through MS3P's gate contact shorted vdd to
  trim; M2.d on the input pair's source strips (full vias now). A device drawn in two fingers carries a few % more
  than one finger of the same width in the PSP model, which LVS does not see because it merges parallel devices, so
  the layouts keep the schematics' fingers.

## Crossings (doc/crossings.md)
- **Drift 389 ppm/C at ff_wcs** (drift bench, crossings). Cause: with eight M5 units the core's lowest current
  density left M5 2.4 Ut of VDS at 85 C, where a unit carries 13.8% less than at VDS = VGS(M4) (shares bench), and
  VGS(M4) is lowest there, so the CTAT term falls fastest. A mend found on the schematic: M4 : M5 = 1 : 4 with R1
  318.75u and R2 720u (221 ppm/C at ff_wcs, every gating row at the locked corners kept). Not taken: it misses the
  stretch drift row at ff_hot (131 ppm/C; six units, 138) and would need the core drawn again and the trim re-run
  (doc/crossings.md, three attempts).
- **Output current 1.24 and 0.80 uA at ss_bcs and ff_wcs** (powerup bench, crossings). Cause: the current goes as
  the rppd sheet to the power -1.2 to -1.4 and as VGS(M4) through a CTAT share that the drift row fixes. A larger
  PTAT share, rsil in R1 and a doubled M4 each traded it for 240 to 720 ppm/C of drift. Fix: none in this
  revision; the absolute trim against an off-chip resistor.
- The shares bench first read the temperature from a vector named temp, which a `dc temp` sweep does not make, and
  stopped. Fix: the temperatures are built from the sweep's step.

## Real-number model
- **A linear PTAT departure missed the drift at ff_hot** (model bench, first fit): the model gave 31.7 ppm/C where
  the transistors give 103 ppm/C, because M4's current bends down hot (M5's low VDS) and the fitted
  equations left 0.45% of the current over temperature unexplained. Fix: cubic departures of the PTAT term and
  of VGS in temperature (0.02% left, 104.9 ppm/C).
- **The start-up threshold read at core_ok's rise in a supply ramp came out at 108% of the final current**:
  with vddd up and vdd at about 0.6 V the inverter that makes core_ok reads high before the core runs, and the
  start-up lets go only once vdd is near its final value. Fix: the threshold comes from the startup bench
  (M4's current where the start-up lets go, at the corner's supply).
- **A straight line of current against the loop's residual left 1.8% of error at the DAC's ends** (tt). Fix: a
  quadratic term (0.4% left over the 32 codes).
- **The model's comparator did not see a run-time change of vos_mm** (logic bench, found when five ramp cases
  ended on wrong codes): a continuous assignment whose function reads a module variable is evaluated again only
  when its arguments change, in Icarus 13. Fix: comp from an always block that lists trim, code, srch and vos_mm.
- **The first collapse in the fit deck did nothing** (model bench at tt, "no rise of the core"): its PMOS was tied
  to the hierarchical name xdut.pg, which the instance line takes as a new top-level node. Fix: pg, the macro's
  own pin, as the collapse bench has it.
- **After a collapse the model restarted at once**, and valid did not even fall within a 2 us stall (model bench at
  ff_hot) where the transistors keep core_ok low until the start-up's kick. Fix: a kick delay and a restart time
  constant, both fitted from a forced collapse in the block runs (valid again 18.3 to 18.5 us, against 18.3 to
  19.5 us in the collapse bench).
- **With the DAC's steering pair the model's settled current fell 1.3% under the transistors' at every corner**
  (model_agreement 1.32%, a run in the checkout): the model scaled the DAC's run-mode shift by the core's current
  (i / i_zero), which the pair now cancels, so the fit of the residual against the code put RA 0.4 to 0.5 mV off.
  Fix: the run-mode scale is k(r) = 1 + KD r + KD2 r^2 of the residual, fitted with RA and RB from the 32-code sweep
  (residual fit within 52 to 72 uV, against 1.5 to 1.8 mV): 0.030 to 0.057% (model bench, three corners).
