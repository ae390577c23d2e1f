# Attempt: the keeper, and the op-amp's Cc plate tied to pg through the search

Rows: trim_reach_settle, trim_near_settle, trim_near_left, trim_near_valid.

Change: the symmetric keeper of the attempt 'A keeper on the held gate during the search', and a transmission gate
from the op-amp's Cc plate cz to pg, on while trim = 1, so that Cc holds pg - y as the keeper moves pg, not the gate
of the hold. Tried on a netlist copy of the drawn op-amp (the gate and a pg port added to its extraction), not
drawn.

Run: the trim_offset deck of `signoff sim signoff/spreadtrim.toml trim_offset` run on that copy, core and op-amp
extracted, 2026-12-27, side runs at four cases.

Result: ff_hot +13 mV ended on code 29 (0.10 mV left, valid 25.96 us), outputs within 1% at 25.16 us there, 28.57 us
(tt +15 mV) and 29.40 us (ss_cold -15 mV), but at ff_hot +15 mV the range trial took the offset for one beyond the
reach and the search ran again (valid 49.96 us): with its plate on pg, Cc couples each decision's swing of the first
stage's y onto the held gate. Not kept.
