* cmpdyn (beside CI): the trim comparator's dynamic threshold against its static one, in the macro itself.
* Run mode at the trial code settles the loop; hold, then trim. A bench current into tp (the DAC's own injection
* node) sets the comparator's input: first a large one the wrong way for 3 us (the previous decision, out at
* the opposite rail), then the test value from eq's start: eq for 0.5 us, the decision 2.5 us later (comp
* on the NAND2, as the logic samples it). A bisection finds the test current where the decision flips, for
* both previous decisions; the static threshold is where comp crosses vddd/2 in a DC sweep in trim mode.
* Figures (in nA into tp; 1 nA is RS x 1 nA at the input, about 24 uV): ith_static_na, ith_up_na (previous
* decision low), ith_dn_na (previous decision high), err_up_na, err_dn_na (dynamic less static).
.include $ROOT/spice/stb_analog.spice
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/dut.inc

.param ctry=16
Vcode vcode 0 {ctry}
Bs  ss 0 V = {vddd}
B4  s4 0 V = {vddd}*floor((v(vcode) + 0.5)/16)
B3  s3 0 V = {vddd}*(floor((v(vcode) + 0.5)/8) - 2*floor((v(vcode) + 0.5)/16))
B2  s2 0 V = {vddd}*(floor((v(vcode) + 0.5)/4) - 2*floor((v(vcode) + 0.5)/8))
B1  s1 0 V = {vddd}*(floor((v(vcode) + 0.5)/2) - 2*floor((v(vcode) + 0.5)/4))
B0  s0 0 V = {vddd}*(floor(v(vcode) + 0.5) - 2*floor((v(vcode) + 0.5)/2))
Rs  ss srch 1k
R4  s4 c4 1k
R3  s3 c3 1k
R2  s2 c2 1k
R1  s1 c1 1k
R0  s0 c0 1k
Vh  hs 0 PWL(0 0 1 0)
Rh  hs hold 1k
Vt  ts 0 PWL(0 0 1 0)
Rt  ts trim 1k
Ve  es 0 PWL(0 0 1 0)
Re  es eq 1k
Iod vdd xdut.tp PWL(0 0 1 0)
Rpgh pg pgh 1e15
Vpgh pgh 0 0

.option method=gear reltol=1e-4
.csparam vh={vddd/2}
.csparam vdl={vddd}
.control
save v(comp) v(out) v(pg)
* static threshold: trim mode held at the loop's pg, DC sweep of the current into tp
op
let pgr = v(pg)
echo "pg_v = $&pgr"
* trim mode at that pg, forced for the DC sweep only
alter Vpgh dc = $&pgr
alter Rpgh = 1
alter @Vh[pwl] = [ 0 $&vdl 1 $&vdl ]
alter @Vt[pwl] = [ 0 $&vdl 1 $&vdl ]
dc Iod -25n 25n 0.02n
meas dc ith when v(comp)=$&vh cross=1
let ith_static_na = ith*1e9
echo "ith_static_na = $&ith_static_na"
* the test currents: the static threshold and 0.2 to 4 nA either side
let il = ith + 1e-9*(vector(21) - 10)*0.4
set ilist = ( $&il )
* the transients start from the run-mode op
alter Rpgh = 1e15
alter @Vh[pwl] = [ 0 0 1u 0 1.01u $&vdl 20u $&vdl ]
alter @Vt[pwl] = [ 0 0 2u 0 2.01u $&vdl 20u $&vdl ]
alter @Ve[pwl] = [ 0 0 6u 0 6.01u $&vdl 6.5u $&vdl 6.51u 0 20u 0 ]
foreach pre -30n 30n
  foreach i $ilist
    alter @Iod[pwl] = [ 0 0 2u 0 2.01u $pre 6u $pre 6.01u $i 20u $i ]
    tran 10n 9.1u
    meas tran cd find v(comp) at=9u
    meas tran od find v(out) at=9u
    echo "decision pre $pre i $i comp $&cd out $&od"
    destroy all
  end
end
.endc
.end
