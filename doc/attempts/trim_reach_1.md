# trim_reach attempt 1: the DAC's steering pair with the old retry rule

Rows: trim_reach_valid, trim_reach_searches (an op-amp offset of -15 to +15 mV on the datasheet's power-up).

Change: a PMOS pair on va and vb in the DAC's bias (MXB 40u, MXA 90u, L 2u, two copies of the core's mirror unit
as tail, 15 and 6.7 kohm in the sources; the design now in xschem/gen_stb_trimdac.py), with stb_ctrl retrying every
search that ends on code 0 or 31, as before the range trial.

Run: `signoff sim signoff/spreadtrim.toml trim_offset` on a netlist copy of that DAC (the same devices; the tail as
one instance with m = 2), core and op-amp extracted, 2026-12-26, a side run.

Result: the offset left is within 0.71 mV at all 18 points, but 15 mV ends on code 31 or 0 and is retried at 5 of
the 6 corner-offsets (tt -15 and +15, ss_cold -15 and +15, ff_hot +15 mV): valid 46.96 us, two searches. With a
step of at most 1 mV the search's top trial lies at 15 steps, so an offset of 15 mV ends there whatever the bias.
