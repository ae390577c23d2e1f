* model_fit: the block runs behind the real-number model's parameters, at the corner (run by bench/model.sh)
* Run mode with static lines: the 32 codes with srch 0 (output current and the loop's residual
* V(inp) - V(inn)), then at the DAC's zero the supply from 1.32 V down to 0.5 V, a start from a 10 us
* supply ramp, and temperature over 0 to 85 C with M4's current and V(va).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc

.param t0=1u tramp=10u
Vdd  vdd  0 dc {vdd} PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc

* M4's current on a replica at the macro's va (M4 is drawn, and an extracted device has no name to probe)
XRM4 drm xdut.va 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vrm4 drs drm 0
Erm4 drs 0 xdut.va 0 1

.option method=gear reltol=1e-4
.control
save v(xdut.inp) v(xdut.inn) i(Vm0) i(Vrm4) v(xdut.va) v(vdd)

* codes, srch 0
alter Vsrch dc = 0
dc Vcode 0 31 1
let res = v(xdut.inp) - v(xdut.inn)
wrdata fit_code.dat i(Vm0) res

* the DAC's zero from here on
alter Vsrch dc = 1
alter Vcode dc = 16
op
let res = v(xdut.inp) - v(xdut.inn)
wrdata fit_zero.dat i(Vm0) res

* supply, downward from the top so that the sweep follows the running core
dc Vdd 1.32 0.5 -0.01
wrdata fit_vdd.dat i(Vm0)

* start from the supply ramp
tran 20n 30u
wrdata fit_start.dat v(vdd) i(Vm0)

dc temp 0 85 5
let res = v(xdut.inp) - v(xdut.inn)
wrdata fit_temp.dat i(Vm0) res i(Vrm4) v(xdut.va)
.endc
.end
