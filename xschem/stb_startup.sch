v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stb_startup: sensing start-up of the SpreadTrim Bias core (no latch, no dependence on the supply ramp)
A unit copy of M4 (MS, under the cascode MC on the same gate va) sinks from ns against a reference:
two long PMOS on gate vss (the fixed part, 42 to 63 nA) plus MR on gate pg (1.2 to 1.6% of the branch current).
While M4 carries less than that, ns is high and n1 (ns through two inverters) is high: the injector MI1, MI2
sinks ~2 to 3 uA from kick (the op-amp output, which drives pg in run mode) and pulls pg down.
Once M4 passes the threshold, ns and n1 fall; MPI then lifts ni to vdd, so MI1 sees a negative VGS (0.18 pA from kick at ff_hot).
Ports, in order: vdd vss va pg kick n1} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=va}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=pg}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=kick}
C {opin.sym} -400 -90 0 0 {name=p6 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=u1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MU2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=u1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=ns}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vdd}
T {MU1, MU2: the main, fixed part of the reference, always on (gate vss), so ns is high when
everything is off. Minimum W, 2 x 50u in series: 42 / 60 / 63 nA (ss_cold / tt / ff_hot) at ns = vdd/2.
Without MR (pg at vdd) the threshold is 14.3 / 16.6 / 13.0% of M4's final current, and 7.7% at
the hot corners at 1.08 V (ss_hot, ff_hot_low), where this PMOS loses current as M4 gains it; 2 x 65u
gave 5.6% there (startup bench, CI run and crossings). With MR on the running pg it is 10.7 to 22.5%
over the corners and crossings (a side run), so M4 runs at least 3.6 x above it.
Fixed rather than tracking: M4's share of the branch at low current differs between corners,
so a pg fraction alone leaves 1.2 x at ss_cold or under 1 x at ff_hot} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MR l=15u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 420 130 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 420 100 0 0 {name=l12 lab=vdd}
T {MR: the small tracking part, a copy of the branch current on gate pg at W/L = 0.02
(the mirror unit is 2): 1.2 to 1.6% of the branch, 12 to 16 nA running. Off while pg sits
at vdd. Small (4.5 um2) so that it adds little gate load and leakage to the held pg} 440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MC l=6u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=ns}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=va}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=x}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=va}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {MS: the sense, one unit identical to M4 (W = 3u, L = 6u) on gate va, so it copies M4's current.
MC: K = 8 units wide (24u x 6u) on the same gate: it holds MS at VDS = Ut ln(K+1), ~60 mV, whatever ns does.
The pair then carries 0.91 to 1.14 x M4 near the threshold over the corners and crossings (a side run);
a bare 1u x 1u sense at VDS = vdd/2 carried 1.5 to 2.5 x M4 by DIBL (first cut), a spread that moves the threshold by corner} -420 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=ns}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=nb}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=ns}
C {lab_pin.sym} 820 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MP2 l=1u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 1120 30 0 0 {name=l31 lab=n1}
C {lab_pin.sym} 1120 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 1080 100 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 1120 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 100 0 0 {name=l36 lab=vss}
T {MP1, MN1, MP2, MN2: two inverters, ns to nb to n1, so n1 sits at a rail in both states
(ns only reaches vdd - 81 mV at ff_hot with the core off: the sense pair leaks 7.7 nA there).
L = 1u: off-leakage ~5 nA at ff_hot and a crowbar of a few uA only while ns crosses; PMOS twice
the NMOS width} 800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPI l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 1520 30 0 0 {name=l39 lab=ni}
C {lab_pin.sym} 1520 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MI1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l41 lab=kick}
C {lab_pin.sym} 1480 150 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1520 180 0 0 {name=l43 lab=ni}
C {lab_pin.sym} 1520 150 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=MI2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 220 0 0 {name=l45 lab=ni}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 1520 280 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vss}
T {MI1, MI2: the injector, minimum W, L = 4u each in series: 1.99 / 2.58 / 2.55 uA (ss_cold / tt / ff_hot)
with n1 high and kick at 0.6 V (startup bench, CI run), 2 to 2.6 x a 1 uA op-amp drive into pg, yet slow
enough (under 0.5 V/us on pg's ~5.5 pF) that pg overshoots little before n1 falls. An off NMOS with
VGS = 0 leaks nA at ff_hot.
MPI: lifts ni to vdd while n1 is low, so MI1 sees VGS = -kick: 0.18 pA from kick at 0.6 V, ff_hot (startup bench).
Minimum size, it only carries MI2's off-leakage} 1560 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cns model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=ns}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 600 0 0 {name=Cnb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l51 lab=nb}
C {lab_pin.sym} 100 630 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=Cn1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 570 0 0 {name=l53 lab=n1}
C {lab_pin.sym} 200 630 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=Cni model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l55 lab=ni}
C {lab_pin.sym} 300 630 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=Ckick model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l57 lab=kick}
C {lab_pin.sym} 400 630 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 600 0 0 {name=Cpg model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l59 lab=pg}
C {lab_pin.sym} 500 630 0 0 {name=l60 lab=vss}
T {Wire loads (kit cparasitic), estimated: ns joins MC, MU2, MR and the first inverter (~20 um, 2 fF);
nb the two inverters (~10 um, 1 fF); n1 the second inverter, the injector gates and the kit inverter
outside (~50 um, 5 fF); ni the injector stack and MPI (~10 um, 1 fF); kick runs to the op-amp output
(~100 um, 10 fF); pg, the stub from the core's pg to MR (~30 um, 3 fF)} 0 660 0 0 0.2 0.2 {}
