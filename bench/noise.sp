* noise: the trim comparator's input-referred noise, from .noise at the trim's bias (ngspice's transient is
* silent, so this is an estimate). The op-amp and DAC copy of the dac bench, in trim mode (Cc on y) at code 16,
* with a slow bench servo that holds its output near pg at DC and leaves the band open; Vin in series with the
* + input carries the ac signal. The band is that of one decision: from 10 kHz, below which the noise changes
* little over the 15 us search and the code absorbs it like an offset, to 200 kHz, the noise bandwidth 1/(2T) of
* the 2.5 us over which the comparator integrates its input after eq.
* Figures: vn_rms_uv (integrated, 10 kHz to 200 kHz), vn3_mv (three times that), vn_1k_nv, vn_100k_nv (density).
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
Xdac2  vdd 0 pgc pb2 vcp2 va2 vb2 hi 0 0 0 0 0 hi hi hi hi hi 0 tp2 tn2 tc2 stb_trimdac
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
* the integral over the decision's band: the totals of a noise run over that band alone
noise v(oa2) Vin dec 20 10k 200k
setplot noise4
let vn_rms_uv = inoise_total*1e6
let vn3_mv = 3*inoise_total*1e3
echo "vn_1k_nv = $s1"
echo "vn_100k_nv = $s2"
* an op-amp with no gain refers nothing to its input: that is no answer, not a zero
if vn_rms_uv gt 0
  echo "vn_rms_uv = $&vn_rms_uv"
  echo "vn3_mv = $&vn3_mv"
else
  echo "noise: error: no input-referred noise (the copy has no gain from its input)"
end
.endc
.end
