* noise (beside CI, second review case 1): the comparator's input-referred noise, from .noise (ngspice has no
* noise in transient, so this is an estimate). The op-amp and DAC copy of the dac bench, at the trim's bias, with
* the bench servo holding its output near pg at DC; Vin in series with the + input carries the ac signal.
* In trim mode (Cc out) the input noise is integrated from 7 kHz to 0.5 MHz (a 1 us decision after 1 us of eq).
* Figures: vn_rms_uv (integrated input-referred noise), vn_1k_nv, vn_100k_nv (density, nV/rtHz),
* vn3_plus_half_lsb_mv (3 sigma of noise plus the 0.49 mV half LSB, against the 0.6 mV limit).
.include $ROOT/spice/stb_analog.spice

Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/dut.inc
.include $ROOT/bench/static_lines.inc

Epg   pgc 0 pg 0 1
Xcore2 vdd 0 pgc vcp2 va2 vb2 pb2 stb_core
Xmir2  vdd 0 pgc vcp2 o0 o0 o0 o0 stb_mirror
Vo0    o0 0 0.4
Xop2   vdd 0 inp2 inn2 oa2 pb2 hi 0 0 tp2 tn2 tc2 stb_opamp
Vin    inp2 va2 0 ac 1
Xdac2  vdd 0 pgc pb2 vcp2 hi 0 0 0 0 0 hi hi hi hi hi 0 tp2 tn2 tc2 stb_trimdac
* the servo, slow (a 1 s RC), so that it holds the DC point and leaves the ac band open
Bsrv  sv 0 V = v(oa2) - v(pg)
Rsrv  sv svf 1meg
Csrv  svf 0 1
Einn  inn2 0 value = {v(va2) + v(svf)}
Vhi   hi 0 {vddd}
Xw_tp2 tp2 0 cparasitic c=4f
Xw_tn2 tn2 0 cparasitic c=4f
Xw_tc2 tc2 0 cparasitic c=4f
.option method=gear reltol=1e-4
.control
* densities: dec 20 from 1 kHz, so 1 kHz is point 0 and 100 kHz point 40
noise v(oa2) Vin dec 20 1k 10meg
setplot noise1
* ngspice gives the spectra in V/rtHz
let vn = inoise_spectrum
let vn_1k_nv = vn[0]*1e9
let vn_100k_nv = vn[40]*1e9
set s1 = $&vn_1k_nv
set s2 = $&vn_100k_nv
* the integral over the decision band: the totals of a noise run over that band alone
noise v(oa2) Vin dec 20 7k 500k
setplot noise4
let vn_rms_uv = inoise_total*1e6
let vn3_plus_half_lsb_mv = 3*inoise_total*1e3 + 0.49
echo "vn_1k_nv = $s1"
echo "vn_100k_nv = $s2"
echo "vn_rms_uv = $&vn_rms_uv"
echo "vn3_plus_half_lsb_mv = $&vn3_plus_half_lsb_mv"
.endc
.end
