* fake_core.spice: behavioural stand-ins with known answers for the tests of the core and startup benches'
* own measurements. Written for the tests; not a model of the macro. Parameters come from the case file.
*   va is a kit NMOS diode of M4's size fed by IM4 (1 + TPT (T - 27)) and pb follows va, so the benches'
*   replicas of M4 and MP (same size, gate on va, drain at va or pb) carry exactly that current;
*   iout0 = I0 (1 + TC0 (T - 27)) into its load
*   the stand-in start-up: n1 = vdd while V(va) < VTH (the sense is on va), else 0; it sinks INJ from kick
*   while n1 is high and LEAK once n1 is low
.subckt stb_analog vdd vddd vss iout0 iout1 iout2 iout3 pg oa out
+ hold trim eq srch code4 code3 code2 code1 code0 comp core_ok
Rh hold vss 1meg
Rt trim vss 1meg
Re eq vss 1meg
Rs srch vss 1meg
R4 code4 vss 1meg
R3 code3 vss 1meg
R2 code2 vss 1meg
R1 code1 vss 1meg
R0 code0 vss 1meg
Rpg pg vss 1meg
Roa oa vss 1meg
Rout out vss 1meg
Rcp comp vss 1meg
Rok core_ok vss 1meg
XM4 va va vss vss sg13_lv_nmos w=3u l=6u ng=1
Bm4 vdd va I = IM4*(1 + TPT*(temper-27))
Bpb pb vss V = v(va)
Bo0 vdd iout0 I = I0*(1 + TC0*(temper-27))
Bo1 vdd iout1 I = I0
Bo2 vdd iout2 I = I0
Bo3 vdd iout3 I = I0
.ends stb_analog
.subckt stb_startup vdd vss va pg kick n1
Bn1 n1 vss V = v(vdd)*u(VTH - v(va))
Bk kick vss I = INJ*u(VTH - v(va)) + LEAK*u(v(va) - VTH)
.ends stb_startup
