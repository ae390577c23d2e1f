# trim_reach attempt 3: a 1 : 9 pair beside a quarter copy, no PTAT copy

Rows: trim_reach_valid, trim_reach_searches.

Change: the pair MXB : MXA at 5u : 45u (L 1u, in 5u fingers) on two copies of the core's mirror unit, a quarter copy
straight into the DAC's reference, and no PTAT copy; the old retry rule.

Run: `signoff sim signoff/spreadtrim.toml trim_offset --schematic` on a netlist copy of that DAC, 2026-12-26, a side
run; its LSB estimated from an op of the units' current at the DAC's zero against the dac bench's.

Result: retried at 2 of the 6 corner-offsets (tt and ff_hot at +15 mV, valid 46.96 us), offset left within 0.78 mV
elsewhere; but its LSB lies near 1.026 mV at ss_cold and 0.967 mV at ff_hot, outside the 0.968 to 1.000 mV window
that dac_lsb and dac_step_min leave, so it was not taken.
