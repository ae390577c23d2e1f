* r7_startup (beside CI, design review R7): start-up from zero with the loop's offset at its worst.
* No logic: run mode, the code held by bench sources (bench/static_lines.inc), srch 0. Codes 0 and 31 are the
* DAC's end codes (about -15 and +15 mV at the op-amp's input); codes 11 and 21 are about -/+4.5 mV, three
* sigma of the untrimmed offset (1.5 mV). The supply ramps from 0 to the corner's value in 10 us.
* Figures per code: settle_us_cCODE (from vdd reaching 1.08 V until every output is within 1% of its final
* value), iout_ua_cCODE (output 0 at the end); the run fails to start if iout stays below 0.5 uA.
.include $ROOT/spice/stb_analog.spice
.param t0=1u tramp=10u
.param tcross={t0 + tramp*1.08/vdd}
.param tstop={tcross + 40u}
Vdd  vdd  0 PWL(0 0 {t0} 0 {t0+tramp} {vdd})
Vddd vddd 0 PWL(0 0 {t0} 0 {t0+tramp} {vddd})
.include $ROOT/bench/dut.inc
.include $ROOT/bench/static_lines.inc
.option method=gear reltol=1e-4
.csparam tcross={tcross}
.csparam tstop={tstop}
.csparam tlast={tstop-1u}
.control
save i(Vm0) i(Vm1) i(Vm2) i(Vm3)
alter Vsrch dc = 0
foreach cd 0 11 21 31
  alter Vcode dc = $cd
  tran 20n $&tstop
  let emax = 0*time
  foreach k 0 1 2 3
    meas tran fk avg i(Vm$k) from=$&tlast to=$&tstop
    let ek = abs(i(Vm$k)/fk - 1)
    let emax = emax + (ek - emax)*(ek gt emax)
  end
  let emax = emax*(time gt tcross) + (time le tcross)
  meas tran tset when emax=0.01 fall=LAST
  let st = (tset - tcross)*1e6
  meas tran f0 avg i(Vm0) from=$&tlast to=$&tstop
  let iu = f0*1e6
  echo "settle_us_c$cd = $&st"
  echo "iout_ua_c$cd = $&iu"
  destroy all
end
.endc
.end
