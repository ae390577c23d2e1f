v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_mirror: four cascoded 1 uA outputs and the low-voltage cascode bias vcp (SpreadTrim Bias)
Ports, in order: vdd vss pg vcp iout0 iout1 iout2 iout3} -40 -340 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=pg}
C {opin.sym} -300 -130 0 0 {name=p4 lab=vcp}
C {opin.sym} -300 -100 0 0 {name=p5 lab=iout0}
C {opin.sym} -300 -70 0 0 {name=p6 lab=iout1}
C {opin.sym} -300 -40 0 0 {name=p7 lab=iout2}
C {opin.sym} -300 -10 0 0 {name=p8 lab=iout3}
T {MO0..3 with RD0..3: identical to the core's MA, MB and their 90 kohm rppd (W = 12u, L = 6u, gate pg),
so each output copies a core branch; MOc0..3: cascodes identical to MAc, MBc (W = 8u, L = 1u, gate vcp):
core and outputs see one VSD} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MO0 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=s0}
C {sg13g2_pr/rppd.sym} -100 -60 0 0 {name=RD0 w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -90 0 0 {name=lRD0t lab=vdd}
C {lab_pin.sym} -100 -30 0 0 {name=lRD0b lab=s0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=m0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MOc0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=m0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=iout0}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MO1 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=s1}
C {sg13g2_pr/rppd.sym} 100 -60 0 0 {name=RD1 w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -90 0 0 {name=lRD1t lab=vdd}
C {lab_pin.sym} 100 -30 0 0 {name=lRD1b lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=m1}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MOc1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l13 lab=m1}
C {lab_pin.sym} 180 100 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=iout1}
C {lab_pin.sym} 220 100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MO2 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l17 lab=s2}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RD2 w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 0 {name=lRD2t lab=vdd}
C {lab_pin.sym} 300 -30 0 0 {name=lRD2b lab=s2}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 420 30 0 0 {name=l19 lab=m2}
C {lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MOc2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=m2}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=iout2}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MO3 l=6u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=s3}
C {sg13g2_pr/rppd.sym} 500 -60 0 0 {name=RD3 w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -90 0 0 {name=lRD3t lab=vdd}
C {lab_pin.sym} 500 -30 0 0 {name=lRD3b lab=s3}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=m3}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MOc3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=m3}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=iout3}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MCB l=24u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vcp}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {MCB: the cascode bias diode, W/L = 1/24 so that its VSG exceeds a cascode's VSG by the unit's VSD and
the 90 mV on its rppd: vcp = vdd - VSG(MCB) puts 0.13 V (ss_cold) to 0.29 V (ff_hot) across the units at
1.08 V, above the 0.08 V they need. An output then loses 1% of its current only above 0.84 V (ss_cold, 1.08 V)} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 420 0 0 {name=RB w=0.5u l=500u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 0 {name=l37 lab=vcp}
C {lab_pin.sym} 0 450 0 0 {name=l38 lab=vss}
T {RB: 1.48 Mohm rhigh, ~0.3 uA through MCB. A resistor and not a copy of the core current:
vcp must be low while the core is off, or the cascodes would block the start-up} 40 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 100 0 0 {name=Cwcp model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l39 lab=vcp}
C {lab_pin.sym} 800 130 0 0 {name=l40 lab=vss}
T {Wire load on vcp: it runs to the six cascodes (~150 um, 15 fF)} 820 90 0 0 0.2 0.2 {}
