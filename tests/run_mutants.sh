#!/usr/bin/env bash
# Mutation run of the controller's testbench: applies each deliberate test bug of
# tests/mutants/ to a copy of rtl/ (never to the product), runs rtl/tb/tb_dotap_ctrl.sv on
# the copy with Icarus, and counts the mutants that the testbench catches (failures > 0).
# Prints one line a mutant and "mutants caught = C of M"; exits 1 when the testbench fails on
# the unpatched controller or a mutant does not apply, 0 otherwise (a mutant that is not
# caught is a finding, listed, not an error of this script).
#   bash tests/run_mutants.sh [JOBS]        (default 2 at a time)
set -uo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-2}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
run_tb() {  # run_tb DIR: failures of the testbench on DIR/rtl
  local dir=$1
  iverilog -g2012 -o "$dir/tb.vvp" rtl/tb/tb_dotap_ctrl.sv "$dir/rtl/dotap_ctrl.sv" 2>"$dir/build.log" || { echo build; return; }
  timeout 600 vvp -n "$dir/tb.vvp" > "$dir/tb.log" 2>&1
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
  f=$(run_tb "$d")
  if [ -z "$f" ] || [ "$f" = build ]; then echo "$name no-result"; elif [ "$f" -gt 0 ]; then echo "$name caught failures=$f"; else echo "$name not-caught"; fi
}
export -f one run_tb; export work
ls tests/mutants/*.patch | xargs -P "$jobs" -I{} bash -c 'one {}' | sort > "$work/results"
cat "$work/results"
total=$(wc -l < "$work/results"); caught=$(grep -c ' caught ' "$work/results")
echo "mutants caught = $caught of $total"
grep -qE 'does-not-apply|no-result' "$work/results" && exit 1
exit 0
