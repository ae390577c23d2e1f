* stb_analog: the SpreadTrim Bias macro, hand-written top level.
* Six leaf cells (xschem) and the kit's standard cells (sg13g2_stdcell, transistor level, on vddd) that
* buffer every line between the trim logic (stb_ctrl) and the analog switches.
*
* Ports:
*   vdd vss          analog supply (1.08 .. 1.32 V)
*   vddd             supply of the interface cells (the logic's supply)
*   iout0..iout3     the four 1 uA outputs (PMOS-sourced, cascoded)
*   pg               the mirror gate (monitor / test pin: the collapse bench pulls it to vdd)
*   oa out           the op-amp output (oa) and the loop side of it (out: S_loop, the start-up's kick,
*                    the comparator tap). Join them at the level above; the loop bench breaks the loop here.
*   hold trim eq srch code4..code0   from the logic
*   comp core_ok     to the logic
.subckt stb_analog vdd vddd vss iout0 iout1 iout2 iout3 pg oa out
+ hold trim eq srch code4 code3 code2 code1 code0 comp core_ok

* ---- analog blocks ----
* core: va, vb the diode nodes (also the gates of the DAC's steering pair, which makes its bias follow the
* core's error while pg is held); ipt (MP's drain) is the op-amp's bias node pb
Xcore  vdd vss pg vcp va vb pb stb_core
Xop    vdd vss inp inn oa pb trim_p trimb_a eq_a tp tn tc stb_opamp
Xdac   vdd vss pg pb vcp va vb c4_a c3_a c2_a c1_a c0_a c4_b c3_b c2_b c1_b c0_b srch_a srch_b tp tn tc stb_trimdac
Xsu    vdd vss va pg out n1 stb_startup
Xmir   vdd vss pg vcp iout0 iout1 iout2 iout3 stb_mirror
Xhold  vdd vss out pg va vb inp inn hold_p hold_b trim_p trimb_a comp eq_a stb_hold

* wire loads between blocks (kit cparasitic, estimated): pb runs from the op-amp to the core's MP and the
* DAC's reference (~100 um); tp, tn, tc between the op-amp and the DAC (~40 um each); n1 to the inverter
Xw_pb  pb vss cparasitic c=10f
Xw_tp  tp vss cparasitic c=4f
Xw_tn  tn vss cparasitic c=4f
Xw_tc  tc vss cparasitic c=4f
Xw_n1  n1 vss cparasitic c=3f

* ---- interface cells on vddd ----
* each control line: a buffer (so the logic sees one cell input), and an inverter where a switch needs both
* polarities
Xb_hold  hold_a  hold    vddd vss sg13g2_buf_1
Xb_trim  trim_a  trim    vddd vss sg13g2_buf_1
Xb_eq    eq_a    eq      vddd vss sg13g2_buf_1
* Every analog switch that hold and trim steer takes its gate from inverters on vdd: with the logic unpowered
* (vddd at 0, every line low) the loop stays closed with Cc in, and a vddd below vdd leaves no PMOS switch
* half on.
Xi_hold  hold_b  hold_a  vdd  vss sg13g2_inv_1
Xp_hold  hold_p  hold_b  vdd  vss sg13g2_inv_1
Xi_trim  trimb_a trim_a  vdd  vss sg13g2_inv_1
Xp_trim  trim_p  trimb_a vdd  vss sg13g2_inv_1
Xb_srch  srch_a  srch    vddd vss sg13g2_buf_1
Xi_srch  srch_b  srch_a  vddd vss sg13g2_inv_1
Xb_c4    c4_a    code4   vddd vss sg13g2_buf_1
Xi_c4    c4_b    c4_a    vddd vss sg13g2_inv_1
Xb_c3    c3_a    code3   vddd vss sg13g2_buf_1
Xi_c3    c3_b    c3_a    vddd vss sg13g2_inv_1
Xb_c2    c2_a    code2   vddd vss sg13g2_buf_1
Xi_c2    c2_b    c2_a    vddd vss sg13g2_inv_1
Xb_c1    c1_a    code1   vddd vss sg13g2_buf_1
Xi_c1    c1_b    c1_a    vddd vss sg13g2_inv_1
Xb_c0    c0_a    code0   vddd vss sg13g2_buf_1
Xi_c0    c0_b    c0_a    vddd vss sg13g2_inv_1
* comparator tap: comp = NAND2(out, trim). Outside trim mode its NMOS stack is open, so the mid-rail out
* (= pg in run mode) draws no static current through a kit cell
Xnand    comp    out trim_a  vddd vss sg13g2_nand2_1
* core_ok = not n1 (n1 rests within 0.1 V of a rail). The inversion sits on vdd, so that a macro without vdd
* reads as stalled to the logic; the buffer on vddd only carries it across.
Xi_ok    ok_v    n1          vdd  vss sg13g2_inv_1
Xb_ok    core_ok ok_v        vddd vss sg13g2_buf_1
.ends stb_analog
