* fake_dc.spice: behavioural stand-ins for stb_analog (and the leaf cells the dac bench uses) with known answers, for the tests of the DC benches'
* own measurements (dac, drift, line, compliance, match and the bench-side search). Written for the tests;
* not a model of the macro.
*   V(inp) - V(inn) = K * (code - 15.5 + SRCH srch) - VOS, with one larger step (DNL) between codes
*   STEP_AT and STEP_AT + 1: every code above it is shifted by DNL more.
*   iout_k = I_k * (1 + TC_k (T - 27) + Q_k (T - 42.5)^2 + LN_k (vdd - 1.2) + CS (code - 16)) * (1 + G_k (V(iout_k) - 0.4))
* Its parameters come from the case file included before it.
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
Bc code vss V = 16*u(v(code4)-0.6) + 8*u(v(code3)-0.6) + 4*u(v(code2)-0.6) + 2*u(v(code1)-0.6) + u(v(code0)-0.6)
Bs sr vss V = u(v(srch)-0.6)
Binn inn vss V = 0.3
Binp inp vss V = 0.3 + K*(v(code) - 15.5 + SRCH*v(sr)) - VOS + DNL*u(v(code) - STEP_AT - 0.5)
Bo0 vdd iout0 I = I0*(1 + TC0*(temper-27) + LN0*(v(vdd)-1.2) + CS*(v(code)-16))*(1 + G0*(v(iout0)-0.4))
Bo1 vdd iout1 I = I1*(1 + TC1*(temper-27) + LN1*(v(vdd)-1.2) + CS*(v(code)-16))*(1 + G1*(v(iout1)-0.4))
Bo2 vdd iout2 I = I2*(1 + TC2*(temper-27) + Q2*(temper-42.5)*(temper-42.5) + LN2*(v(vdd)-1.2) + CS*(v(code)-16))*(1 + G2*(v(iout2)-0.4))
Bo3 vdd iout3 I = I3*(1 + TC3*(temper-27) + LN3*(v(vdd)-1.2) + CS*(v(code)-16))*(1 + G3*(v(iout3)-0.4))
Rcp comp vss 1meg
Rok core_ok vss 1meg
.ends stb_analog

* Stand-ins for the leaf cells that the dac bench biases from the macro's pg (its second op-amp and DAC).
* The DAC sets V(tp) - V(tn) = K * (code - 15.5 + SRCH srch) + DNL * u(code - STEP_AT - 0.5), the op-amp
* amplifies V(inp) - V(inn) - (V(tp) - V(tn)) + VOS by 1e7, so that the bench's servo reads the same law as
* the macro's V(inp) - V(inn) above.
.subckt stb_core vdd vss pg vcp va vb ipt
Bva va vss V = 0.3
Bvb vb vss V = 0.3
Rvcp vcp vss 1meg
Ript ipt vss 1meg
Rpg pg vss 1meg
.ends stb_core
.subckt stb_mirror vdd vss pg vcp iout0 iout1 iout2 iout3
R0 iout0 vss 1meg
R1 iout1 vss 1meg
R2 iout2 vss 1meg
R3 iout3 vss 1meg
.ends stb_mirror
.subckt stb_opamp vdd vss inp inn out pb trim trimb eq tp tn tc
Bo out vss V = 0.7 + 1e7*(v(inp) - v(inn) - (v(tp) - v(tn)) + VOS)
Rpb pb vss 1meg
.ends stb_opamp
.subckt stb_trimdac vdd vss pg pb vcp va vb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b srch srchb tp tn tc
Bc code vss V = 16*u(v(c4)-0.6) + 8*u(v(c3)-0.6) + 4*u(v(c2)-0.6) + 2*u(v(c1)-0.6) + u(v(c0)-0.6)
Bs sr vss V = u(v(srch)-0.6)
Btn tn vss V = 0.6
Btp tp vss V = 0.6 + K*(v(code) - 15.5 + SRCH*v(sr)) + DNL*u(v(code) - STEP_AT - 0.5)
Rtc tc vss 1meg
.ends stb_trimdac
