#!/usr/bin/env bash
# Tests of the project's own measurements in the bench decks (not of signoff's checks): each case runs a
# bench deck on a behavioural stand-in of stb_analog with known answers (tests/cases/fake_*.spice and a case
# file of parameters), at the typical corner, and compares the figures that the deck prints.
#   expect BENCH CASE FAKE FIGURE#N VALUE TOL   the N-th value printed under FIGURE lies within TOL of VALUE
#   mustfail BENCH CASE FAKE FIGURE#N           the deck must print no value as the N-th FIGURE (no answer),
#                                               and ngspice must say why
# Usage: tests/meas/run.sh   (from the project's root, after `make`: the transient cases need the logic)
set -u
root=$(pwd)
[ -f "$root/bench/powerup.sp" ] || { echo "run from the project's root" >&2; exit 2; }
command -v ngspice >/dev/null || { echo "FAIL: ngspice is missing" >&2; exit 1; }
[ -f "$root/build/rtl/stb_ctrl.vvp" ] || { echo "FAIL: build/rtl/stb_ctrl.vvp is missing (run make)" >&2; exit 1; }
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$pdk/libs.tech/ngspice/models
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
bash "$root/bench/spiceinit.sh" "$work" || { echo "FAIL: no .spiceinit" >&2; exit 1; }

fails=0; runs=0
declare -A out_of
# inline the bench's shared parts (bench/*.inc, which may include each other), so that $ROOT in them is replaced too
inline() {
  local line
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ $line =~ ^\.include\ \$ROOT/(bench/[a-z_]+\.inc)$ ]]; then
      # a missing part stays an include, which ngspice then fails on
      if [ -f "$root/${BASH_REMATCH[1]}" ]; then inline < "$root/${BASH_REMATCH[1]}"; else printf '%s\n' "$line"; fi
    else
      printf '%s\n' "$line"
    fi
  done
}
# run BENCH CASE FAKE: the deck's output, cached per (bench, case)
run() {
  local bench=$1 case=$2 fake=$3 key="$1/$2"
  [ -n "${out_of[$key]+x}" ] && return 0
  local deck="$work/${bench}_${case}.sp"
  {
    echo "* $bench on $fake with $case"
    echo ".lib $models/cornerMOSlv.lib mos_tt"
    echo ".lib $models/cornerRES.lib res_typ"
    echo ".lib $models/cornerCAP.lib cap_typ"
    echo ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".temp 27"
    echo ".param vdd=1.2 vddd=1.2"
    echo ".include $root/tests/cases/$case.param"
    inline < "$root/bench/$bench.sp" |
      sed -e "s#^\.include \$ROOT/spice/stb_analog.spice#.include $root/tests/cases/$fake.spice#" \
          -e "s#^\.include \$ROOT/build/netlist/stb_analog_vos.spice#.include $root/tests/cases/$fake.spice#" \
          -e "s#\$ROOT#$root#g" -e '1d'
  } > "$deck"
  grep -q "tests/cases/$fake.spice" "$deck" || { echo "FAIL $key: the deck does not include the macro as expected"; fails=$((fails+1)); out_of[$key]=""; return 0; }
  out_of[$key]=$(cd "$work" && timeout 600 ngspice -b "$deck" 2>&1)
  runs=$((runs+1))
}
value() {  # value KEY FIGURE N
  printf '%s\n' "${out_of[$1]}" | awk -v f="$2" -v n="$3" '$1==f && $2=="=" {k++; if (k==n) {print $3; exit}}'
}
expect() {
  local bench=$1 case=$2 fake=$3 fig=${4%#*} n=${4#*#} want=$5 tol=$6
  [ "$n" = "$4" ] && n=1
  run "$bench" "$case" "$fake"
  local got; got=$(value "$bench/$case" "$fig" "$n")
  if [ -z "$got" ] || ! awk -v g="$got" -v w="$want" -v t="$tol" 'BEGIN{d=g-w; if (d<0) d=-d; exit !(g==g+0 && d<=t)}'; then
    echo "FAIL $bench/$case: $fig#$n = '${got}', expected $want +- $tol"; fails=$((fails+1))
  else
    echo "ok   $bench/$case: $fig#$n = $got (expected $want +- $tol)"
  fi
}
mustfail() {
  local bench=$1 case=$2 fake=$3 fig=${4%#*} n=${4#*#}
  [ "$n" = "$4" ] && n=1
  run "$bench" "$case" "$fake"
  local got; got=$(value "$bench/$case" "$fig" "$n")
  if [ -n "$got" ] && printf '%s' "$got" | grep -Eq '^[-+0-9.eE]+$'; then
    echo "FAIL $bench/$case: $fig#$n = $got was printed, but the case has no answer"; fails=$((fails+1))
  elif ! printf '%s\n' "${out_of[$bench/$case]}" | grep -Eqi 'error|failed|out of interval'; then
    echo "FAIL $bench/$case: no answer for $fig#$n, but ngspice said nothing of it"; fails=$((fails+1))
  else
    echo "ok   $bench/$case: no answer for $fig#$n, and ngspice says so"
  fi
}

while read -r kind rest; do
  case "$kind" in ""|"#"*) continue;; esac
  # shellcheck disable=SC2086
  $kind $rest
done <<'CASES'
# dac: the largest step, the smallest step, the smaller reach, the search unit's shift (in mean LSB)
expect dac meas_dc_a fake_dc lsb_mv 1.2 0.002
expect dac meas_dc_a fake_dc lsb_min_mv 1.0 0.002
expect dac meas_dc_a fake_dc range_mv 15.5 0.002
expect dac meas_dc_a fake_dc srch_shift_lsb 0.49679 0.0005
expect dac meas_dc_srch fake_dc srch_shift_lsb -0.49679 0.0005
expect dac meas_dc_a fake_dc offset_zero_mv -2.15 0.002
expect dac meas_dc_b fake_dc lsb_mv 1.3 0.002
expect dac meas_dc_b fake_dc lsb_min_mv 1.0 0.002
expect dac meas_dc_b fake_dc range_mv 15.5 0.002
expect dac meas_dc_b fake_dc srch_shift_lsb 0.49521 0.0005
expect dac meas_dc_b fake_dc offset_zero_mv -2.35 0.002
# drift: the bench-side search's code, and the box drift of each output
expect drift meas_dc_a fake_dc code 18 0
expect drift meas_dc_a fake_dc tc_ppm#1 99.845 0.05
expect drift meas_dc_a fake_dc tc_ppm#2 150.35 0.05
expect drift meas_dc_a fake_dc tc_ppm#3 4.2347 0.01
expect drift meas_dc_a fake_dc tc_ppm#4 49.961 0.05
expect drift meas_dc_b fake_dc code 13 0
expect drift meas_dc_b fake_dc tc_ppm#1 0 0.01
expect drift meas_dc_b fake_dc tc_ppm#2 49.961 0.05
expect drift meas_dc_b fake_dc tc_ppm#3 99.845 0.05
expect drift meas_dc_b fake_dc tc_ppm#4 150.35 0.05
# line: (max - min) over the value at the corner's vdd
expect line meas_dc_a fake_dc code 18 0
expect line meas_dc_a fake_dc dev_pct#1 1.2 0.002
expect line meas_dc_a fake_dc dev_pct#2 0.48 0.002
expect line meas_dc_a fake_dc dev_pct#3 0.24 0.002
expect line meas_dc_a fake_dc dev_pct#4 0 0.0005
expect line meas_dc_b fake_dc dev_pct#1 0 0.0005
expect line meas_dc_b fake_dc dev_pct#4 1.2 0.002
# compliance: (max - min) over the mean of the 0.1 .. 0.7 V sweep
expect compliance meas_cmp_a fake_dc dev_pct#1 0.6 0.001
expect compliance meas_cmp_a fake_dc dev_pct#2 1.2 0.001
expect compliance meas_cmp_a fake_dc dev_pct#3 0.3 0.001
expect compliance meas_cmp_a fake_dc dev_pct#4 0 0.0005
expect compliance meas_cmp_b fake_dc dev_pct#1 0 0.0005
expect compliance meas_cmp_b fake_dc dev_pct#3 1.2 0.001
# match: (max - min) over the mean, the extremes in two orders
expect match meas_match_a fake_dc spread_pct 1.99750 0.0005
expect match meas_match_b fake_dc spread_pct 1.99750 0.0005
# the dead cases: a DAC with no steps, a dead output between two live ones, outputs all zero
mustfail dac meas_dc_dead fake_dc srch_shift_lsb
expect drift meas_dc_dead fake_dc tc_ppm#2 150.35 0.05
mustfail drift meas_dc_dead fake_dc tc_ppm#3
expect drift meas_dc_dead fake_dc tc_ppm#4 49.961 0.05
mustfail line meas_dc_dead fake_dc dev_pct#3
expect line meas_dc_dead fake_dc dev_pct#4 0 0.0005
mustfail compliance meas_dc_dead fake_dc dev_pct#3
expect compliance meas_dc_dead fake_dc dev_pct#4 0 0.0005
mustfail match meas_match_dead fake_dc spread_pct
# spread: each output at the code nearest the balance (srch 0), the balance met from above and from below
expect spread meas_spread_a fake_dc code 18 0
expect spread meas_spread_a fake_dc vres_mv 0.35 0.001
expect spread meas_spread_a fake_dc iout_ua#1 1.02 0.0005
expect spread meas_spread_a fake_dc iout_ua#2 1.0302 0.0005
expect spread meas_spread_a fake_dc iout_ua#3 1.0098 0.0005
expect spread meas_spread_a fake_dc iout_ua#4 1.0251 0.0005
expect spread meas_spread_b fake_dc code 14 0
expect spread meas_spread_b fake_dc vres_mv -0.4 0.001
expect spread meas_spread_b fake_dc iout_ua#1 1.0296 0.0005
expect spread meas_spread_b fake_dc iout_ua#2 1.0452 0.0005
expect spread meas_spread_b fake_dc iout_ua#3 1.0504 0.0005
expect spread meas_spread_b fake_dc iout_ua#4 1.04 0.0005
# a DAC with no steps never crosses the balance, so no code trims the offset and no output is read
mustfail spread meas_dc_dead fake_dc iout_ua
# loop: Middlebrook's T from the two injections; case B has the driver's impedance equal to the load's
expect loop meas_loop_a fake_loop t_dc_db 40.0 0.01
expect loop meas_loop_a fake_loop ph_dc_deg 0 0.5
expect loop meas_loop_a fake_loop ugf_khz 62.476 0.2
expect loop meas_loop_a fake_loop pm_deg 39.59 0.2
expect loop meas_loop_b fake_loop t_dc_db 40.0 0.01
expect loop meas_loop_b fake_loop ugf_khz 62.476 0.2
expect loop meas_loop_b fake_loop pm_deg 39.59 0.2
mustfail loop meas_loop_dead fake_loop ugf_khz
mustfail loop meas_loop_dead fake_loop pm_deg
# dacloop: the step response's overshoot (the extreme in the step's direction, both signs), its size, settling
expect dacloop meas_loop_a fake_loop overshoot_pct 44.434 0.05
expect dacloop meas_loop_a fake_loop step_mv 1.0 0.001
expect dacloop meas_loop_a fake_loop settle_us 11.234 0.02
expect dacloop meas_loop_b fake_loop overshoot_pct 16.303 0.05
expect dacloop meas_loop_b fake_loop step_mv -2.0 0.002
expect dacloop meas_loop_b fake_loop settle_us 6.4275 0.02
mustfail dacloop meas_loop_dead fake_loop overshoot_pct
# powerup: the logic runs for real (Icarus); rst_n rises at 10.0 us, valid 25.5 us later (the RTL's count: 2 sync +
# 4 WAIT + HOLD + 15 SAR + 2 CLOSE + 2 SETTLE cycles, on the edges of a clock that starts at 0.5 us)
expect powerup meas_tran_a fake_tran t_valid_us 25.5 0.05
expect powerup meas_tran_a fake_tran t_settle_us 13.149 0.05
expect powerup meas_tran_a fake_tran iout_ua#1 1.0 0.001
expect powerup meas_tran_a fake_tran iout_ua#4 1.0 0.001
expect powerup meas_tran_a fake_tran idd_ua 6.0 0.01
expect powerup meas_tran_a fake_tran code 18 0
expect powerup meas_tran_b fake_tran t_settle_us 15.451 0.05
expect powerup meas_tran_b fake_tran idd_ua 3.0 0.01
expect powerup meas_tran_b fake_tran code 12 0
mustfail powerup meas_tran_dead fake_tran t_valid_us
# trim: untrimmed offset at the DAC's zero (sign kept), trimmed offset (magnitude) in VALID
expect trim meas_tran_a fake_tran offset_untrimmed_mv -2.35 0.002
expect trim meas_tran_a fake_tran offset_mv 0.15 0.002
expect trim meas_tran_a fake_tran code 18 0
expect trim meas_tran_b fake_tran offset_untrimmed_mv 3.4 0.002
expect trim meas_tran_b fake_tran offset_mv 0.1 0.002
expect trim meas_tran_b fake_tran code 12 0
mustfail trim meas_tran_dead fake_tran offset_mv
# trim_powerup: rst_n rises as vdd crosses 1.08 V (10.0 us at tt), the first clock edge 0.95 us later; valid 26
# edges after it (as in powerup), so 25.95 us; the trimmed offset (magnitude) in VALID
expect trim_powerup meas_tran_a fake_tran t_valid_us 25.95 0.05
expect trim_powerup meas_tran_a fake_tran offset_mv 0.15 0.002
expect trim_powerup meas_tran_a fake_tran code 18 0
expect trim_powerup meas_tran_b fake_tran offset_mv 0.1 0.002
expect trim_powerup meas_tran_b fake_tran code 12 0
mustfail trim_powerup meas_tran_dead fake_tran offset_mv
# trim_offset: an offset of +6.2 mV trimmed to code 9 in one search; +15.2 mV ends on code 0, which the range trial
# keeps (valid 3 edges later, 28.95 us); +20 mV lies beyond the reach: range trial, retry, code 0 again, valid 24 edges
# after the first search's 25.95 us; the offset left (magnitude) in VALID; the outputs within 1% (output 1 lags
# the stand-in core's start)
expect trim_offset meas_vos_a fake_tran_vos code 9 0
expect trim_offset meas_vos_a fake_tran_vos offset_mv 0.3 0.002
expect trim_offset meas_vos_a fake_tran_vos searches 1 0
expect trim_offset meas_vos_a fake_tran_vos t_valid_us 25.95 0.05
expect trim_offset meas_vos_a fake_tran_vos t_settle_us 13.149 0.05
expect trim_offset meas_vos_edge fake_tran_vos code 0 0
expect trim_offset meas_vos_edge fake_tran_vos offset_mv 0.3 0.002
expect trim_offset meas_vos_edge fake_tran_vos searches 1 0
expect trim_offset meas_vos_edge fake_tran_vos t_valid_us 28.95 0.05
expect trim_offset meas_vos_edge fake_tran_vos t_settle_us 8.543 0.05
expect trim_offset meas_vos_rail fake_tran_vos code 0 0
expect trim_offset meas_vos_rail fake_tran_vos offset_mv 4.5 0.002
expect trim_offset meas_vos_rail fake_tran_vos searches 2 0
expect trim_offset meas_vos_rail fake_tran_vos t_valid_us 49.95 0.05
expect trim_offset meas_vos_rail fake_tran_vos t_settle_us 13.149 0.05
mustfail trim_offset meas_tran_dead fake_tran_vos t_settle_us
mustfail trim_offset meas_tran_dead fake_tran_vos offset_mv
# collapse: recovery of the slowest output from the release of pg
expect collapse meas_tran_a fake_tran t_recover_us 11.65 0.05
expect collapse meas_tran_b fake_tran t_recover_us 13.21 0.05
expect collapse meas_tran_a fake_tran code_after 18 0
mustfail collapse meas_tran_dead fake_tran t_recover_us
# order: the stand-in's core runs once vdd passes 1.0 V, 0.67 us before vdd reaches 1.08 V on each ramp; valid 26
# edges after core_ok first rises (24.5 us from 30.0 us), 2 sync + 17 SETTLE edges after it rises again (16.5 us from
# 94.0 us); the slowest output's 1% settling is TAU1 ln(100) from the start, as in powerup
expect order meas_tran_a fake_tran t_valid_late_us 24.5 0.05
expect order meas_tran_a fake_tran t_settle_late_us 13.149 0.05
expect order meas_tran_a fake_tran t_valid_cycle_us 16.5 0.05
expect order meas_tran_a fake_tran t_settle_cycle_us 13.149 0.05
expect order meas_tran_a fake_tran code_kept 1 0
expect order meas_tran_a fake_tran code_after 18 0
expect order meas_tran_a fake_tran t_valid_us#2 16.5 0.05
expect order meas_tran_b fake_tran t_settle_late_us 15.451 0.05
expect order meas_tran_b fake_tran t_settle_us#2 15.451 0.05
expect order meas_tran_b fake_tran code_kept 1 0
mustfail order meas_tran_dead fake_tran t_valid_late_us
# core: ipt (a replica of MP on the stand-in's va and pb, which carries the stand-in's forced current) at 0 and
# 85 C and their ratio, output 0 at both ends
expect core meas_core_a fake_core ipt_0c_ua 0.446 0.0005
expect core meas_core_a fake_core ipt_85c_ua 0.616 0.0005
expect core meas_core_a fake_core ipt_ratio 1.381166 0.0005
expect core meas_core_a fake_core iout_0c_ua 0.9973 0.0002
expect core meas_core_a fake_core iout_85c_ua 1.0058 0.0002
expect core meas_core_b fake_core ipt_0c_ua 0.4216 0.0005
expect core meas_core_b fake_core ipt_85c_ua 0.3536 0.0005
expect core meas_core_b fake_core ipt_ratio 0.838710 0.0005
mustfail core meas_core_off fake_core ipt_ratio
# startup: M4's final current (a replica of M4 on the stand-in's va), the replica's current where n1 falls and its share,
# the injector on and off. The replica is a kit NMOS diode (W = 3u, L = 6u, tt, 27 C); its currents at the sweep
# points either side of the stand-in's trip (a separate op of that device alone): 1066.97 and 1082.77 nA at 0.300
# and 0.301 V, 151.483 and 155.329 nA at 0.200 and 0.201 V; the trip lies midway, so the answer is their mean.
expect startup meas_core_a fake_core m4_final_na 500 0.05
expect startup meas_core_a fake_core thr_na 1074.87 0.5
expect startup meas_core_a fake_core thr_pct 214.97 0.12
expect startup meas_core_a fake_core inj_ua 2.5 0.001
expect startup meas_core_a fake_core inj_off_pa 3 0.01
expect startup meas_core_b fake_core m4_final_na 400 0.05
expect startup meas_core_b fake_core thr_na 153.41 0.05
expect startup meas_core_b fake_core thr_pct 38.353 0.02
expect startup meas_core_b fake_core inj_ua 1.5 0.001
expect startup meas_core_b fake_core inj_off_pa 0.5 0.01
mustfail startup meas_core_dead fake_core thr_pct
# noise: the input-referred thermal noise of RN over 10 kHz to 200 kHz at 27 C, sqrt(4 k T RN (200k - 10k)),
# and its density at 1 kHz, sqrt(4 k T RN); three times the total in mV
expect noise meas_noise_a fake_noise vn_rms_uv 17.747 0.09
expect noise meas_noise_a fake_noise vn3_mv 0.053240 0.0003
expect noise meas_noise_a fake_noise vn_1k_nv 40.714 0.05
expect noise meas_noise_b fake_noise vn_rms_uv 35.493 0.18
expect noise meas_noise_b fake_noise vn_1k_nv 81.428 0.1
mustfail noise meas_noise_dead fake_noise vn_rms_uv
CASES

echo "$runs deck runs, $fails failures"
[ "$fails" -eq 0 ]
