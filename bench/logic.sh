#!/usr/bin/env bash
# logic: the trim logic's self-checking bench around the model and its reset test, both in Icarus
# signoff command bench (no corners). Extra arguments go to the model bench as plusargs, e.g. +seed=7.
set -euo pipefail
root=$(pwd)
for t in iverilog vvp timeout awk; do
  command -v $t >/dev/null || { echo "logic: missing tool: $t" >&2; exit 1; }
done
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# compile from source
iverilog -g2012 -o "$work/logic.vvp" "$root/rtl/stb_ctrl.sv" "$root/model/stb_model.sv" \
  "$root/tb/stb_clock.sv" "$root/tb/stb_logic_bench.sv" > "$work/logic_compile.log" 2>&1 ||
  { cat "$work/logic_compile.log" >&2; echo "logic: the model bench does not compile" >&2; exit 1; }
iverilog -g2012 -o "$work/reset.vvp" "$root/rtl/stb_ctrl.sv" "$root/tb/stb_clock.sv" "$root/tb/stb_ctrl_reset.sv" \
  > "$work/reset_compile.log" 2>&1 ||
  { cat "$work/reset_compile.log" >&2; echo "logic: the reset test does not compile" >&2; exit 1; }

# the model bench in two halves, one process each, then the reset test
sim() {
  local name=$1
  shift
  set +e
  timeout 600 vvp -n "$@" > "$work/$name.log" 2>&1
  echo $? > "$work/$name.rc"
  set -e
}
sim half1 "$work/logic.vvp" +half=1 "$@" &
sim half2 "$work/logic.vvp" +half=2 "$@" &
wait
sim reset "$work/reset.vvp"

for name in half1 half2 reset; do
  rc=$(cat "$work/$name.rc")
  if [ "$rc" != 0 ]; then
    [ "$rc" = 124 ] && why="timed out after 600 s" || why="exit $rc"
    tail -n 20 "$work/$name.log" >&2
    echo "logic: the $name run failed ($why, $work/$name.log)" >&2
    exit 1
  fi
done

grep -h '^miss: ' "$work/half1.log" "$work/half2.log" "$work/reset.log" || true

# each half prints each figure once; a missing one fails the bench
awk '
  FNR == 1 { file++ }
  / = / && $2 == "=" && $3 ~ /^-?[0-9.]+$/ { seen[file, $1]++; value[file, $1] = $3 }
  function need(f, name) {
    if (seen[f, name] != 1) {
      printf "logic: %s printed %d times in run %d\n", name, seen[f, name], f > "/dev/stderr"
      bad = 1
    }
    return value[f, name]
  }
  END {
    for (f = 1; f <= 2; f++) {
      failures += need(f, "failures"); cases += need(f, "cases"); retries += need(f, "retries")
      t = need(f, "t_valid_max_us") + 0; if (t > tmax) tmax = t
      t = need(f, "t_valid_retry_max_us") + 0; if (t > rmax) rmax = t
    }
    x = need(3, "x_after_reset"); samples = need(3, "reset_samples")
    if (bad) exit 1
    printf "failures = %d\ncases = %d\nretries = %d\n", failures, cases, retries
    printf "t_valid_max_us = %.3f\nt_valid_retry_max_us = %.3f\n", tmax, rmax
    printf "x_after_reset = %d\nreset_samples = %d\n", x, samples
  }' "$work/half1.log" "$work/half2.log" "$work/reset.log"
