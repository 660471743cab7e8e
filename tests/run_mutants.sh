#!/usr/bin/env bash
# Mutation run of the controller's testbench: applies each deliberate test bug of
# tests/mutants/ to a copy of rtl/ (never to the product), runs rtl/tb/tb_dotap_ctrl.sv on
# the copy with Icarus, and counts the mutants that the testbench catches (failures > 0).
# First runs the controller's elaboration checks (rtl/tb/elab_checks.sh: out-of-range and
# unordered parameters must not build). Prints one line a mutant and "mutants caught = C of
# M"; exits 1 when the elaboration checks fail, the testbench fails on the unpatched
# controller, or a mutant does not apply, does not build or gives no result (each an error
# of this script, never a catch), 0 otherwise (a mutant that is not caught is a finding,
# listed, not an error of this script).
#   bash tests/run_mutants.sh [JOBS]        (default 2 at a time)
set -uo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-2}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
if ! bash rtl/tb/elab_checks.sh > "$work/elab.log" 2>&1; then cat "$work/elab.log"; echo "the elaboration checks fail"; exit 1; fi
tail -n 1 "$work/elab.log"
run_tb() {  # run_tb DIR [PLUSARG]: failures of the testbench on DIR/rtl
  local dir=$1 arg=${2:-}
  iverilog -g2012 -o "$dir/tb.vvp" rtl/tb/tb_dotap_ctrl.sv "$dir/rtl/dotap_ctrl.sv" 2>"$dir/build.log" || { echo build; return; }
  timeout 900 vvp -n "$dir/tb.vvp" $arg > "$dir/tb.log" 2>&1
  grep -m1 '^failures = ' "$dir/tb.log" | awk '{print $3}' || true
}
mkdir -p "$work/base"; cp -r rtl "$work/base/"
base=$(run_tb "$work/base")
if [ "$base" != "0" ]; then echo "the testbench fails on the unpatched controller (failures = ${base:-none})"; exit 1; fi
one() {
  local p=$1 name d f
  name=$(basename "$p" .patch); d="$work/$name"
  mkdir -p "$d"; cp -r rtl "$d/"
  if ! (cd "$d" && patch -s -p1 < "$OLDPWD/$p" > /dev/null); then echo "$name does-not-apply"; return; fi
  f=$(run_tb "$d" +first_fail)  # a mutant's run stops at its first failure
  if [ "$f" = build ]; then echo "$name does-not-build"; elif [ -z "$f" ]; then echo "$name no-result"; elif [ "$f" -gt 0 ]; then echo "$name caught failures=$f"; else echo "$name not-caught"; fi
}
export -f one run_tb; export work
ls tests/mutants/*.patch | xargs -P "$jobs" -I{} bash -c 'one {}' | sort > "$work/results"
cat "$work/results"
total=$(wc -l < "$work/results"); caught=$(grep -c ' caught ' "$work/results")
echo "mutants caught = $caught of $total"
grep -qE 'does-not-apply|does-not-build|no-result' "$work/results" && exit 1
exit 0
