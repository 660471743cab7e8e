#!/usr/bin/env bash
# The controller's elaboration checks: dotap_ctrl elaborated with its defaults must build,
# and with each parameter set below (out of range or unordered) must fail to build. The band
# codes are those of the ladder of 0..248 (issue 14: the park scan's sets are the ones of the
# 0..56 ladder times 4, the bound 56 -> 248; L_START's range and ACQ_STEP's are new sets).
# FAR_STEPS (a 5-bit count, 2..31): 1 and 32 must fail, the ends 2 and 31 must build.
# Prints one line a set and "elaboration checks: failures = N"; exits 1 on a failure.
#   bash rtl/tb/elab_checks.sh        (from the project root)
set -uo pipefail
cd "$(dirname "$0")/../.."
out=$(mktemp -d)
trap 'rm -rf "$out"' EXIT
fails=0
build() {  # build NAME PARAMS...: 0 when it elaborates
  local name=$1; shift
  local args=()
  for p in "$@"; do args+=("-Pdotap_ctrl.$p"); done
  iverilog -g2012 -s dotap_ctrl "${args[@]}" -o "$out/$name.vvp" rtl/dotap_ctrl.sv > "$out/$name.log" 2>&1
}
if build defaults; then echo "defaults: builds"; else echo "defaults: FAIL (does not build)"; cat "$out/defaults.log"; fails=$((fails + 1)); fi
for p in FAR_STEPS=2 FAR_STEPS=31; do
  if build "ok_$p" "$p"; then echo "$p: builds"; else echo "$p: FAIL (does not build)"; cat "$out/ok_$p.log"; fails=$((fails + 1)); fi
done
while read -r name params; do
  [ -z "$name" ] && continue
  # shellcheck disable=SC2086
  if build "$name" $params; then
    echo "$name ($params): FAIL (builds; the check should reject it)"; fails=$((fails + 1))
  elif grep -q "error" "$out/$name.log"; then
    echo "$name ($params): rejected"
  else
    echo "$name ($params): FAIL (no error message)"; fails=$((fails + 1))
  fi
done <<'SETS'
band_fast_negative BAND_FAST=-1
band_long_negative BAND_FAST=-2 BAND_LONG=-1
bands_unordered BAND_FAST=96
band_long_above_probe BAND_LONG=160
probe_above_248 PROBE=250
probe_negative PROBE=-3
probe_not_above_lstart PROBE=16 BAND_FAST=0 BAND_LONG=8
l_start_negative L_START=-1
l_start_above_248 L_START=249 PROBE=248
acq_step_zero ACQ_STEP=0
acq_step_above_248 ACQ_STEP=249
probe_reads_one PROBE_READS=1
probe_reads_eight PROBE_READS=8
share_wt_zero SHARE_WT=0
share_wt_sixteen SHARE_WT=16
share_depth_zero SHARE_DEPTH=0
share_depth_sixteen SHARE_DEPTH=16
retry_zero RETRY=0
trk_cnt_one TRK_CNT=1
trk_cnt_sixteen TRK_CNT=16
srch_in_zero SRCH_IN=0
srch_in_sixteen SRCH_IN=16
srch_cap_negative SRCH_CAP=-1
srch_cap_sixteen SRCH_CAP=16
far_steps_one FAR_STEPS=1
far_steps_thirty_two FAR_STEPS=32
SETS
echo "elaboration checks: failures = $fails"
[ "$fails" -eq 0 ]
