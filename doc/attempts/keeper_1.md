# Attempt: a keeper on the held gate during the search

Rows: trim_near_left, trim_near_valid, trim_near_settle, trim_reach_settle, trim_reach_valid, trim_reach_searches
(op-amp offsets of -15 to +15 mV on the datasheet's power-up).

Change: a keeper in stb_hold, a symmetric OTA from vb - va to pg (PMOS pair 20u/4u in 5u fingers, tail a third of
the core's mirror unit, 1 : 4 output mirrors in 2u fingers, about 23 uS), on only while trim = 1 (tail and output
gated), which pulls the held gate to the core's balance in the search. Without it the held gate carries the current
that the untrimmed offset left the closed loop (a fifth low at +15 mV), and the steering pair leaves the held step a
few % short at large positive offsets.

Runs: `signoff sim signoff/spreadtrim.toml trim_offset -j 8` (all 39 cases), then `trim` (56 of its 90 mismatch
samples, tt and ss_cold, before it was stopped) and `powerup`, core and op-amp extracted, in the checkout,
2026-12-27.

Result: on trim_offset every code within one step (at most 0.60 mV left), one search everywhere, valid at most 28.96
us; outputs within 1% by 29.10 us except after a search that ends on code 0 or 31 (+-15 mV: 30.04 to 32.19 us),
because the op-amp's Cc keeps the gate of the hold, which the keeper has moved. But it upsets the search of small
offsets: in the trim bench 9 of 56 samples ended over 0.6 mV, on the wrong side of the DAC's zero (ss_cold sample
12: 0.086 mV untrimmed, code 16, 0.835 mV left), which breaks offset_after_trim; the keeper's turn-on at the first
trial is the likely cause, not run down; and its own offset (-0.4 to -0.8 mV, DC runs at the search's va and pg)
left the outputs of the nominal power-up at ss_cold within 1% 0.24 us after valid (25.74 against 25.50 us). Not
kept.
