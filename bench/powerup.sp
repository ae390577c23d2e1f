* powerup: the whole macro with its trim logic acting, from a 10 us supply ramp
* Figures: t_valid_us, t_settle_us (from vdd reaching 1.08 V), iout_ua x4, idd_ua (vdd less the outputs,
* in VALID), idd_vddd_ua (the interface cells' and logic lines' supply in VALID), code (the trim found)
.include $ROOT/spice/stb_analog.spice

.param t0=1u tramp=10u
.param tcross={t0 + tramp*1.08/vdd}
.param tstop={tcross + 40u}

* supplies ramp together from 0 to the corner's value in 10 us
Vdd  vdd  0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0} 0 {t0+tramp} {vddd})

.include $ROOT/bench/dut.inc


* 1 MHz clock and the power-on reset (released as vdd crosses 1.08 V), through 1 kohm, kit buffers on vddd
Vclk  clks 0 PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
Rclk  clks clkr 1k
Xbclk clkb clkr vddd 0 sg13g2_buf_1
Vrst  rsts 0 PWL(0 0 {tcross} 0 {tcross+10n} {vddd})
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
.csparam tcross={tcross}
.csparam tstop={tstop}
.csparam tcode={tstop-0.1u}
.csparam tlast={tstop-1u}
.csparam tlast2={tstop-2u}
.csparam vh={vddd/2}
.control
shell ln -sfn $ROOT/build/rtl/stb_ctrl.vvp stb_ctrl.vvp
save v(vdd) v(valid) v(pg) i(Vm0) i(Vm1) i(Vm2) i(Vm3) i(Vdd) i(Vddd) v(c4) v(c3) v(c2) v(c1) v(c0) v(core_ok)
tran 20n $&tstop
let tc = tcross
meas tran tval when v(valid)=$&vh rise=1
let t_valid_us = (tval - tc)*1e6
* settled: every output within 1% of its final value (the mean of the last 1 us), from tcross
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
let emax = emax*(time gt tc) + (time le tc)
meas tran tset when emax=0.01 fall=LAST
let t_settle_us = (tset - tc)*1e6
meas tran idda avg i(Vdd) from=$&tlast2 to=$&tstop
meas tran idddd avg i(Vddd) from=$&tlast2 to=$&tstop
let idd_ua = (-idda - f0 - f1 - f2 - f3)*1e6
let idd_vddd_ua = -idddd*1e6
let cd = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
meas tran code find cd at=$&tcode
let i0 = f0*1e6
let i1 = f1*1e6
let i2 = f2*1e6
let i3 = f3*1e6
echo "t_valid_us = $&t_valid_us"
echo "t_settle_us = $&t_settle_us"
echo "iout_ua = $&i0"
echo "iout_ua = $&i1"
echo "iout_ua = $&i2"
echo "iout_ua = $&i3"
echo "idd_ua = $&idd_ua"
echo "idd_vddd_ua = $&idd_vddd_ua"
echo "code = $&code"
wrdata powerup.dat v(vdd) v(valid) i(Vm0) v(pg)
.endc
.end
