* shares: the core's PTAT and CTAT terms over 0 to 85 C at the code the drift bench finds (schematic only)
* The PTAT term is read as M4's current, which equals R1's because both branches carry MB's current and R2a = R2b
* (to the trimmed offset, about 1 nA); the CTAT term is MB's current less it. A replica unit on M5's gate with its
* drain at va shows what an M5 unit loses to its low VDS. The terms' slopes are in ppm/C of the mean output.
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
XR5 drr xdut.xcore.n5 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vr5 drs drr 0
Er5 drs 0 xdut.va 0 1
.option method=gear reltol=1e-4
.control
save v(xdut.inp) v(xdut.inn) v(xdut.va) v(xdut.xcore.n5) i(Vm0) i(Vr5)
save @n.xdut.xcore.xm4.nsg13_lv_nmos[ids] @n.xdut.xcore.xmb.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xm5a.nsg13_lv_nmos[ids]

* code nearest the balance, as in the drift bench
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
set sbest = $&best
alter Vcode dc = $sbest

* terms over temperature
dc temp 0 85 5
let n = length(i(Vm0)) - 1
let ut = 8.617e-5*(vector(n + 1)*5 + 273.15)
let i5 = @n.xdut.xcore.xm4.nsg13_lv_nmos[ids]
let ib = abs(@n.xdut.xcore.xmb.nsg13_lv_pmos[ids])
let ictat = ib - i5
let io = i(Vm0)
let iom = mean(io)
let ratio = io/ib
let vds5 = v(xdut.xcore.n5)
let dv = v(xdut.va) - vds5
let loss = 1 - @n.xdut.xcore.xm5a.nsg13_lv_nmos[ids]/i(Vr5)
let vgs4_0c_mv = v(xdut.va)[0]*1e3
let vgs4_85c_mv = v(xdut.va)[n]*1e3
let dv_0c_mv = dv[0]*1e3
let dv_85c_mv = dv[n]*1e3
let vds5_0c_ut = vds5[0]/ut[0]
let vds5_85c_ut = vds5[n]/ut[n]
let m5_loss_0c_pct = loss[0]*100
let m5_loss_85c_pct = loss[n]*100
let iptat_0c_ua = i5[0]*1e6
let iptat_85c_ua = i5[n]*1e6
let ictat_0c_ua = ictat[0]*1e6
let ictat_85c_ua = ictat[n]*1e6
let ptat_tc = (i5[n] - i5[0])*ratio[0]/iom/85*1e6
let ctat_tc = (ictat[n] - ictat[0])*ratio[0]/iom/85*1e6
let mirror_tc = (ratio[n] - ratio[0])/ratio[0]/85*1e6
let tc = (vecmax(io) - vecmin(io))/iom/85*1e6
echo "vgs4_0c_mv = $&vgs4_0c_mv"
echo "vgs4_85c_mv = $&vgs4_85c_mv"
echo "dv_0c_mv = $&dv_0c_mv"
echo "dv_85c_mv = $&dv_85c_mv"
echo "vds5_0c_ut = $&vds5_0c_ut"
echo "vds5_85c_ut = $&vds5_85c_ut"
echo "m5_loss_0c_pct = $&m5_loss_0c_pct"
echo "m5_loss_85c_pct = $&m5_loss_85c_pct"
echo "iptat_0c_ua = $&iptat_0c_ua"
echo "iptat_85c_ua = $&iptat_85c_ua"
echo "ictat_0c_ua = $&ictat_0c_ua"
echo "ictat_85c_ua = $&ictat_85c_ua"
echo "ptat_tc_ppm = $&ptat_tc"
echo "ctat_tc_ppm = $&ctat_tc"
echo "mirror_tc_ppm = $&mirror_tc"
echo "tc_ppm = $&tc"
echo "code = $sbest"
wrdata shares.dat v(xdut.va) vds5 i5 ictat io
.endc
.end
