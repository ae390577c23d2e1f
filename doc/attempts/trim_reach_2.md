# trim_reach attempt 2: the steering pair with a range trial before a retry (as built)

Rows: trim_reach_valid, trim_reach_searches.

Change: attempt 1, and stb_ctrl gives a search that ends on code 0 or 31 one more trial at that code with the
search unit out, the DAC's full reach of 15.5 steps (S_CHECK); only an offset beyond it is retried.

Run: `.ci/run` on a clean clone of fa5276d, 2026-12-26 (the rows as CI runs them, core and op-amp extracted).

Result: tt -15 mV keeps code 0 (valid 28.96 us, one search); tt, ss_cold and ff_hot at +15 mV and ss_cold at -15 mV
are still retried (valid 49.96 us, two searches), each ending on the right code with 0.01 to 0.31 mV left. At
+-15 mV the held step is still a few % short of the run step (op estimates 4 to 12%), so 15.5 held steps fall under
15 mV and the trial finds the offset beyond the reach. Passing needs the held step within about 1% of the run step
at both ends at every corner; the pair's gain goes as 1/(n Ut) while the loop's sensitivity to the offset follows
the resistor corner (1.29 to 1.50 %/mV from ss_cold to ff_hot), and the pair's curvature has the wrong sign.
