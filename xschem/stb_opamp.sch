v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_opamp: two-stage Miller op-amp of SpreadTrim Bias, closing the core loop in run mode (trim = 0)
and serving as the trim comparator (trim = 1). PMOS pair in weak inversion, sources tp, tn apart from the
tail node tc by Rs1, Rs2 (the trim DAC injects there); NMOS mirror load and NMOS common source, both with
rppd source resistors in one ratio; the common source cascoded by M6c (gate tc); a self-cascode PMOS load on
pb; Miller Cc with nulling resistor Rz. Bias: only pb (the core's ipt into MPB).
trim = 1: Cc's first-stage end moves from x to y (same DC level), its output end floats (TG off) so Cc keeps
its charge and presets out near pg on return; eq = 1 shorts x to y.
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
the core's MP sinks ipt (0.33 to 0.60 uA over the corners) from it} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT l=4u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tc}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {MT: tail, four fingers of MPB (4 x ipt, 1.3 / 1.7 / 2.4 uA at ss_cold / tt / ff_hot): with the
DAC's units the pair carries 1.0 to 1.6 uA a side. Four times the first cut's tail for the comparator's
noise (28 to 29 uV rms over one decision's band, noise bench) and for slewing at power-up} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=RS1 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l9 lab=tc}
C {lab_pin.sym} 400 230 0 0 {name=l10 lab=tp}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=RS2 w=1u l=91u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l11 lab=tc}
C {lab_pin.sym} 600 230 0 0 {name=l12 lab=tn}
T {RS1, RS2: Rs = rppd w=1u l=91u (~24 kohm typ): the DAC's LSB is 2 Rs Iu; l sets the LSB at
0.976 / 0.986 / 0.977 mV (tt / ss_cold / ff_hot; dac bench), inside 0.968 to 1.000 mV. 1u wide for matching:
the tail's half current through them makes their mismatch an offset term (~60 uV sigma)} 640 170 0 0 0.2 0.2 {}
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
T {M1, M2: input pair, 32u/3u in four fingers (96 um2: sigma 0.22 mV), gm/Id 19 to 26 /V, weak
inversion; each in its own n-well tied to its source (tp, tn), so the DAC's injection refers to the
input as V(tp) - V(tn) with no body-effect factor. VSD 0.22 V at ff_hot over the degenerated load} 660 370 0 0 0.2 0.2 {}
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
T {M3, M4: mirror load 10u/8u (W/L 1.25) over RL3, RL4 (rppd 1u x 154u, ~40 kohm, 50 to 80 mV): the
resistors take most of the load's noise and VT mismatch (x 1 / (1 + gm R) ~ 1/2) and double its output
resistance, for the least VGS that leaves the pair its VSD at ff_hot (y 0.24 V there). The untrimmed
offset is 0.5 mV sigma (trim bench), against 1.2 mV in the first cut} 660 570 0 0 0.2 0.2 {}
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
T {CTC: 0.5 pF on the tail node, a differential ground, so it holds tc against out's swing through M6C} 840 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 170 0 0 {name=l97 lab=tc}
C {lab_pin.sym} 800 230 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l29 lab=x}
C {lab_pin.sym} 980 400 0 0 {name=l30 lab=eq}
C {lab_pin.sym} 1020 430 0 0 {name=l31 lab=y}
C {lab_pin.sym} 1020 400 0 0 {name=l32 lab=vss}
T {MEQ: eq switch x to y, near minimum size for the least charge on x when eq falls; eq lasts the first
half cycle of each trial (the logic ends it on the falling edge)} 1060 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M6 l=8u w=6.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l33 lab=m6}
C {lab_pin.sym} 1380 600 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1420 630 0 0 {name=l35 lab=s6}
C {lab_pin.sym} 1420 600 0 0 {name=l36 lab=vss}
T {M6: second stage 6.7u/8u over R6 (rppd 1u x 230u): a scaled copy of M3 with its resistor in the same
ratio, so that x at balance tracks y when the bias moves with the code. The width sets the second
stage's own balance at x = y: 6.5u and 6.9u moved the comparator's threshold after eq by up to
1.4 and 1.8 nA at the DAC's nodes at the far corners (cmpdyn beside CI); 6.7u keeps it within 1.4 nA} 1460 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M6C l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l37 lab=out}
C {lab_pin.sym} 1380 400 0 0 {name=l38 lab=tc}
C {lab_pin.sym} 1420 430 0 0 {name=l39 lab=m6}
C {lab_pin.sym} 1420 400 0 0 {name=l40 lab=vss}
T {M6C: cascode on the tail node tc (0.49 to 0.71 V): M6 sees a steady VDS and out no Miller path onto
x. tc carries CTC: without it out's swing in trim mode moved tc through M6C and the comparator oscillated} 1460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1420 30 0 0 {name=l43 lab=n7}
C {lab_pin.sym} 1420 0 0 0 {name=l44 lab=vdd}
T {M7, M7C: second-stage load, a self-cascode with both gates on pb: M7 (W/L 1 against MPB's 0.5, ~1.7 x
ipt) sits in triode by design (VSD 0.09 to 0.12 V) and M7C above it is saturated. out = pg leaves ~0.35 V
at ff_hot, room for one saturated PMOS, and the pair gives the output resistance of a cascode.
Run-mode gain 92.0 / 92.9 / 87.2 dB (tt / ss_cold / ff_hot, loop bench)} 1460 -60 0 0 0.2 0.2 {}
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
T {CC: Miller cap 4.5 pF (cmim 54.7 x 54.7 um), top plate on the x side. Two paths close the loop: the
Miller path (vb - va) and the bias path (va, the core's MP, pb, M7). PM 73.8 / 75.3 / 73.5 deg at tt /
ss_cold / ff_hot (loop bench). With the first larger diodes and an undegenerated mirror 4.5 pF gave 47 deg
and 9.6 pF was needed; the degenerated mirror took two thirds of the loop gain} 1440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RZ w=0.5u l=300u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l71 lab=cc}
C {lab_pin.sym} 1400 1030 0 0 {name=l72 lab=cz}
T {RZ: nulling resistor 0.5u x 300u rppd (~156 kohm): the zero sits in the left half plane near the output
pole; 250u gave 70.6 deg at tt (loop bench with RZ edited in a copy, a side run)} 1440 990 0 0 0.2 0.2 {}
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
