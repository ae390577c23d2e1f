* coreloop: the reference loop's phase margin with the drawn core and op-amp extracted
* The probe is loop.sp's: Vi in series between oa and out, Ii into out, and Middlebrook's
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -V(oa)/V(out) (Vi driven),  Ti = -I(oa->out)/(I(oa->out) + Ii).
* Only the drawn cells are netlisted by this configuration, so the other leaves come from their schematics here.
.include $ROOT/build/netlist/stb_trimdac.spice
.include $ROOT/build/netlist/stb_startup.spice
.include $ROOT/build/netlist/stb_mirror.spice
.include $ROOT/build/netlist/stb_hold.spice
.include $ROOT/spice/stb_analog.spice
Xdut vdd vddd 0 iout0 iout1 iout2 iout3 pg oa out hold trim eq srch c4 c3 c2 c1 c0 comp core_ok stb_analog
Vi out oa DC 0 AC 1
Ii 0 out DC 0 AC 0
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
.include $ROOT/bench/loads.inc
.option method=gear reltol=1e-4
.control
op
ac dec 20 1 100meg
set pv = $curplot
let tv = -v(oa)/v(out)
alter Vi acmag = 0
alter Ii acmag = 1
ac dec 20 1 100meg
let iab = -i(Vi)
let ti = -iab/(iab + 1)
let tt = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(tt)
let tph = cph(tt)*180/pi
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
meas ac t_dc_db find tdb at=1
meas ac ph_dc_deg find tph at=1
let pm_deg = 180 + phu - ph_dc_deg
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "t_dc_db = $&t_dc_db"
echo "ph_dc_deg = $&ph_dc_deg"
.endc
.end
