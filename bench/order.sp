* order: the supplies in the other orders, in one transient (both 10 us ramps).
* Case 1, vddd first: vddd ramps at t0 and rst_n, the logic's POR, is released as vddd crosses 1.08 V; vdd comes
* 20 us later, so the logic waits with core_ok low until the core runs. Case 2, vdd cycled with vddd up: 35 us
* after vdd reached 1.08 V (past valid) vdd falls to 0, stays off 10 us and comes back; rst_n stays released.
* Figures: t_valid_late_us, t_settle_late_us (valid high, every output within 1% of its value before the dip,
* from vdd reaching 1.08 V), t_drop_us (valid low, from vdd starting to fall), t_valid_cycle_us,
* t_settle_cycle_us (the same from vdd reaching 1.08 V again, final values at the end), code_before,
* code_after, code_kept (1 if they are equal), iout_ua x4 (final), t_valid_us and t_settle_us (the rows'
* figures: each time again, case 1 then case 2)
.include $ROOT/spice/stb_analog.spice

.param t0=1u tramp=10u tlate=20u toff=10u
.param tcd={t0 + tramp*1.08/vddd}
.param tv0={t0 + tlate}
.param tcv={tv0 + tramp*1.08/vdd}
.param tdn={tcv + 35u}
.param tup={tdn + tramp + toff}
.param tcv2={tup + tramp*1.08/vdd}
.param tstop={tcv2 + 35u}

Vdd  vdd  0 PWL(0 0 {tv0} 0 {tv0+tramp} {vdd} {tdn} {vdd} {tdn+tramp} 0 {tup} 0 {tup+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0} 0 {t0+tramp} {vddd})

.include $ROOT/bench/dut.inc

* 1 MHz clock and the POR on vddd, through 1 kohm, kit buffers on vddd
Vclk  clks 0 PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
Rclk  clks clkr 1k
Xbclk clkb clkr vddd 0 sg13g2_buf_1
Vrst  rsts 0 PWL(0 0 {tcd} 0 {tcd+10n} {vddd})
Rrst  rsts rstr 1k
Xbrst rstb rstr vddd 0 sg13g2_buf_1

* the logic in Icarus; bridges meet only kit cells
aadc [clkb rstb comp core_ok] [clk_d rst_d comp_d ok_d] adcb
* one threshold, no unknown band: a clock edge through an unknown state would be two posedges in Verilog
.model adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
actl [clk_d rst_d comp_d ok_d] [hold_d trim_d eq_d srch_d c4_d c3_d c2_d c1_d c0_d valid_d] ctl
* ngspice lower-cases the netlist, a path in a model card with it, so the card names the logic in the
* run's own folder without capitals; the first control line (control lines keep their case) links it there
.model ctl d_cosim simulation="ivlng" sim_args=["stb_ctrl.vvp"]
adac [hold_d trim_d eq_d srch_d c4_d c3_d c2_d c1_d c0_d valid_d] [hold trim eq srch c4 c3 c2 c1 c0 valid] dacb
.model dacb dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

.option method=gear reltol=1e-4
.csparam tcv={tcv}
.csparam tdn={tdn}
.csparam tcv2={tcv2}
.csparam tstop={tstop}
.csparam tpre={tdn-1u}
.csparam tlast={tstop-1u}
.csparam tcode={tstop-0.1u}
.csparam vh={vddd/2}
.control
shell ln -sfn $ROOT/build/rtl/stb_ctrl.vvp stb_ctrl.vvp
save v(vdd) v(vddd) v(valid) v(core_ok) i(Vm0) i(Vm1) i(Vm2) i(Vm3) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20n $&tstop

* valid: up, down in the dip, up again
let tc1 = tcv
let tc2 = tcv2
let td = tdn
meas tran tval1 when v(valid)=$&vh rise=1
meas tran tdrop when v(valid)=$&vh fall=1
meas tran tval2 when v(valid)=$&vh rise=2
let t_valid_late_us = (tval1 - tc1)*1e6
let t_drop_us = (tdrop - td)*1e6
let t_valid_cycle_us = (tval2 - tc2)*1e6

* case 1 settled: every output within 1% of its mean over the last 1 us before the dip
meas tran g0 avg i(Vm0) from=$&tpre to=$&tdn
meas tran g1 avg i(Vm1) from=$&tpre to=$&tdn
meas tran g2 avg i(Vm2) from=$&tpre to=$&tdn
meas tran g3 avg i(Vm3) from=$&tpre to=$&tdn
let e0 = abs(i(Vm0)/g0 - 1)
let e1 = abs(i(Vm1)/g1 - 1)
let e2 = abs(i(Vm2)/g2 - 1)
let e3 = abs(i(Vm3)/g3 - 1)
let emax = e0
let emax = emax + (e1 - emax)*(e1 gt emax)
let emax = emax + (e2 - emax)*(e2 gt emax)
let emax = emax + (e3 - emax)*(e3 gt emax)
* zero from the dip on: outputs still moving at the dip read as settled there, 35 us late
let emax = emax*(time gt tc1)*(time lt td) + (time le tc1)
meas tran tset1 when emax=0.01 fall=LAST
let t_settle_late_us = (tset1 - tc1)*1e6

* case 2 settled: the same against the mean of the last 1 us
meas tran f0 avg i(Vm0) from=$&tlast to=$&tstop
meas tran f1 avg i(Vm1) from=$&tlast to=$&tstop
meas tran f2 avg i(Vm2) from=$&tlast to=$&tstop
meas tran f3 avg i(Vm3) from=$&tlast to=$&tstop
let e0 = abs(i(Vm0)/f0 - 1)
let e1 = abs(i(Vm1)/f1 - 1)
let e2 = abs(i(Vm2)/f2 - 1)
let e3 = abs(i(Vm3)/f3 - 1)
let emax = e0
let emax = emax + (e1 - emax)*(e1 gt emax)
let emax = emax + (e2 - emax)*(e2 gt emax)
let emax = emax + (e3 - emax)*(e3 gt emax)
let emax = emax*(time gt tc2) + (time le tc2)
meas tran tset2 when emax=0.01 fall=LAST
let t_settle_cycle_us = (tset2 - tc2)*1e6

* the code before the dip and at the end
let cd = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
meas tran code_before find cd at=$&tpre
meas tran code_after find cd at=$&tcode
let code_kept = code_before eq code_after

let i0 = f0*1e6
let i1 = f1*1e6
let i2 = f2*1e6
let i3 = f3*1e6
echo "t_valid_late_us = $&t_valid_late_us"
echo "t_settle_late_us = $&t_settle_late_us"
echo "t_drop_us = $&t_drop_us"
echo "t_valid_cycle_us = $&t_valid_cycle_us"
echo "t_settle_cycle_us = $&t_settle_cycle_us"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
echo "code_kept = $&code_kept"
echo "iout_ua = $&i0"
echo "iout_ua = $&i1"
echo "iout_ua = $&i2"
echo "iout_ua = $&i3"
echo "t_valid_us = $&t_valid_late_us"
echo "t_valid_us = $&t_valid_cycle_us"
echo "t_settle_us = $&t_settle_late_us"
echo "t_settle_us = $&t_settle_cycle_us"
.endc
.end
