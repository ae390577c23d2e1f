* startup: the start-up's threshold against M4's final current (it must let go only when M4 carries >= 5% of
* its final current), its injector current, and the injector's leakage once off.
* The macro runs closed loop at the DAC's zero (bench/static_lines.inc) and gives M4's final current (its PSP
* device's ids). A second stb_startup, with a replica of M4 (W = 3u, L = 6u, diode) on its sense gate va2, has va2
* swept from 0 to 0.45 V; its pg is held at vdd, so its tracking part MR is off and the threshold read is the
* lower bound (MR adds 1.2 to 1.6% of the branch current once the core runs). kick is held at 0.6 V.
* Figures: m4_final_na, thr_na (replica current where n1 falls through vdd/2), thr_pct (thr over the final),
* inj_ua (injector current with va2 = 0), inj_off_pa (from kick with va2 = 0.45 V).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc

* the start-up under test, on a replica of M4
Xsu2 vdd 0 va2 vdd kick2 n1b stb_startup
Vva2 va2 0 0
Vr   va2 dr 0
XR4  dr va2 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vk   kick2 0 0.6
* M4's final current, on a replica of M4 with gate and drain held at the macro's va (M4 is drawn, and an
* extracted device has no name to probe)
XRM4 drm xdut.va 0 0 sg13_lv_nmos w=3u l=6u ng=1
Vrm4 drs drm 0
Erm4 drs 0 xdut.va 0 1
Xw_n1b n1b 0 cparasitic c=3f
.option method=gear reltol=1e-4
.csparam vh={vdd/2}
.control
save i(Vrm4) i(Vr) i(Vk) v(n1b) v(va2)
op
let m4f = i(Vrm4)
let m4_final_na = m4f*1e9
set sm4 = $&m4_final_na
dc Vva2 0 0.45 0.001
meas dc thr find i(Vr) when v(n1b)=$&vh fall=1
let thr_na = thr*1e9
let thr_pct = thr_na/$sm4*100
* the injector sinks from kick: current out of Vk's + node reads negative
let inj_ua = -i(Vk)[0]*1e6
let inj_off_pa = -i(Vk)[450]*1e12
echo "m4_final_na = $sm4"
echo "thr_na = $&thr_na"
echo "thr_pct = $&thr_pct"
echo "inj_ua = $&inj_ua"
echo "inj_off_pa = $&inj_off_pa"
.endc
.end
