* lag: the logic's supply vddd comes 20 us after vdd (both 10 us ramps); rst_n, the logic's POR, is released as
* vddd crosses 1.08 V. Until then every logic line is low, so the macro must run closed loop at the DAC's code
* lines all low. Figures: lag_peak_pct (the outputs' highest point from 5 us after vdd's ramp until 2 us after
* vddd reaches 1.08 V, over their final value), lag_dev_pct (their largest deviation from the final value over
* the 5 us before vddd starts), t_valid_lag_us (valid, from vddd reaching 1.08 V), iout_ua x4 (final), code
.include $ROOT/spice/stb_analog.spice

.param t0=1u tramp=10u tlag=20u
.param tvdd={t0 + tramp}
.param tcd={t0 + tlag + tramp*1.08/vddd}
.param tstop={tcd + 40u}

Vdd  vdd  0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0+tlag} 0 {t0+tlag+tramp} {vddd})

.include $ROOT/bench/dut.inc

* the clock runs from the start; its buffer has no supply until vddd comes
Vclk  clks 0 PULSE(0 {vddd} 0.5u 1n 1n 499n 1u)
Rclk  clks clkr 1k
Xbclk clkb clkr vddd 0 sg13g2_buf_1
Vrst  rsts 0 PWL(0 0 {tcd} 0 {tcd+10n} {vddd})
Rrst  rsts rstr 1k
Xbrst rstb rstr vddd 0 sg13g2_buf_1

aadc [clkb rstb comp core_ok] [clk_d rst_d comp_d ok_d] adcb
* one threshold, no unknown band: a clock edge through an unknown state would be two posedges in Verilog
.model adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
actl [clk_d rst_d comp_d ok_d] [hold_d trim_d eq_d srch_d c4_d c3_d c2_d c1_d c0_d valid_d] ctl
* ngspice lower-cases the netlist, a path in a model card with it, so the card names the logic in the
* run's own folder without capitals; the first control line (control lines keep their case) links it there
.model ctl d_cosim simulation="ivlng" sim_args=["stb_ctrl.vvp"]
* the bridges drive the kit buffers' inputs; those buffers sit on the ramping vddd
adac [hold_d trim_d eq_d srch_d c4_d c3_d c2_d c1_d c0_d valid_d] [hold trim eq srch c4 c3 c2 c1 c0 valid] dacb
.model dacb dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

.option method=gear reltol=1e-4
.csparam tcd={tcd}
.csparam tstop={tstop}
.csparam tcode={tstop-0.1u}
.csparam tlast={tstop-1u}
.csparam tp0={tvdd+5u}
.csparam tp1={tcd+2u}
.csparam tl0={tvdd+5u}
.csparam tl1={t0+tlag}
.csparam vh={vddd/2}
.control
shell ln -sfn $ROOT/build/rtl/stb_ctrl.vvp stb_ctrl.vvp
save v(vdd) v(vddd) v(valid) i(Vm0) i(Vm1) i(Vm2) i(Vm3) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20n $&tstop
meas tran tval when v(valid)=$&vh rise=1
let t_valid_lag_us = (tval - tcd)*1e6
let pk = 0
let dv = 0
foreach k 0 1 2 3
  meas tran fin avg i(Vm$k) from=$&tlast to=$&tstop
  meas tran top max i(Vm$k) from=$&tp0 to=$&tp1
  meas tran lo min i(Vm$k) from=$&tl0 to=$&tl1
  meas tran hi max i(Vm$k) from=$&tl0 to=$&tl1
  let p = (top/fin - 1)*100
  let d1 = abs(hi/fin - 1)*100
  let d2 = abs(lo/fin - 1)*100
  let pk = pk + (p - pk)*(p gt pk)
  let dv = dv + (d1 - dv)*(d1 gt dv)
  let dv = dv + (d2 - dv)*(d2 gt dv)
  let iu = fin*1e6
  echo "iout_ua = $&iu"
  * a meas that fails keeps its old value: drop them, so that an output with no answer prints none
  unlet fin top lo hi p d1 d2 iu
end
let cd = 16*(v(c4) gt vh) + 8*(v(c3) gt vh) + 4*(v(c2) gt vh) + 2*(v(c1) gt vh) + (v(c0) gt vh)
meas tran code find cd at=$&tcode
echo "lag_peak_pct = $&pk"
echo "lag_dev_pct = $&dv"
echo "t_valid_lag_us = $&t_valid_lag_us"
echo "code = $&code"
.endc
.end
