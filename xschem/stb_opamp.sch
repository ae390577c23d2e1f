v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_opamp: two-stage Miller op-amp of SpreadTrim Bias, closing the core loop in run mode (trim = 0)
and serving as the trim comparator (trim = 1). PMOS pair in weak inversion, sources tp, tn apart from the
tail node tc by Rs1, Rs2 (the trim DAC injects there); NMOS mirror load; NMOS common source (cascoded by
M6c, gate tc) with a cascoded PMOS load from pb; Miller Cc with nulling resistor Rz.
Bias: only pb (the core's ipt into MPB). trim = 1: Cc's first-stage end moves from x to y (same DC level),
its output end floats (TG off) so Cc keeps its charge and presets out near pg on return; eq = 1 shorts x to y.
Ports, in order: vdd vss inp inn out pb trim trimb eq tp tn tc} -40 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -130 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -100 0 0 {name=p5 lab=out}
C {iopin.sym} -300 -70 0 0 {name=p6 lab=pb}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=trim}
C {ipin.sym} -300 -10 0 0 {name=p8 lab=trimb}
C {ipin.sym} -300 20 0 0 {name=p9 lab=eq}
C {iopin.sym} -300 50 0 0 {name=p10 lab=tp}
C {iopin.sym} -300 80 0 0 {name=p11 lab=tn}
C {iopin.sym} -300 110 0 0 {name=p12 lab=tc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {MPB: the pb diode, W=2u L=4u exactly (the DAC copies this unit);
the core's MP sinks ipt (0.40 to 0.80 uA) from it} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tc}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {MT: own tail, a copy of MPB (1 x ipt); with the DAC's 0.61 to 0.74 uA the pair
carries 1.01 to 1.55 uA (ss_cold to ff_hot); VSD 0.33 V at ss_cold under tc
(op of the loop deck at each corner, a side run)} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RS1 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l9 lab=tc}
C {lab_pin.sym} 400 230 0 0 {name=l10 lab=tp}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RS2 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=tc}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=tn}
T {RS1, RS2: Rs = rppd w=0.5u l=46.0u (~24 kohm typ): the DAC's LSB is 2 Rs Iu;
l set with the DAC's bias so that the LSB sits at 0.982 / 0.989 / 0.995 mV (tt / ss_cold / ff_hot; dac bench, CI run)} 640 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M1 l=3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 380 400 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 420 430 0 0 {name=l15 lab=x}
C {lab_pin.sym} 420 400 0 0 {name=l16 lab=tp}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M2 l=3u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l17 lab=tn}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 620 430 0 0 {name=l19 lab=y}
C {lab_pin.sym} 620 400 0 0 {name=l20 lab=tn}
T {M1, M2: input pair, W=10u L=2u (20 um2, sigma 0.5 mV), gm/id 19 to 29:
weak inversion; each in its own n-well tied to its source (tp, tn): the DAC's
injection then refers to the input as V(tp) - V(tn) with no body-effect factor,
so the LSB is 2 RS Iu at every corner} 660 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M4 l=8u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l21 lab=x}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=y}
C {lab_pin.sym} 420 630 0 0 {name=l23 lab=s4}
C {lab_pin.sym} 420 600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=8u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l25 lab=y}
C {lab_pin.sym} 580 600 0 0 {name=l26 lab=y}
C {lab_pin.sym} 620 630 0 0 {name=l27 lab=s3}
C {lab_pin.sym} 620 600 0 0 {name=l28 lab=vss}
T {M3, M4: mirror load, W=4u L=8u (was 1u: with the pair's wells on their sources, x and y at 0.35 V
left the pair 0.13 V of VSD at ff_hot, and the DAC's steps grew 3% across the codes; 4x W lowers
VGS by ~50 mV, and the steps are equal to 0.2%, dac bench ff_hot). Their VT sigma (0.7 mV) adds
~0.5 mV at the input; the first stage's gain is 30.9 dB at tt (loop deck with V(x) saved, a side run)} 660 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 760 0 0 {name=RL4 w=1u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 730 0 0 {name=l91 lab=s4}
C {lab_pin.sym} 400 790 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=RL3 w=1u l=154u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 730 0 0 {name=l93 lab=s3}
C {lab_pin.sym} 600 790 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 660 0 0 {name=R6 w=1u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 630 0 0 {name=l95 lab=s6}
C {lab_pin.sym} 1400 690 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=CTC model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l97 lab=tc}
C {lab_pin.sym} 800 230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l29 lab=x}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=eq}
C {lab_pin.sym} 1020 430 0 0 {name=l31 lab=y}
C {lab_pin.sym} 1020 400 0 0 {name=l32 lab=vss}
T {MEQ: eq switch x to y, near minimum size
for the least charge on x when eq falls} 1060 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M6 l=8u w=6.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l33 lab=m6}
C {lab_pin.sym} 1380 600 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1420 630 0 0 {name=l35 lab=s6}
C {lab_pin.sym} 1420 600 0 0 {name=l36 lab=vss}
T {M6: second stage, W=3.3u L=3u: at x = y (eq) it sinks M7's current, so that the systematic offset
is under 0.06 mV and out leaves eq near mid-rail (r3_comparator beside CI: 2.8u left out at the top
rail and -0.31 mV; 3.4u the bottom and +0.08 mV). L=3u tracks the L=8u mirror over the corners} 1460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M6C l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 400 0 0 {name=l38 lab=tc}
C {lab_pin.sym} 1420 430 0 0 {name=l39 lab=m6}
C {lab_pin.sym} 1420 400 0 0 {name=l40 lab=vss}
T {M6C: cascode on the tail node tc (a quiet CM node, 0.6 to 0.8 V): M6 sees the
mirror's VDS (tracking) and no Miller gain from out onto x} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=n7}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vdd}
T {M7: second-stage load, W/L = 1 against MPB's 0.5 (~1.7 x ipt). Small (4 um2) because its
gate loads pb: with the DAC's gates, pb's pole (gm(MPB) / C(pb)) stays near 2 MHz, above the
loop crossover; the cascode M7C supplies the output resistance} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M7C l=2u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l45 lab=n7}
C {lab_pin.sym} 1380 200 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1420 230 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1420 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l61 lab=x}
C {lab_pin.sym} 980 700 0 0 {name=l62 lab=trimb}
C {lab_pin.sym} 1020 730 0 0 {name=l63 lab=cx}
C {lab_pin.sym} 1020 700 0 0 {name=l64 lab=vss}
T {MS1: Cc to x in run mode; W=1u so its ~5 kohm
is small beside Rz} 1060 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l65 lab=y}
C {lab_pin.sym} 980 900 0 0 {name=l66 lab=trim}
C {lab_pin.sym} 1020 930 0 0 {name=l67 lab=cx}
C {lab_pin.sym} 1020 900 0 0 {name=l68 lab=vss}
T {MS2: Cc's first-stage end to y in trim mode: y is the
low-impedance diode node at x's run level} 1060 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 800 0 0 {name=CC model=cap_cmim w=54.7u l=54.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 770 0 0 {name=l69 lab=cx}
C {lab_pin.sym} 1400 830 0 0 {name=l70 lab=cc}
T {CC: Miller cap 4.5 pF (cmim 54.7 x 54.7 um), top plate on the x side. Two paths close the
loop: the Miller path (vb - va) and the bias path (va, the core's MP, pb, M7), which is ~2x
stronger above 100 kHz. 4.5 pF gives PM 85.4 / 88.8 / 92.6 deg (ss_cold / tt / ff_hot; loop bench,
CI run, with C_hold 4 pF on pg); with C_hold 2 pF, block runs while designing (not kept) gave 66 / 74 / 81 deg,
and 3 pF gave 60 deg at ss_cold} 1440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RZ w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l71 lab=cc}
C {lab_pin.sym} 1400 1030 0 0 {name=l72 lab=cz}
T {RZ: nulling resistor 130 kohm rppd (~1.1 / gm6): the zero moves to the left half plane,
near the output pole gm6 / C(pg); chosen by a sweep of PM over 100 to 260 kohm
(a block run while designing, with C_hold 2 pF; not kept)} 1440 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l73 lab=cz}
C {lab_pin.sym} 1780 1000 0 0 {name=l74 lab=trimb}
C {lab_pin.sym} 1820 1030 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1820 1000 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MS3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l77 lab=cz}
C {lab_pin.sym} 1780 1200 0 0 {name=l78 lab=trim}
C {lab_pin.sym} 1820 1230 0 0 {name=l79 lab=out}
C {lab_pin.sym} 1820 1200 0 0 {name=l80 lab=vdd}
T {MS3N, MS3P: TG from Cc (through Rz) to out, off in trim mode: Cc floats and holds
pg - y, so out carries only ~30 fF as a comparator, and on return Cc presets out near pg} 1840 1170 0 0 0.2 0.2 {}
