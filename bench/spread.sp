* spread: each output's current after trim, for the mismatch rows (the core's own mismatch moves every
* output together). The code is found as in the drift bench: the closed-loop macro swept over the 32 codes
* (srch 0), and the code whose V(inp) - V(inn) is nearest zero is taken. Each output is read at that code.
* Figures: iout_ua x4, code, vres_mv (the offset left at that code).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
.option method=gear reltol=1e-4
.control
save v(xdut.inp) v(xdut.inn) i(Vm0) i(Vm1) i(Vm2) i(Vm3)

* the code: srch 0, every code, the one nearest the balance
alter Vsrch dc = 0
dc Vcode 0 31 1
let vid = v(xdut.inp) - v(xdut.inn)
let av = abs(vid)
let best = 0
let k = 1
while k < 32
  if av[k] lt av[best]
    let best = k
  end
  let k = k + 1
end
let vres_mv = vid[best]*1e3

* the outputs at that code. A balance beyond the DAC's reach leaves the nearest code at an end, untrimmed.
if vid[0]*vid[31] gt 0
  echo "spread: error: V(inp) - V(inn) keeps one sign over the 32 codes, so no code trims the offset"
else
  foreach k 0 1 2 3
    let ik = i(Vm$k)[best]*1e6
    echo "iout_ua = $&ik"
    unlet ik
  end
  echo "code = $&best"
  echo "vres_mv = $&vres_mv"
end
.endc
.end
