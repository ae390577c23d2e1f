* core: the PTAT copy ipt (MP's drain current, the op-amp's bias) at 0 and 85 C, whole macro in run mode at
* the DAC's zero (design review R1: ipt must be PTAT, its ratio near 358/273 = 1.31).
* Figures: ipt_0c_ua, ipt_85c_ua, ipt_ratio; iout_0c_ua, iout_85c_ua (output 0, for reference).
* MP is drawn, and an extracted device has no name to probe, so ipt is read on a replica of MP (3u x 6u) with its
* gate on the macro's va and its drain held at pb, where MP's drain is.
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
XRMP drp xdut.va 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vrmp drs drp 0
Ermp drs 0 xdut.pb 0 1
.option method=gear reltol=1e-4
.control
save i(Vrmp) i(Vm0)
dc temp 0 85 85
let ipt = i(Vrmp)
let ipt_0c_ua = ipt[0]*1e6
let ipt_85c_ua = ipt[1]*1e6
let ipt_ratio = ipt[1]/ipt[0]
let iout_0c_ua = i(Vm0)[0]*1e6
let iout_85c_ua = i(Vm0)[1]*1e6
echo "ipt_0c_ua = $&ipt_0c_ua"
echo "ipt_85c_ua = $&ipt_85c_ua"
echo "ipt_ratio = $&ipt_ratio"
echo "iout_0c_ua = $&iout_0c_ua"
echo "iout_85c_ua = $&iout_85c_ua"
.endc
.end
