v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_core: current-mode reference from weak/moderate-inversion NMOS diodes (SpreadTrim Bias)
I = dV/R1 + VGS(M4)/R2, dV = VGS(M4) - VGS(M5) at equal currents, M4 : M5 = 1 : 4; the op-amp (outside) forces va = vb.
Ports, in order: vdd vss pg vcp va vb ipt} -40 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=pg}
C {ipin.sym} -300 -130 0 0 {name=p4 lab=vcp}
C {iopin.sym} -300 -100 0 0 {name=p5 lab=va}
C {iopin.sym} -300 -70 0 0 {name=p6 lab=vb}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=ipt}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sa}
C {sg13g2_pr/rppd.sym} -100 -60 0 0 {name=RDA w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -90 0 0 {name=lRDAt lab=vdd}
C {lab_pin.sym} -100 -30 0 0 {name=lRDAb lab=sa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ma}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MA, MB with RDA, RDB: the mirror unit of all six 1 uA copies (core and four outputs).
W/L = 2 at L = 6u (72 um2, sigma(VT) 0.26 mV, gm/Id 14.5 /V at tt). The 90 kohm rppd drops
90 to 100 mV and divides the VT part of a unit's mismatch by 1 + (gm + gmb) R = 2.5; its own
0.1% adds 0.06%, so a unit copies to 0.16% (sigma). VSD for 95% current is 0.08 V at ss_cold,
so unit and resistor fit under the cascode at 1.08 V} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MAc l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=ma}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=va}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {MAc, MBc: cascodes, W/L = 8, near weak inversion for a low VSG;
they give the core branches the same VSD as the output units} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MB l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=sb}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RDB w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=lRDBt lab=vdd}
C {lab_pin.sym} 300 -30 0 0 {name=lRDBb lab=sb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=mb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MBc l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=mb}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=vb}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=va}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=va}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {M4: one unit, W = 3u, L = 6u (18 um2): sigma(VGS4 - VGS5) = 0.98 mV, a quarter of the
1u x 1u unit's. W/L = 0.5 because the kit's VT at L >= 4u is ~50 mV below that at 1u:
W = L = 4u put VGS(M4) at 0.215 V (tt) and M5 at 65 mV (ff_hot), and no R1, R2 gave
less than ~200 ppm/C of box drift there. Smaller W/L (2u x 10u, 2u x 16u) pulls the
corners' zero-TC points apart (110 to 130 ppm/C). VGS(M4) = 0.279 / 0.238 / 0.185 V
at ss_cold / tt / ff_hot} -330 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 300 0 0 {name=R2a w=0.5u l=720u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 270 0 0 {name=l21 lab=va}
C {lab_pin.sym} 120 330 0 0 {name=l22 lab=vss}
T {R2a, R2b: 371 kohm rppd (720u); the CTAT term VGS/R2 (0.68 uA at 0 C, tt).
With K = 4, R1/R2 = 0.443 balances the drift between the crossings ss_bcs and ff_wcs:
box drift 55 / 39 / 131 ppm/C at tt / ss_cold / ff_hot, 205 and 221 at ss_bcs and ff_wcs
(drift bench, schematic). 708.75u gives 112 at ff_hot but 243 at ff_wcs and a 0.9995 mV LSB at ff_hot} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R2b w=0.5u l=720u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 270 0 0 {name=l23 lab=vb}
C {lab_pin.sym} 520 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 400 220 0 0 {name=R1 w=0.5u l=318.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 190 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 400 250 0 0 {name=l26 lab=n5}
T {R1: 164 kohm rppd (318.75u); carries dV = 51 mV at 0 C (tt), the PTAT term (0.31 uA at 0 C)} 420 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=M5a l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 390 0 0 {name=l27 lab=n5}
C {lab_pin.sym} 280 420 0 0 {name=l28 lab=n5}
C {lab_pin.sym} 320 450 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 420 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=M5b l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l31 lab=n5}
C {lab_pin.sym} 380 420 0 0 {name=l32 lab=n5}
C {lab_pin.sym} 420 450 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=M5c l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 0 {name=l35 lab=n5}
C {lab_pin.sym} 480 420 0 0 {name=l36 lab=n5}
C {lab_pin.sym} 520 450 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 520 420 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M5d l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l39 lab=n5}
C {lab_pin.sym} 580 420 0 0 {name=l40 lab=n5}
C {lab_pin.sym} 620 450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l42 lab=vss}
T {M5a..d: K = 4 units identical to M4, repeated (no m=) so that each draws its own mismatch.
Note that M5's VDS is its VGS. With K = 8 it kept 2.4 Ut at ff_wcs and 85 C, where a unit carried
13.8% less than at VDS = VGS(M4), and the outputs fell 3.2% over 0..85 C (389 ppm/C). Four units
carry twice the current each: 3.3 Ut and 6.8% there (shares bench), 221 ppm/C. The layout still
draws eight units around M4 (see doc/crossings.md)} 300 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MP l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l59 lab=ipt}
C {lab_pin.sym} 780 300 0 0 {name=l60 lab=va}
C {lab_pin.sym} 820 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l62 lab=vss}
T {MP: a unit on gate va, a matched copy of M4, so it sinks the PTAT current ipt for the op-amp's
bias diode pb: 0.40 uA at 0 C to 0.52 uA at 85 C (tt; core bench, CI run). Its VDS is pb (0.57 to 0.90 V)
against M4's 0.19 to 0.28 V, so it carries 1.15 / 1.21 / 1.25 x M4 at ss_cold / tt / ff_hot
(1.12 to 1.28 over the passive crossings). A cascode on vcp centred that (0.94 to 1.11) but spread
it over the crossings (0.90 to 1.16), since vcp follows vdd and the PMOS, so MP is left bare} 840 250 0 0 0.2 0.2 {}
