# Attempt: a five-transistor OTA as keeper

Rows: trim_near_left, trim_near_valid, trim_near_settle, trim_reach_valid, trim_reach_searches, trim_reach_settle.

Change: a five-transistor OTA in stb_hold (PMOS pair on vb and va, NMOS mirror load, tail a third of the core's
mirror unit), its output to pg through a gate on while trim = 1, to pull the held gate to the core's balance in the
search (as the symmetric keeper of the attempt 'A keeper on the held gate during the search').

Run: the trim_offset bench on a netlist copy of stb_hold (`signoff sim signoff/spreadtrim.toml trim_offset --at`),
core and op-amp extracted, 2026-12-27, side runs at eight cases.

Result: worse than without it at ff_hot: +13 mV ended on code 31 with 2.04 mV left and every case from +13 to +15 mV
there was retried (valid 49.96 us); at tt +15 mV retried as well. The OTA's output sits below its pair's sources
(0.70 V at ff_hot, where pg sits near 0.9 V), so it cannot hold pg and latched the core at twice its current in the
search. Not kept.
