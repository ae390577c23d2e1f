# Attempt: the keeper, and Cc's plate refreshed to pg in each trial's eq

Rows: trim_reach_settle, trim_near_settle, trim_reach_valid, trim_reach_searches, trim_near_left, trim_near_valid.

Change: the symmetric keeper of the attempt 'A keeper on the held gate during the search', and a transmission gate
from Cc's plate cz to pg in the op-amp (W 1u, L 0.13u), on only while eq = 1, with eq's complement from a kit
inverter on vdd in the top, so that Cc takes pg - y again at the start of each trial, when x and y are shorted.
Drawn in the op-amp's Magic script (a fourth gate track, a pg port), DRC and LVS clean (`signoff run
signoff/spreadtrim_core.toml --only drawn`).

Run: `signoff sim signoff/spreadtrim.toml trim_offset` (all 39 cases), core and op-amp extracted, 2026-12-27, in the
checkout; then four cases again with pg and out saved.

Result: after a search that ends on code 0 or 31 the outputs came within 1% at 27.09 us (tt +15 mV), 29.24 us (tt
-15 mV), 28.71 us (ff_hot -15 mV) and 30.10 us (ss_cold -15 mV), and ff_hot +15 mV was still retried (valid 49.96
us). In run mode the first stage's x sits below y (6 mV at tt, 17 mV at ss_cold), so a Cc that holds pg - y sets out
below pg at CLOSE: at ss_cold the offsets of -5 to -14 mV had their outputs within 1% 1.0 to 1.25 us after valid
(-14 mV: 27.21 us, valid 25.96 us). Not kept, and not run on the trim bench.
