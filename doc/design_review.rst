Design review
=============

Every finding of the reviews of SpreadTrim Bias, with its failing case, its severity, the fix (or the reason there
is none) and the test or run that covers it. The reviews were: the plan's review (R1 to R8), a second review of the
first plan's trim (cases 1 to 4), the review of the first cut (F1 to F7), and the review of the changed plan for the
second round (C1 to C10), which a reviewer made from the specification and that plan alone, and the reviews of the
signed-off macro (L1 on).

Rows are in signoff/spreadtrim.toml unless named otherwise. "CI" is ``signoff run signoff/spreadtrim.toml`` (and
``signoff/spreadtrim_core.toml``), the run that ``make check`` makes; "side" is ``signoff sim`` of
``bench/side/side.toml`` or ``bench/side/crossings.toml``, outside CI. The README's results table gives each row's
figures, with the run and whether they come from the schematic or the extracted core. Severity: blocking (a limit
of the specification missed or the macro fails), major (a budget does not close or a margin is gone), minor.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - R1. ipt was a zero-TC copy, so the LSB was PTAT and could not fit its 3% window
     - blocking
     - MP, an NMOS copy of M4, sinks ipt (PTAT); the DAC blends a PTAT part with the core current
     - core bench, row ipt_ptat; dac bench, rows dac_lsb, dac_range (CI)
   * - R2. A quarter-LSB rounding cell, and no state with the DAC at its zero
     - blocking
     - A full search unit (half an LSB) on tn while srch = 1; code 16 with srch = 1 is the zero and the reset state
     - dac bench, row srch_shift (signed since the second round); trim bench, offset_after_trim (CI)
   * - R3. One microsecond a decision and no way back from a rail
     - major
     - eq shorts the first stage, Cc leaves the loop in trim mode; since the second round each trial takes three
       cycles with eq for the first half cycle, and out is tied to the NAND2's output during eq
     - cmpdyn (side), r3_comparator (side)
   * - R4. The offset budget did not close
     - major
     - Budget restated with the trip-point term and at least 80 dB of gain; in the second round the 0.6 mV is split
       into the silent search and the comparator's noise
     - rows opamp_gain, trim_silent, comparator_noise, offset_after_trim (CI)
   * - R5. The comparator tap drew static current through a kit cell
     - major
     - comp = NAND2(out, trim); outside trim its NMOS stack is open
     - powerup bench, row vddd_static (CI)
   * - R6. CLOSE kicked pg from a rail; SETTLE did not watch the core; a collapse mid-search railed the code
     - blocking
     - Two-step CLOSE through a weak S_loop path; SETTLE counts only with core_ok high; a stall before VALID restores
       the reset code and searches again
     - collapse bench, row recovery_time (CI); r6_midsearch (side); logic bench (core_ok dropped after every clock
       edge of a power-up), row logic_bench; planted fault stall_keeps_trial_code (CI)
   * - R7. The start-up let go before the core could hold itself
     - blocking
     - The injector stays on until M4 carries at least 5% of its final current at every corner
     - startup bench, row startup_threshold (CI); r7_startup (side)
   * - R8. The second-stage load became a diode in run mode
     - major
     - The tail and the load take the op-amp's own bias node pb, never out or pg
     - loop bench, rows opamp_gain, phase_margin (CI)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - 1. Comparator noise: three sigma of it plus half an LSB was 0.67 mV
     - blocking
     - Closed in the second round (F2): tail four times ipt, larger degenerated pair and load, a 2.5 us decision
     - noise bench, row comparator_noise (CI)
   * - 2. Injection at the load drains made the steps unequal
     - major
     - The DAC injects at the pair's sources across matched rppd RS; the pair's wells sit on their sources
     - dac bench, rows dac_lsb, dac_step_min (CI)
   * - 3. The stall rules in SETTLE, and a second stalled search
     - major
     - Until VALID every stall restores the reset code and searches again; after VALID it keeps the code and
       restarts SETTLE
     - collapse bench (CI), r6_midsearch (side); logic bench, row logic_bench, with double stalls and a stall in
       the 16-cycle resettle (CI)
   * - 4. The search unit's sign and the DAC's zero
     - major
     - Zero and reset state at code 16 with srch = 1; the search unit joins tn
     - dac bench, row srch_shift; planted fault search_unit_wrong_side (CI)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - F1. The search ended one code off the nearest in 6 of 90 samples (0.566 mV where 0.38 mV was possible)
     - major
     - Two causes found by simulation: the held bias (the comparator's threshold drifts from the run-mode null
       quadratically with the distance from code 16) and the comparator's rail memory after eq. The untrimmed offset
       was cut from 1.2 to 0.5 mV sigma so that trims stay within a code, and the comparator was made to decide from
       a reset output over 2.5 us (doc/failures.md)
     - trim bench, row trim_silent (every sample within half of the largest LSB plus 0.017 mV, 0.51 mV) (CI);
       cmpdyn (side)
   * - F2. Comparator noise 60 uV rms; three sigma plus the silent offset over 0.6 mV
     - blocking
     - Tail four times ipt, pair 32u/3u, load and second stage degenerated, decision 2.5 us: 28 to 29 uV rms over
       10 to 200 kHz. The band starts where noise is slower than the 15 us search, which the code absorbs like an
       offset, and ends at the decision's 1/(2 x 2.5 us)
     - noise bench, row comparator_noise (at most 0.09 mV); split stated in the README (CI)
   * - F3. The diode pair's mismatch spread the outputs by 4.3% sigma
     - major
     - Diodes and MP at 3u x 6u (W/L 0.5 at L 6u: at the same W/L a 4u unit lost 50 mV of VGS); R1, R2 retuned;
       mirror units degenerated
     - spread bench, row iout_spread (30 samples at tt, 0.95 to 1.05 uA); match bench, row output_match (CI)
   * - F4. With vddd absent the op-amp's inputs floated and Cc was out: oscillation and 3.3 uA when vddd came
     - blocking
     - Analog switch gates from inverters on vdd, so that an unpowered logic leaves run mode
     - lag bench, rows lag_peak, lag_valid (CI)
   * - F5. Valid at 28.5 us, 1.5 cycles from 30 us
     - major
     - WAIT 4, trim set on the first trial's edge, SETTLE 2: valid at 25.3 to 25.5 us with three-cycle trials (26
       edges on the 10 us ramp: a clock up to 15% slow meets 30 us; 27 edges when the core starts after rst_n,
       as on a fast ramp: at least 0.90 MHz)
     - powerup bench, row valid_time (CI); crossings (side)
   * - F6. Operating points: M7 in triode, M5 and MND under 4 Ut at ff_hot, MP's ratio, the PMOS switch halves at
       ss_cold, the start-up at ss_hot
     - minor
     - M7: in triode by design, the lower half of a self-cascode under M7C (out = pg leaves room for one saturated
       PMOS at ff_hot). M5: not mended, 85 mV (2.75 Ut) at ff_hot, no size lifts it without spreading the drift,
       which stays within its limit at the three corners. MND: L 16u, 4.8 Ut. MP: 1.15 to 1.25 times M4 (was 1.21
       to 1.48), comment corrected. Switches: their NMOS halves now take vdd on the gate, S_loop 53 kohm and Cc's
       switch 21 kohm at ss_cold, inside the loop bench. Start-up: reference 2 x 50u, 7.7% at ss_hot
     - loop bench (CI); startup bench and crossings (side); doc/failures.md
   * - F7. The review table was not where the specification puts it; docs/ and doc/; an issue named in files;
       make powerup needed matplotlib by hand; each bench repeated the macro's instance
     - minor
     - This file; one doc/ folder; no file names an issue; make powerup makes a venv with matplotlib where the given
       Python lacks it; bench/dut.inc and bench/loads.inc
     - make powerup; tests/meas/run.sh inlines the includes

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - C1. With vdd absent core_ok read "ok": vddd first and vdd 26 us later reached VALID with a railed code
     - blocking
     - core_ok's inversion on vdd (an unpowered macro reads as stalled); the chip's POR must follow vdd, as the
       datasheet states. With the POR on vddd alone the order bench still reaches VALID on the right code, but at
       ff_hot valid rose 0.51 us before the outputs were within 1% (1.7% off), which the datasheet also states
     - lag bench (vddd late); order bench (vddd first, and vdd cycled with vddd up), rows order_valid,
       order_settle, order_code (CI)
   * - C2. The phase margin would fall under 55 deg with the larger diodes and pair
     - blocking
     - Seen (47 deg), mended: Cc and RZ retuned with the degenerated mirror, 74 to 75 deg
     - loop bench, row phase_margin (CI); coreloop (drawn core)
   * - C3. The first stage left saturation at ff_hot (diodes 4u x 4u lower va; a 6u/24u load lifts y)
     - major
     - Diodes at 3u x 6u (VGS kept); load at W/L 1.25 with degeneration: pair VSD 0.20 V at ff_hot
     - loop bench, row opamp_gain (CI); crossings (side)
   * - C4. The offset budget did not close: trim error 30 uV, the 15/16 carry's DNL (1.4% of an LSB sigma)
     - major
     - The split judges the silent search on the trim bench, whose samples carry the DNL, and the noise apart
     - rows trim_silent, comparator_noise (CI)
   * - C5. M6 at L = 24u slows the comparator
     - major
     - M6 at L = 8u with degeneration
     - cmpdyn (side)
   * - C6. SETTLE = 2 unsafe when the last trial leaves out low
     - major
     - Cc's return presets out near pg; the outputs settle before valid at every corner
     - powerup bench, rows settle_time, valid_time (CI)
   * - C7. vddd below vdd makes S_loop's PMOS halves leak
     - major
     - PMOS halves driven from a second inverter on vdd; the comparator's reset switch NMOS only
     - line bench (vddd fixed while vdd sweeps), row line (CI)
   * - C8. eq = eq AND clk glitches at the end of the eq cycle
     - minor
     - eq ends on the falling edge inside the logic; no clock enters the macro
     - powerup, trim benches (CI)
   * - C9. The wider RS raises its offset term
     - minor
     - Noted: 60 uV sigma, within the untrimmed offset that the trim takes out
     - trim bench, offset_before_trim (CI)
   * - C10. The slow-clock margin is 15.4%, not 17%
     - minor
     - Noted
     - powerup bench (CI)

Reviews of the signed-off macro
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - L1. Datasheet power-up at ss_hot: the search began before the DAC's bias loop settled; 0.720 mV
     - blocking
     - CD split 4:1 between vdd and vss: worst of 40 samples 0.481 mV
     - row trim_powerup_ss_hot (CI)
   * - L2. Offsets toward ±15 mV: the held bias scaled the DAC's step, 2.45 mV left; 15 mV ended on code 31, retried
     - major
     - Steering pair on va, vb: 0.70 mV left; range trial before a retry; 15 mV still retried at 4 of 6 (pending)
     - rows trim_reach_left, trim_reach_valid, trim_reach_searches (CI)
   * - L3. 13 to 14.5 mV, between the rows' offsets: a code high at ff_hot, retries, outputs after 30 us
     - major
     - Not mended: a keeper on pg fixed the codes but broke offset_after_trim; attempts recorded (pending)
     - rows trim_near_*, trim_reach_settle (CI)
