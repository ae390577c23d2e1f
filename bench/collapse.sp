* collapse: the core forced to collapse after VALID, with the trim code held by the logic.
* pg is pulled to vdd through a kit PMOS for 2 us from tcol (35 us after vdd reaches 1.08 V, past VALID).
* Figures: t_recover_us (from the release until every output is back within 1% of its final value),
* t_valid_again_us (from the release until valid is high again), code_before, code_after.
.include $ROOT/spice/stb_analog.spice

.param t0=1u tramp=10u
.param tcross={t0 + tramp*1.08/vdd}
.param tcol={tcross + 35u}
.param trls={tcol + 2u}
.param tstop={trls + 40u}

* supplies ramp together from 0 to the corner's value in 10 us
Vdd  vdd  0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0} 0 {t0+tramp} {vddd})

.include $ROOT/bench/dut.inc


* the collapse: a kit PMOS from vdd to pg, gate low for 2 us (through 1 kohm, 10 ns edges)
XMcol pg gcol vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
Vgcol gcs 0 PWL(0 0 {t0} 0 {t0+tramp} {vdd} {tcol} {vdd} {tcol+10n} 0 {trls} 0 {trls+10n} {vdd})
Rgcol gcs gcol 1k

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
.csparam trls={trls}
.csparam tcb={tcol-1u}
.csparam vh={vddd/2}
.control
shell ln -sfn $ROOT/build/rtl/stb_ctrl.vvp stb_ctrl.vvp
save v(valid) i(Vm0) i(Vm1) i(Vm2) i(Vm3) v(c4) v(c3) v(c2) v(c1) v(c0) v(pg)
tran 20n $&tstop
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
let emax = emax*(time gt trls) + (time le trls)
meas tran trec when emax=0.01 fall=LAST
let t_recover_us = (trec - trls)*1e6
meas tran tva when v(valid)=$&vh rise=2
let t_valid_again_us = (tva - trls)*1e6
let cd = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
meas tran code_before find cd at=$&tcb
meas tran code_after find cd at=$&tcode
echo "t_recover_us = $&t_recover_us"
echo "t_valid_again_us = $&t_valid_again_us"
echo "code_before = $&code_before"
echo "code_after = $&code_after"
.endc
.end
