* fake_tran_vos.spice: a behavioural stand-in for stb_analog_vos (the trim_offset bench's test top) with known
* answers, for the tests of that bench's own measurements. Written for the tests; not a model of the macro.
* Its parameters come from the case file included before it, and vos_mv from the bench.
*   closed-loop V(vb) - V(va) = K (code - 15.5 - 0.5 srch) - VOS - vos_mv
*   comp = NAND2(out, trim), with out high in trim mode when that value is below zero
*   core_ok high once vdd > VON
*   output 1 a first-order lag of 1 uA from the core's start (vdd > VON), time constant TAUV; the others 1 uA
.subckt stb_analog_vos vdd vddd vss iout0 iout1 iout2 iout3 pg oa out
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
Rdd vdd vss {RDD}
Bc code vss V = 16*u(v(code4)-0.6) + 8*u(v(code3)-0.6) + 4*u(v(code2)-0.6) + 2*u(v(code1)-0.6) + u(v(code0)-0.6)
Bs sr vss V = u(v(srch)-0.6)
Btr tr vss V = u(v(trim)-0.6)
Bva va vss V = 0.25
Bvb vb vss V = 0.25 + K*(v(code) - 15.5 - 0.5*v(sr)) - VOS - vos_mv*1m
Bcmp comp vss V = v(vddd)*(1 - v(tr)*(1 - u(v(vb) - v(va))))
Bok core_ok vss V = v(vddd)*u(v(vdd) - VON)
Bo0 vdd iout0 I = 1u
Bx1 x1i vss V = u(v(vdd) - VON)
Rx1 x1i x1 1meg
Cx1 x1 vss {TAUV/1meg}
Bo1 vdd iout1 I = 1u*v(x1)
Bo2 vdd iout2 I = 1u
Bo3 vdd iout3 I = 1u
.ends stb_analog_vos
