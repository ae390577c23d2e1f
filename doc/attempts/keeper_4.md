# Attempt: the keeper held on through CLOSE

Rows: trim_reach_settle, trim_near_settle.

Change: the symmetric keeper of the attempt 'A keeper on the held gate during the search' with its tail and output
gates on hold in place of trim, so that it also holds pg in CLOSE's first cycle, while the weak path joins out to
pg, and lets go only when S_loop closes.

Run: the trim_offset deck on a netlist copy of stb_hold, core and op-amp extracted, 2026-12-27, side runs at two
cases.

Result: outputs within 1% at 30.71 us (ss_cold -15 mV) and 32.31 us (tt +15 mV), against 30.73 and 31.31 us with the
keeper off in CLOSE: the stale Cc still sets out at the hold's gate, and S_loop's closing then moves pg. Not kept.
