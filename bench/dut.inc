* the macro, loop closed (oa and out on one node), and its four output loads
Xdut vdd vddd 0 iout0 iout1 iout2 iout3 pg out out hold trim eq srch c4 c3 c2 c1 c0 comp core_ok stb_analog
.include $ROOT/bench/loads.inc
