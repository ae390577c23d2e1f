* match: spread of the four outputs, (max - min) over the mean, in one mismatch sample; code at the DAC's zero.
* Figures: spread_pct.
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
.option method=gear reltol=1e-4
.control
op
let i0 = i(Vm0)
let i1 = i(Vm1)
let i2 = i(Vm2)
let i3 = i(Vm3)
let imax = i0
let imax = imax + (i1 - imax)*(i1 gt imax)
let imax = imax + (i2 - imax)*(i2 gt imax)
let imax = imax + (i3 - imax)*(i3 gt imax)
let imin = i0
let imin = imin + (i1 - imin)*(i1 lt imin)
let imin = imin + (i2 - imin)*(i2 lt imin)
let imin = imin + (i3 - imin)*(i3 lt imin)
let spread_pct = (imax - imin)/((i0 + i1 + i2 + i3)/4)*100
echo "spread_pct = $&spread_pct"
.endc
.end
