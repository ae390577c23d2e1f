* dacloop: the trim DAC's bias loop (replica units MR1..4, the reference sink MNM, the follower MF onto the
* units' gates pu, CD on d) is a feedback amplifier of its own; this shows it stable. The macro runs closed
* loop at the DAC's zero (bench/static_lines.inc), from its operating point. At 2 us a 1 nA current step
* (1 ns edges) enters d, the loop's summing node (MNM's sink against the replicas' currents), and V(pu) is
* read. V(pu)/I(d) = (1/gm) T/(1 + T), so its step response is the loop's own closed-loop response: a
* second-order loop with 55 deg of margin overshoots by ~13%, and an unstable one rings up. (A closed-loop
* AC peaking does not serve: with the margin well below zero it shows no peak at all.) The source is joined
* to the DAC's internal node by its flattened name, xdut.xdac.d (no change to the cell). A small step, so
* this is the small-signal loop; the large-signal power-up is the powerup bench's.
* Figures: overshoot_pct (beyond the final change, in % of it), step_mv (V(pu)'s final change, the mean of
* the last 1 us less the value before the step), settle_us (after the step, until V(pu) stays within 2% of
* the change from the final).
.include $ROOT/spice/stb_analog.spice
.include $ROOT/bench/dut.inc
Vdd  vdd  0 {vdd}
Vddd vddd 0 {vddd}
.include $ROOT/bench/static_lines.inc
Iinj 0 xdut.xdac.d PULSE(0 1n 2u 1n 1n 1 2)
.option method=gear reltol=1e-4
.control
save v(xdut.xdac.pu)
tran 10n 30u 0 10n
let pu = v(xdut.xdac.pu)
meas tran v0 find pu at=1.9u
meas tran vf avg pu from=29u to=30u
let step = vf - v0
let step_mv = step*1e3
* the extreme in the direction of the change, after the step
meas tran vmax max pu from=2u to=30u
meas tran vmin min pu from=2u to=30u
let over = vmax - vf
if step lt 0
  let over = vf - vmin
end
let overshoot_pct = over/abs(step)*100
let err = abs(pu - vf)/abs(step)
meas tran tset when err=0.02 cross=last
let settle_us = (tset - 2u)*1e6
echo "overshoot_pct = $&overshoot_pct"
echo "step_mv = $&step_mv"
echo "settle_us = $&settle_us"
.endc
.end
