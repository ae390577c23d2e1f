* r3_comparator (beside CI, design review R3): the op-amp as the trim's comparator, from the opposite rail,
* with 0.03 mV of overdrive. The macro runs closed loop at the DAC's zero and sets pg; a second op-amp and DAC
* (the same leaf cells, code 16, srch 1) take their bias from core and mirror copies on that pg, as in the dac
* bench. First an op with the bench servo (ks = 1) finds the copy's trip input vtrip; then, servo off, trim
* mode: inn2 = va2 - vtrip -/+ vod. For 3 us the input is 10 mV the wrong way (out at the opposite rail);
* then eq = 1 for 1 us with 0.03 mV the right way; eq falls; the decision is out crossing vddd/2 (the NAND2).
* Both signs are run. Figures: t_dec_up_us, t_dec_dn_us (from eq falling), v_out_1us_up, v_out_1us_dn
* (out 1 us after eq falls), v_eq_up, v_eq_dn (out at the end of eq; the NAND2 trips at vddd/2), vtrip_mv.
.include $ROOT/spice/stb_analog.spice
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/dut.inc
.include $ROOT/bench/static_lines.inc

Epg   pgc 0 pg 0 1
Xcore2 vdd 0 pgc vcp2 va2 vb2 pb2 stb_core
Xmir2  vdd 0 pgc vcp2 o0 o0 o0 o0 stb_mirror
Vo0    o0 0 0.4
* trim mode: trim = 1 (Cc out), eq from Veq through 1 kohm; the output loaded as in the macro (NAND2 input)
Xop2   vdd 0 va2 inn2 oa2 pb2 trm trmb eqr tp2 tn2 tc2 stb_opamp
Xnand2 cmp2 oa2 trm vddd 0 sg13g2_nand2_1
Xdac2  vdd 0 pgc pb2 vcp2 hi 0 0 0 0 0 hi hi hi hi hi 0 tp2 tn2 tc2 stb_trimdac
Vhi   hi 0 {vddd}
Vtrm  trm 0 {vddd}
Vtrmb trmb 0 0
Veq   eqs 0 PWL(0 0 10u 0)
Req   eqs eqr 1k
Xw_tp2 tp2 0 cparasitic c=4f
Xw_tn2 tn2 0 cparasitic c=4f
Xw_tc2 tc2 0 cparasitic c=4f
* the input: servo (ks = 1, for the op) or the bench's offset vofs (ks = 0)
Vks   ks 0 1
Vofs  ofs 0 PWL(0 0 10u 0)
Binn  inn2 0 V = v(va2) + v(ks)*(v(oa2) - v(pg)) + v(ofs)

.option method=gear reltol=1e-4
.csparam vh={vddd/2}
.csparam vdl={vddd}
.control
save v(oa2) v(va2) v(inn2)
op
let vtrip = v(va2) - v(inn2)
set svt = $&vtrip
let vtrip_mv = vtrip*1e3
echo "vtrip_mv = $&vtrip_mv"
alter Vks dc = 0
* out rises when inp - inn rises: inn2 = va2 - vtrip - vod gives inp - inn = vtrip + vod
* rising decision: 10 mV low for 3 us, then +0.03 mV with eq for 1 us
let a1 = -$svt + 10e-3
let a2 = -$svt - 30e-6
alter @Vofs[pwl] = [ 0 $&a1 3u $&a1 3.01u $&a2 10u $&a2 ]
alter @Veq[pwl] = [ 0 0 3u 0 3.01u $&vdl 4u $&vdl 4.01u 0 10u 0 ]
tran 10n 8u
meas tran tu when v(oa2)=$&vh rise=LAST
meas tran vu5 find v(oa2) at=5.01u
meas tran veu find v(oa2) at=3.95u
echo "v_eq_up = $&veu"
let t_dec_up_us = (tu - 4.01e-6)*1e6
echo "t_dec_up_us = $&t_dec_up_us"
echo "v_out_1us_up = $&vu5"
let a1 = -$svt - 10e-3
let a2 = -$svt + 30e-6
alter @Vofs[pwl] = [ 0 $&a1 3u $&a1 3.01u $&a2 10u $&a2 ]
tran 10n 8u
meas tran td when v(oa2)=$&vh fall=LAST
meas tran vd5 find v(oa2) at=5.01u
meas tran ved find v(oa2) at=3.95u
echo "v_eq_dn = $&ved"
let t_dec_dn_us = (td - 4.01e-6)*1e6
echo "t_dec_dn_us = $&t_dec_dn_us"
echo "v_out_1us_dn = $&vd5"
.endc
.end
