#!/usr/bin/env bash
# Tests of the datasheet script's reader (doc/plots/plot_datasheet.py) on run folders made here: a whole set reads,
# and a garbled, a short or a missing file stops the script with its name before any plot is drawn.
# Usage: tests/meas/plots.sh   (from the project's root; needs python3 only, as no case gets as far as matplotlib)
set -u
root=$(pwd)
[ -f "$root/doc/plots/plot_datasheet.py" ] || { echo "run from the project's root" >&2; exit 2; }
py=${PYTHON:-python3}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
fails=0

# a whole set: drift, dac and compliance at the three corners, compliance in its at-folders
make_set() {
  rm -rf "$work/spec" "$work/png"
  mkdir -p "$work/png"
  for corner in tt ss_cold ff_hot; do
    mkdir -p "$work/spec/drift/$corner" "$work/spec/dac/$corner" "$work/spec/compliance/${corner}_vdd_1.08"
    awk 'BEGIN { for (k = 0; k < 18; k++) { t = 5*k; i = 1e-6*(1 + 1e-4*(t - 27))
                 printf "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e\n", t, i, t, i, t, i, t, i } }' \
      > "$work/spec/drift/$corner/drift.dat"
    awk 'BEGIN { for (k = 0; k < 64; k++) printf "%.10e %.10e\n", k % 32, 1e-3*(k % 32 - 15.5 - 0.5*int(k/32)) }' \
      > "$work/spec/dac/$corner/dac.dat"
    awk 'BEGIN { for (k = 0; k < 61; k++) printf "%.10e %.10e\n", 0.1 + 0.01*k, 1e-6 }' \
      > "$work/spec/compliance/${corner}_vdd_1.08/compliance.dat"
  done
}

# the reader alone on a whole set
make_set
if out=$(cd "$root/doc/plots" && "$py" -B -c 'import sys, plot_datasheet as p; d = p.read_all([sys.argv[1]]);
assert len(d["dac"]["ss_cold"][1]) == 32 and abs(d["dac"]["tt"][2][16] - 0.0) < 1e-9, d["dac"]["tt"][2][16]
assert d["drift"]["ff_hot"][0][-1] == 85.0' "$work/spec" 2>&1); then
  echo "ok   whole set: read"
else
  echo "FAIL whole set: $out"; fails=$((fails+1))
fi

# mustfail NAME MESSAGE: the script on the broken set exits non-zero, names MESSAGE and writes no PNG
mustfail() {
  local out rc
  out=$("$py" "$root/doc/plots/plot_datasheet.py" --out "$work/png" "$work/spec" 2>&1); rc=$?
  if [ "$rc" -eq 0 ]; then
    echo "FAIL $1: the script exited 0"; fails=$((fails+1))
  elif ! printf '%s\n' "$out" | grep -qF -- "$2"; then
    echo "FAIL $1: expected '$2' in: $out"; fails=$((fails+1))
  elif [ -n "$(ls "$work/png")" ]; then
    echo "FAIL $1: a plot was written"; fails=$((fails+1))
  else
    echo "ok   $1: $out"
  fi
}

make_set
sed -i '7s/.*/ 6.0000000000e+00  -1.05e-02x/' "$work/spec/dac/ss_cold/dac.dat"
mustfail garbled "dac/ss_cold/dac.dat:7: not a number"

make_set
sed -i '3s/.*/ 1.0e+01 nan 1.0e+01 nan 1.0e+01 nan 1.0e+01 nan/' "$work/spec/drift/tt/drift.dat"
mustfail nan "drift/tt/drift.dat:3: not finite"

make_set
sed -i '4s/ [^ ]*$//' "$work/spec/compliance/ff_hot_vdd_1.08/compliance.dat"
mustfail column "compliance/ff_hot_vdd_1.08/compliance.dat:4: 1 columns, expected 2"

make_set
sed -i '$d' "$work/spec/drift/ff_hot/drift.dat"
mustfail short "drift/ff_hot/drift.dat: 17 lines, expected 18"

make_set
rm "$work/spec/drift/ss_cold/drift.dat"
mustfail missing "drift/ss_cold/drift.dat: missing"

make_set
rm -r "$work/spec/dac/ff_hot"
mustfail corner "0 run folders for corner ff_hot"

make_set
rm -r "$work/spec/compliance"
mustfail bench "no run of bench compliance"

echo "$fails failures"
[ "$fails" -eq 0 ]
