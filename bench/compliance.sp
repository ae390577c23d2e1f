* compliance: each output swept over 0.1 to 0.7 V (signoff runs this bench at vdd = 1.08 V), the others held
* at 0.4 V, code at the DAC's zero. Figures: dev_pct x4, (max - min) over the mean of the sweep.
.include $ROOT/spice/stb_analog.spice
Xdut vdd vddd 0 iout0 iout1 iout2 iout3 pg out out hold trim eq srch c4 c3 c2 c1 c0 comp core_ok stb_analog
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
Vo0 iout0 0 0.4
Vo1 iout1 0 0.4
Vo2 iout2 0 0.4
Vo3 iout3 0 0.4
.option method=gear reltol=1e-4
.control
foreach k 0 1 2 3
  dc Vo$k 0.1 0.7 0.01
  if $k eq 0
    wrdata compliance.dat i(Vo0)
  end
  let ik = i(Vo$k)
  let dev = (vecmax(ik) - vecmin(ik))/mean(ik)*100
  echo "dev_pct = $&dev"
  * a let that fails keeps the old vector: drop it, so that a figure with no answer prints none
  unlet dev
end
.endc
.end
