* model_fit: the block runs behind the real-number model's parameters, at the corner (run by bench/model.sh)
* Run mode with static lines: the 32 codes with srch 0 (output current and the loop's residual
* V(inp) - V(inn)), then at the DAC's zero the supply from 1.32 V down to 0.5 V, a start from a 10 us
* supply ramp followed by a forced collapse (the mirror gate pulled to vdd for 2 us, as in the collapse bench),
* and temperature over 0 to 85 C with M4's current and V(va).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc

.param t0=1u tramp=10u tcol=24u
Vdd  vdd  0 dc {vdd} PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc

* the collapse: a kit PMOS from vdd to pg, gate low for 2 us (through 1 kohm, 10 ns edges)
XMcol pg gcol vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Vgcol gcs 0 dc {vdd} PWL(0 0 {t0} 0 {t0+tramp} {vdd} {tcol} {vdd} {tcol+10n} 0 {tcol+2u} 0 {tcol+2u+10n} {vdd})
Rgcol gcs gcol 1k

* M4's current on a replica at the macro's va (M4 is drawn, and an extracted device has no name to probe)
XRM4 drm xdut.va 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vrm4 drs drm 0
Erm4 drs 0 xdut.va 0 1

.option method=gear reltol=1e-4
.control
save v(xdut.inp) v(xdut.inn) i(Vm0) i(Vrm4) v(xdut.va) v(vdd) v(gcol)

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

* start from the supply ramp, then the collapse
tran 20n 44u
wrdata fit_start.dat v(vdd) i(Vm0) v(gcol)

dc temp 0 85 5
let res = v(xdut.inp) - v(xdut.inn)
wrdata fit_temp.dat i(Vm0) res i(Vrm4) v(xdut.va)
.endc
.end
