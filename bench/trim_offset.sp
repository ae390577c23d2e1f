* trim_offset: the trim of a large op-amp offset on the datasheet's power-up. The whole macro with an offset of
* vos_mv in series with the op-amp's inp (after stb_hold's switches, so alike in trim and run mode; the test top
* stb_analog_vos, written by bench/vos_top.sh), nominal devices, both supplies on one 10 us ramp, rst_n released
* as vdd crosses 1.08 V, first clock edge 0.95 us later, run until 15 us after a retried search's valid.
* Prints offset_mv = |V(vb) - V(va)| in VALID (the offset left in the core, averaged over the last 2 us, where a
* retried search has settled too), code, t_valid_us and t_settle_us (the last time any output leaves 1% of its
* final value, the mean of the run's last 1 us; both from vdd reaching 1.08 V) and searches (1, or 2 when the
* railed-code retry ran).
.include $ROOT/build/netlist/stb_analog_vos.spice

.param vos_mv=0
.param t0=1u tramp=10u
.param tcross={t0 + tramp*1.08/vdd}
.param tedge=0.95u
.param tstop={tcross + 62u}

Vdd  vdd  0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0} 0 {t0+tramp} {vddd})

Xdut vdd vddd 0 iout0 iout1 iout2 iout3 pg out out hold trim eq srch c4 c3 c2 c1 c0 comp core_ok stb_analog_vos
.include $ROOT/bench/loads.inc

Vclk  clks 0 PULSE(0 {vddd} {tcross + tedge - 1u} 5n 5n 495n 1u)
Rclk  clks clkr 1k
Xbclk clkb clkr vddd 0 sg13g2_buf_1
Vrst  rsts 0 PWL(0 0 {tcross} 0 {tcross+10n} {vddd})
Rrst  rsts rstr 1k
Xbrst rstb rstr vddd 0 sg13g2_buf_1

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
.csparam tv1={tstop-2.5u}
.csparam tv2={tstop-0.5u}
.csparam tlast={tstop-1u}
.csparam vh={vddd/2}
.control
shell ln -sfn $ROOT/build/rtl/stb_ctrl.vvp stb_ctrl.vvp
save v(xdut.va) v(xdut.vb) v(valid) v(trim) v(c4) v(c3) v(c2) v(c1) v(c0) i(Vm0) i(Vm1) i(Vm2) i(Vm3)
tran 20n $&tstop
let vid = v(xdut.vb) - v(xdut.va)
meas tran tval when v(valid)=$&vh rise=1
* the window's start depends on tval, so that a run where valid never rises has no answer
let tw1 = tval*0 + $&tv1
meas tran vt avg vid from=$&tw1 to=$&tv2
let offset_mv = abs(vt)*1e3
let t_valid_us = (tval - tcross)*1e6
* outputs within 1%: every output within 1% of its final value (the mean of the last 1 us), from tcross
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
let emax = emax*(time gt tcross) + (time le tcross)
meas tran tset when emax=0.01 fall=LAST
* tval*0: a run where valid never rises, and so never settles, has no answer
let t_settle_us = (tset - tcross)*1e6 + tval*0
let cd = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
meas tran code find cd at=$&tcode
* searches: the rising edges of trim (one per search)
let tr = v(trim) gt vh
let ntr = length(tr)
let rises = tr[1,ntr-1] - tr[0,ntr-2]
let searches = mean(rises gt 0.5)*(ntr-1)
echo "offset_mv = $&offset_mv"
echo "t_valid_us = $&t_valid_us"
echo "t_settle_us = $&t_settle_us"
echo "code = $&code"
echo "searches = $&searches"
.endc
.end
