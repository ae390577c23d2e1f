#!/usr/bin/env bash
# Tests of layout/rule_margins.py on the layouts of known answer from tests/cases/rule_cases.py
# Usage: tests/rules/run.sh   (from the project's root)
set -u
root=$(pwd)
[ -f "$root/layout/rule_margins.py" ] || { echo "run from the project's root" >&2; exit 2; }
py=${KLAYOUT_PY:-${PYTHON_EXE:-python3}}
"$py" -c 'import klayout.db' 2>/dev/null || { echo "FAIL: $py has no klayout module" >&2; exit 1; }

cases=build/rules/cases
rm -rf "$cases"
"$py" tests/cases/rule_cases.py "$cases" || { echo "FAIL: the case writer failed" >&2; exit 1; }
tol=0.002
fails=0; runs=0

# judge CASE EXIT_WANTED EXIT_GOT OUTPUT EXPECTATION...
judge() {
  local case=$1 want=$2 rc=$3 out=$4 item name value got
  shift 4
  local errors=() shown=()
  [ "$rc" = "$want" ] || errors+=("exit $rc, expected $want")
  for item in "$@"; do
    if [[ $item =~ ^([a-z0-9_]+)=(-?[0-9.]+)$ ]]; then
      name=${BASH_REMATCH[1]}; value=${BASH_REMATCH[2]}
      got=$(printf '%s\n' "$out" | awk -v n="$name" '$1==n && $2=="=" {print $3; exit}')
      if [ -n "$got" ] && awk -v g="$got" -v w="$value" -v t="$tol" 'BEGIN{d=g-w; if (d<0) d=-d; exit !(g==g+0 && d<=t)}'; then
        shown+=("$name = $got")
      else
        errors+=("$name = '$got', expected $value +- $tol")
      fi
    elif [[ $item =~ ^!([a-z0-9_]+)$ ]]; then
      name=${BASH_REMATCH[1]}
      printf '%s\n' "$out" | grep -q "^$name = " && errors+=("$name printed, expected none")
    else
      printf '%s\n' "$out" | grep -Fxq -- "$item" || errors+=("no line '$item'")
    fi
  done
  runs=$((runs+1))
  if [ ${#errors[@]} -gt 0 ]; then
    fails=$((fails+1))
    echo "FAIL $case: $(printf '%s; ' "${errors[@]}" | sed 's/; $//')"
  else
    local text=""
    for item in "${shown[@]}"; do text+=", $item"; done
    echo "ok   $case: exit $rc$text"
  fi
}

# check CASE EXIT [NAME=VALUE ...] [!NAME ...] ['LINE' ...] runs the script on CASE.gds (top cell CASE).
# It must exit with EXIT, print each NAME within $tol um of VALUE, print no !NAME, and print each LINE whole.
check() {
  local case=$1 want=$2 out rc
  shift 2
  out=$("$py" layout/rule_margins.py "$cases/$case.gds" "$case" 2>/dev/null); rc=$?
  judge "$case" "$want" "$rc" "$out" "$@"
}

# refuse CASE [ARGUMENT ...] must exit with 2 and print no figure
refuse() {
  local case=$1 out rc
  shift
  out=$("$py" layout/rule_margins.py "$@" 2>/dev/null); rc=$?
  printf '%s\n' "$out" | grep -q ' = ' && rc="$rc with figures"
  judge "$case" 2 "$rc" "$out"
}

# the lines that Metal1's cases print
m1e='spacing_rule_metal1: M1.e, 0.22 um beside lines wider than 0.3 um over a run above 1 um'
m1f='spacing_rule_metal1: M1.f, 0.6 um beside lines wider than 10 um over a run above 10 um'
m1none='spacing_metal1_e: no space under 2.22 um beside a line wider than 0.3 um over a run above 1 um'

# LU.b
check lub_pass 0 lub_max_um=19 lub_margin_um=1
check lub_fail 1 lub_max_um=21 lub_margin_um=-1
check lub_at_limit 0 lub_max_um=20 lub_margin_um=0
check lub_diagonal 0 lub_max_um=17.692 lub_margin_um=2.308
check lub_far_end 1 lub_max_um=22 lub_margin_um=-2
check lub_two_worse_first 0 lub_max_um=19
check lub_two_worse_last 0 lub_max_um=19
check lub_near_tie_first 0 lub_max_um=6
check lub_near_tie_last 0 lub_max_um=6
check lub_nwell_p 1 lub_max_um=26
check lub_subcell 0 lub_max_um=19
check lub_subcell_turned 1 lub_max_um=25
check lub_blocked 0 'lub: no N+ outside a well' '!lub_max_um' '!lub_margin_um'
check lub_no_tie 1 'lub: N+ outside a well and no substrate tie' '!lub_max_um'
check lub_no_nplus 0 'lub: no N+ outside a well' '!lub_max_um' "$m1none" \
  'spacing_metal2: no metal2 shapes' 'spacing_topmetal2: no topmetal2 shapes'

# M1.e and M1.f
check m1e_fail 1 spacing_um_metal1_e=0.21 spacing_margin_um_metal1_e=-0.01 spacing_margin_um_metal1=-0.01 "$m1e" \
  'spacing_metal1_f: no line wider than 10 um' '!lub_max_um'
check m1e_pass 0 spacing_um_metal1_e=0.23 spacing_margin_um_metal1_e=0.01 spacing_margin_um_metal1=0.01 "$m1e"
check m1e_at_rule 0 spacing_um_metal1_e=0.22 spacing_margin_um_metal1=0
check m1e_run_under 0 "$m1none" '!spacing_um_metal1_e' '!spacing_margin_um_metal1'
check m1e_run_at 0 "$m1none" '!spacing_um_metal1_e' '!spacing_margin_um_metal1'
check m1e_run_over 1 spacing_um_metal1_e=0.2 spacing_margin_um_metal1=-0.02
check m1e_narrow 0 'spacing_metal1_e: no line wider than 0.3 um' '!spacing_margin_um_metal1'
check m1e_width_over 1 spacing_um_metal1_e=0.19 spacing_margin_um_metal1=-0.03
check m1e_both_wide 1 spacing_um_metal1_e=0.21 spacing_margin_um_metal1=-0.01
check m1e_notch 1 spacing_um_metal1_e=0.21 spacing_margin_um_metal1=-0.01
check m1e_two_worse_first 0 spacing_um_metal1_e=0.23 spacing_margin_um_metal1=0.01
check m1e_two_worse_last 0 spacing_um_metal1_e=0.23 spacing_margin_um_metal1=0.01
check m1f_fail 1 spacing_um_metal1_f=0.55 spacing_margin_um_metal1_f=-0.05 spacing_um_metal1_e=0.55 \
  spacing_margin_um_metal1_e=0.33 spacing_margin_um_metal1=-0.05 "$m1f"
check m1f_pass 0 spacing_um_metal1_f=0.65 spacing_margin_um_metal1=0.05 "$m1f"
check m1f_run_under 0 '!spacing_um_metal1_f' spacing_um_metal1_e=0.5 spacing_margin_um_metal1=0.28 "$m1e" \
  'spacing_metal1_f: no space under 2.6 um beside a line wider than 10 um over a run above 10 um'
check m1f_narrow 0 'spacing_metal1_f: no line wider than 10 um' spacing_um_metal1_e=0.5 spacing_margin_um_metal1=0.28

# M2.e to M5.f
for n in 2 3 4 5; do
  m=metal$n
  e="spacing_rule_$m: M$n.e, 0.24 um beside lines wider than 0.39 um over a run above 1 um"
  f="spacing_rule_$m: M$n.f, 0.6 um beside lines wider than 10 um over a run above 10 um"
  none="spacing_${m}_e: no space under 2.24 um beside a line wider than 0.39 um over a run above 1 um"
  check m${n}e_fail 1 spacing_um_${m}_e=0.23 spacing_margin_um_${m}_e=-0.01 spacing_margin_um_$m=-0.01 "$e" \
    'spacing_metal1: no metal1 shapes'
  check m${n}e_pass 0 spacing_um_${m}_e=0.25 spacing_margin_um_$m=0.01 "$e"
  check m${n}e_at_rule 0 spacing_um_${m}_e=0.24 spacing_margin_um_$m=0
  check m${n}e_run_under 0 "$none" "!spacing_um_${m}_e" "!spacing_margin_um_$m"
  check m${n}e_run_at 0 "$none" "!spacing_um_${m}_e" "!spacing_margin_um_$m"
  check m${n}e_run_over 1 spacing_um_${m}_e=0.22 spacing_margin_um_$m=-0.02
  check m${n}e_narrow 0 "spacing_${m}_e: no line wider than 0.39 um" "!spacing_margin_um_$m"
  check m${n}e_width_over 1 spacing_um_${m}_e=0.21 spacing_margin_um_$m=-0.03
  check m${n}e_both_wide 1 spacing_um_${m}_e=0.23 spacing_margin_um_$m=-0.01
  check m${n}e_notch 1 spacing_um_${m}_e=0.23 spacing_margin_um_$m=-0.01
  check m${n}e_two_worse_first 0 spacing_um_${m}_e=0.25 spacing_margin_um_$m=0.01
  check m${n}e_two_worse_last 0 spacing_um_${m}_e=0.25 spacing_margin_um_$m=0.01
  check m${n}f_fail 1 spacing_um_${m}_f=0.55 spacing_margin_um_${m}_f=-0.05 spacing_margin_um_${m}_e=0.31 \
    spacing_margin_um_$m=-0.05 "$f"
  check m${n}f_pass 0 spacing_um_${m}_f=0.65 spacing_margin_um_$m=0.05 "$f"
  check m${n}f_run_under 0 "!spacing_um_${m}_f" spacing_um_${m}_e=0.5 spacing_margin_um_$m=0.26 "$e"
  check m${n}f_narrow 0 "spacing_${m}_f: no line wider than 10 um" spacing_margin_um_$m=0.26
done

# TM2.bR
tm2='spacing_rule_topmetal2: TM2.bR, 5 um beside lines wider than 5 um over a run above 50 um'
check tm2_fail 1 spacing_um_topmetal2_br=4.9 spacing_margin_um_topmetal2_br=-0.1 spacing_margin_um_topmetal2=-0.1 "$tm2"
check tm2_pass 0 spacing_um_topmetal2_br=5.1 spacing_margin_um_topmetal2=0.1 "$tm2"
check tm2_at_rule 0 spacing_um_topmetal2_br=5 spacing_margin_um_topmetal2=0
check tm2_run_under 0 '!spacing_um_topmetal2_br' \
  'spacing_topmetal2_br: no space under 7 um beside a line wider than 5 um over a run above 50 um'
check tm2_run_over 1 spacing_um_topmetal2_br=3 spacing_margin_um_topmetal2=-2
check tm2_narrow 0 'spacing_topmetal2_br: no line wider than 5 um outside IND' '!spacing_margin_um_topmetal2'
check tm2_in_ind 0 'spacing_topmetal2_br: no line wider than 5 um outside IND' '!spacing_margin_um_topmetal2'

# inputs that must be refused
refuse missing_file "$cases/absent.gds" absent
refuse garbled_file "$cases/garbled.gds" garbled
refuse truncated_file "$cases/truncated.gds" lub_pass
refuse missing_top "$cases/lub_pass.gds" no_such_cell
refuse no_arguments

echo "rule tests: $((runs-fails)) of $runs passed"
[ $fails -eq 0 ]
