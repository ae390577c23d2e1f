* fake_noise.spice: stand-ins for the noise bench's tests. The op-amp is an ideal amplifier of gain GAIN behind a
* resistor RN in its + input, so its input-referred noise is that resistor's thermal noise, sqrt(4 k T RN), flat.
* Written for the tests; not a model of the macro. Its parameters come from the case file included before it.
.subckt stb_analog vdd vddd vss iout0 iout1 iout2 iout3 pg oa out
+ hold trim eq srch code4 code3 code2 code1 code0 comp core_ok
Bpg pg vss V = 0.7
Ro out vss 1meg
.ends stb_analog
.subckt stb_core vdd vss pg vcp va vb ipt
Bva va vss V = 0.3
Bvb vb vss V = 0.3
Bvcp vcp vss V = 0.6
Bpt ipt vss V = 0.7
.ends stb_core
.subckt stb_mirror vdd vss pg vcp iout0 iout1 iout2 iout3
.ends stb_mirror
.subckt stb_opamp vdd vss inp inn out pb trim trimb eq tp tn tc
Rn inp inpn {RN}
Bo out vss V = 0.7 + GAIN*(v(inpn) - v(inn))
.ends stb_opamp
.subckt stb_trimdac vdd vss pg pb vcp va vb c4 c3 c2 c1 c0 c4b c3b c2b c1b c0b srch srchb tp tn tc
Btp tp vss V = 0.6
Btn tn vss V = 0.6
Btc tc vss V = 0.6
.ends stb_trimdac
