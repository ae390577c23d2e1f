v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_hold: S_loop, S_in and C_hold (SpreadTrim Bias)
hold = trim = 0 is run mode: unpowered or reset logic leaves the loop closed.
Ports, in order: vdd vss out pg va vb inp inn hold holdb trim trimb comp eq} -40 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -130 0 0 {name=p4 lab=pg}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=va}
C {ipin.sym} -300 -70 0 0 {name=p6 lab=vb}
C {opin.sym} -300 -40 0 0 {name=p7 lab=inp}
C {opin.sym} -300 -10 0 0 {name=p8 lab=inn}
C {ipin.sym} -300 20 0 0 {name=p9 lab=hold}
C {ipin.sym} -300 50 0 0 {name=p10 lab=holdb}
C {ipin.sym} -300 80 0 0 {name=p11 lab=trim}
C {ipin.sym} -300 110 0 0 {name=p12 lab=trimb}
C {iopin.sym} -300 140 0 0 {name=p13 lab=comp}
C {ipin.sym} -300 170 0 0 {name=p14 lab=eq}
T {S_loop: transmission gate out - pg, open while hold = 1. Short and narrow (W 0.5u, L 0.13u):
its channel charge (~0.2 fC) moves pg by under 0.1 mV on pg's ~5.5 pF (C_hold and the unit gates) when it opens} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSLN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=holdb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=MSLP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l5 lab=out}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 170 30 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 170 0 0 0 {name=l8 lab=vdd}
T {S_loop's weak path: a long transmission gate that is on whenever trim = 0, so in CLOSE's first cycle
(trim = 0, hold = 1) the loop closes through 0.5 to 0.8 Mohm before the main gate shorts out to pg.
W 0.15u (minimum) and L 8u give it: 0.49 / 0.54 / 0.76 Mohm at ff_hot / tt / ss_cold (the two devices' gds
at the op of the loop deck, a side run), enough to let the op-amp pull pg gently to its held value; it is off
while trim = 1} 300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MSWN l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=trimb}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MSWP l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 430 0 0 0 {name=l14 lab=trim}
C {lab_pin.sym} 470 30 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 470 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=CHOLD model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 650 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 650 30 0 0 {name=l18 lab=pg}
T {C_hold: 4.0 pF cap_cmim from pg to vdd (top plate on vdd), so a supply step keeps the mirror's VSG;
with the unit gates it holds pg through the search. 2 pF let the kick at SHORT (+1 mV at ff_hot) and the
droop (0.4 mV over the search) move the DAC's current by ~2%, which the trim's last decisions feel
(powerup bench at ff_hot with more nodes saved, a run while designing, not kept)} 680 -20 0 0 0.2 0.2 {}
T {S_in: NMOS switches (inputs sit at 0.19 to 0.33 V). Each input has a run switch (gate trimb) and a
trim switch (gate trim), all four the same size, so that injection is alike on both inputs:
run: inp = vb, inn = va (out rises when vb - va rises); trim: both on va} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=vb}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=trimb}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=MIPT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 0 {name=l23 lab=va}
C {lab_pin.sym} 130 300 0 0 {name=l24 lab=trim}
C {lab_pin.sym} 170 330 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 170 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MINR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l27 lab=va}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=trimb}
C {lab_pin.sym} 320 330 0 0 {name=l29 lab=inn}
C {lab_pin.sym} 320 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 300 0 0 {name=MINT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 270 0 0 {name=l31 lab=va}
C {lab_pin.sym} 430 300 0 0 {name=l32 lab=trim}
C {lab_pin.sym} 470 330 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 470 300 0 0 {name=l34 lab=vss}
T {Comparator reset: while eq = 1, out is tied to comp, the output of the NAND2 that reads it, so the NAND2
(trim = 1) sits at its own trip point and out starts each decision there, whatever the last decision was.
A rail left by the previous decision otherwise costs up to 60 uV of threshold (cmpdyn beside CI, ss_cold).
NMOS only: a PMOS half would leak from comp (at vddd) into out whenever vddd sits above vdd} 0 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MPKN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l52 lab=eq}
C {lab_pin.sym} 20 630 0 0 {name=l53 lab=comp}
C {lab_pin.sym} 20 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 650 300 0 0 {name=Cwpg model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 650 270 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 650 330 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=Cwout model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l37 lab=out}
C {lab_pin.sym} 750 330 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 300 0 0 {name=Cwip model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 850 270 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 850 330 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 950 300 0 0 {name=Cwin model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 950 270 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 950 330 0 0 {name=l42 lab=vss}
T {Wire loads: pg runs to the core, the four outputs and C_hold (~200 um, 20 fF);
out from the op-amp to S_loop, the NAND2 and the kick (~50 um, 5 fF); inp, inn ~30 um each} 650 350 0 0 0.2 0.2 {}
