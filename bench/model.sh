#!/usr/bin/env bash
# model: the real-number model fitted from block runs at the corner, against the transistors' power-up
# signoff command bench: runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
# Figures: error_pct (the settled output current, worst output, model against transistors), the fit's own
# figures, the model's (model_*) and the transistors' (iout_ua, t_valid_us, code).
set -euo pipefail
root=$(pwd)
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_VDDD:?}" "${SIGNOFF_TEMP:?}"
for t in ngspice iverilog vvp python3; do
  command -v $t >/dev/null || { echo "model: missing tool: $t" >&2; exit 1; }
done
[ -f "$root/build/rtl/stb_ctrl.vvp" ] || { echo "model: build/rtl/stb_ctrl.vvp is missing (make)" >&2; exit 1; }
cd "$SIGNOFF_DIR"
export ROOT=$root

bash "$root/bench/spiceinit.sh" .

# deck NAME BENCH [EXTRA]: the corner's header and cells, the bench deck, and extra control lines
deck() {
  {
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".option method=gear reltol=1e-4"
    grep -v '^\.end$' "$root/bench/$2"
    [ -n "${3:-}" ] && printf '.control\n%s\n.endc\n' "$3"
    echo ".end"
  } > "$1.sp"
}
deck fit model_fit.sp
deck dac dac.sp "wrdata fit_dac.dat vid"
deck powerup powerup.sp
deck startup startup.sp

# the four runs at once, one thread each
for run in fit dac powerup startup; do
  (ngspice -b $run.sp > $run.log 2>&1; echo $? > $run.rc) &
done
wait
for run in fit dac powerup startup; do
  rc=$(cat $run.rc)
  if [ "$rc" != 0 ] || grep -q -i '^error\|fatal' $run.log; then
    echo "model: the $run run failed (rc $rc, $SIGNOFF_DIR/$run.log)" >&2
    grep -i -m5 'error\|fatal' $run.log >&2 || true
    exit 1
  fi
done

thr=$(awk '/^thr_pct = / { v = $3 } END { print v }' startup.log)
[ -n "$thr" ] || { echo "model: the startup run printed no thr_pct" >&2; exit 1; }
python3 "$root/bench/model_fit.py" . "$SIGNOFF_VDD" "$SIGNOFF_VDDD" "$SIGNOFF_TEMP" "$thr"

iverilog -g2012 -I . -o model.vvp "$root/rtl/stb_ctrl.sv" "$root/model/stb_model.sv" "$root/tb/stb_clock.sv" \
  "$root/tb/stb_model_powerup.sv"
vvp -n model.vvp +vdd="$SIGNOFF_VDD" +vddd="$SIGNOFF_VDDD" +temp="$SIGNOFF_TEMP" > model.log 2>&1 ||
  { cat model.log >&2; echo "model: the model run failed" >&2; exit 1; }
grep '^model_' model.log

# the transistors' figures, and the disagreement of the settled current, output by output
awk '
  FNR == 1 { file++ }
  file == 1 && /^iout_ua = / { t[nt++] = $3 }
  file == 1 && /^(t_valid_us|code) = / { print }
  file == 2 && /^model_iout_ua = / { m[nm++] = $3 }
  END {
    if (nt != 4 || nm != 4) { print "model: expected four outputs from each run, got " nt " and " nm > "/dev/stderr"; exit 1 }
    worst = 0
    for (k = 0; k < 4; k++) {
      print "iout_ua = " t[k]
      e = (m[k] - t[k]) / t[k] * 100
      if (e < 0) e = -e
      if (e > worst) worst = e
    }
    printf "error_pct = %.4f\n", worst
  }' powerup.log model.log
