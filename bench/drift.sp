* drift: output-current drift after trim, box method over 0 to 85 C.
* The code is found at the corner's temperature and held: the closed-loop macro is swept over the 32 codes
* (srch 0), and the code whose closed-loop V(inp) - V(inn) (the offset left over) is nearest zero is taken,
* which is what the trim search aims at (the trim bench judges the logic's own search). Then dc temp 0..85.
* Figures: tc_ppm x4 (one per output), code, vres_mv (the offset left at that code).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
.option method=gear reltol=1e-4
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
* ---- the code held: temperature sweep ----
dc temp 0 85 5
wrdata drift.dat i(Vm0) i(Vm1) i(Vm2) i(Vm3)
foreach k 0 1 2 3
  let ik = i(Vm$k)
  let tck = (vecmax(ik) - vecmin(ik))/mean(ik)/85*1e6
  echo "tc_ppm = $&tck"
  * a let that fails keeps the old vector: drop it, so that a figure with no answer prints none
  unlet tck
end
echo "code = $sbest"
echo "vres_mv = $svres"
.endc
.end
