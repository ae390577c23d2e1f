* line: output-current change across a 1.08 to 1.32 V supply, after trim at the corner.
* The code is found at the corner's supply and held (as in the drift bench: the closed-loop macro swept over
* the 32 codes, srch 0, the one whose V(inp) - V(inn) is nearest zero); then dc vdd 1.08..1.32 (the
* interface cells stay on vddd). Figures: dev_pct x4, (max - min) over the value at the corner's vdd; code.
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
.option method=gear reltol=1e-4
.csparam vnom={vdd}
.control
save v(xdut.inp) v(xdut.inn) i(Vm0) i(Vm1) i(Vm2) i(Vm3)
* ---- the code at this corner: srch 0, every code, the one nearest the balance ----
alter Vsrch dc = 0
dc Vcode 0 31 1
let av = abs(v(xdut.inp) - v(xdut.inn))
let best = 0
let k = 1
while k < 32
  if av[k] lt av[best]
    let best = k
  end
  let k = k + 1
end
let vres_mv = (v(xdut.inp)[best] - v(xdut.inn)[best])*1e3
set sbest = $&best
set svres = $&vres_mv
alter Vcode dc = $sbest
* ---- the code held: supply sweep ----
dc Vdd 1.08 1.32 0.01
foreach k 0 1 2 3
  let ik = i(Vm$k)
  meas dc inom find ik at=$&vnom
  let dev = (vecmax(ik) - vecmin(ik))/inom*100
  echo "dev_pct = $&dev"
  * a let or meas that fails keeps the old vector: drop both, so that a figure with no answer prints none
  unlet dev inom
end
echo "code = $sbest"
echo "vres_mv = $svres"
.endc
.end
