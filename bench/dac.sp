* dac: the trim DAC's input-referred transfer at the trim's bias, at the corner.
* In trim mode the mirror gate pg is held at its value from run mode at the DAC's zero (code 16, srch 1),
* so every unit carries the current it has at the zero. This bench makes that state: the macro runs closed
* loop at the zero (bench/static_lines.inc) and sets pg; a second op-amp and DAC (the same leaf cells)
* are biased from their own core and mirror copies whose gate pgc follows the macro's pg (Epg; the DAC's
* steering pair sees that core's va2, vb2), and the
* bench closes that op-amp through Einn so that its output stays at pg's level:
* V(inp) - V(inn) = DAC(code) + the op-amp's own offset. The code of the second DAC is swept.
* (In closed loop the macro's own offset moves the core current with it, and every unit with it, so the
* macro's closed-loop V(inp) - V(inn) is not the trim's transfer.)
* Figures: lsb_mv (largest step over all 32 codes, srch 0), range_mv (the smaller reach from the zero to
* code 0 or 31, srch 0), srch_shift_lsb (the search unit's shift at code 16, in mean LSB, signed: +0.5 toward lower codes), lsb_min_mv
* (the smallest step), offset_zero_mv (V(inp) - V(inn) at the zero).
.include $ROOT/spice/stb_analog.spice

Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/dut.inc
.include $ROOT/bench/static_lines.inc

* ---- the DAC under test, with its op-amp, at the trim's bias ----
Epg   pgc 0 pg 0 1
Xcore2 vdd 0 pgc vcp2 va2 vb2 pb2 stb_core
Xmir2  vdd 0 pgc vcp2 o0 o0 o0 o0 stb_mirror
Vo0    o0 0 0.4
Xop2   vdd 0 va2 inn2 oa2 pb2 0 hi 0 tp2 tn2 tc2 stb_opamp
Xdac2  vdd 0 pgc pb2 vcp2 va2 vb2 d4 d3 d2 d1 d0 e4 e3 e2 e1 e0 dsr esr tp2 tn2 tc2 stb_trimdac
* the servo: inn2 = va2 + (oa2 - pg), so the op-amp's output settles within millivolts of pg
Einn  inn2 0 value = {v(va2) + v(oa2) - v(pg)}
Vhi   hi 0 {vddd}
Xw_tp2 tp2 0 cparasitic c=4f
Xw_tn2 tn2 0 cparasitic c=4f
Xw_tc2 tc2 0 cparasitic c=4f
* code lines of the DAC under test: Vcd (0..31 V for code 0..31), Vsd (0 or 1), through 1 kohm
Vcd  vcd 0 16
Vsd  vsd 0 1
Bds  xs  0 V = {vddd}*floor(v(vsd) + 0.5)
Bes  xsb 0 V = {vddd} - v(xs)
Bd4  x4  0 V = {vddd}*floor((v(vcd) + 0.5)/16)
Bd3  x3  0 V = {vddd}*(floor((v(vcd) + 0.5)/8) - 2*floor((v(vcd) + 0.5)/16))
Bd2  x2  0 V = {vddd}*(floor((v(vcd) + 0.5)/4) - 2*floor((v(vcd) + 0.5)/8))
Bd1  x1  0 V = {vddd}*(floor((v(vcd) + 0.5)/2) - 2*floor((v(vcd) + 0.5)/4))
Bd0  x0  0 V = {vddd}*(floor(v(vcd) + 0.5) - 2*floor((v(vcd) + 0.5)/2))
Be4  y4  0 V = {vddd} - v(x4)
Be3  y3  0 V = {vddd} - v(x3)
Be2  y2  0 V = {vddd} - v(x2)
Be1  y1  0 V = {vddd} - v(x1)
Be0  y0  0 V = {vddd} - v(x0)
Rds xs dsr 1k
Res xsb esr 1k
Rd4 x4 d4 1k
Rd3 x3 d3 1k
Rd2 x2 d2 1k
Rd1 x1 d1 1k
Rd0 x0 d0 1k
Re4 y4 e4 1k
Re3 y3 e3 1k
Re2 y2 e2 1k
Re1 y1 e1 1k
Re0 y0 e0 1k

.option method=gear reltol=1e-4
.control
save v(va2) v(inn2) v(oa2) v(pg)
* every code with srch = 0 (points 0..31), then every code with srch = 1 (32..63), each from the last
dc Vcd 0 31 1 Vsd 0 1 1
let vid = v(va2) - v(inn2)
let vz = vid[48]
let st = abs(vid[1,31] - vid[0,30])
let lsb_mv = vecmax(st)*1e3
let lsb_min_mv = vecmin(st)*1e3
let lsbmean = abs(vid[31] - vid[0])/31
let r0 = abs(vid[0] - vz)
let r31 = abs(vid[31] - vz)
let range_mv = r0*1e3
if r31 lt r0
  let range_mv = r31*1e3
end
* signed: +0.5 when the search unit moves a trial half a step toward lower codes, -0.5 from the wrong side
let lsbstep = (vid[31] - vid[0])/31
let srch_shift_lsb = (vid[16] - vz)/lsbstep
let offset_zero_mv = vz*1e3
let vsrv = vecmax(abs(v(oa2) - v(pg)))
if vsrv gt 0.1
  echo "dac: the servo lost its op-amp: max |V(oa2) - V(pg)| = $&vsrv V"
  quit 1
end
echo "lsb_mv = $&lsb_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "range_mv = $&range_mv"
* a DAC with no steps has no LSB to count the shift in (the ratio would be of two rounding residues)
if lsbmean lt 1e-6
  echo "dac: error: the mean step is under 1 uV, so srch_shift_lsb has no answer"
else
  echo "srch_shift_lsb = $&srch_shift_lsb"
end
echo "offset_zero_mv = $&offset_zero_mv"
* the transfer for the datasheet: points 0..31 with srch 0, then 32..63 with srch 1
wrdata dac.dat vid
.endc
.end
