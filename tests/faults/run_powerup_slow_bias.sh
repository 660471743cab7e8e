#!/usr/bin/env bash
# Deliberate-test-bug run of the power-up bench: applies tests/faults/powerup_slow_bias.patch
# (a slow bias; its first lines say that it is a deliberate test bug) to a copy of the
# project's tracked files (never to the product), builds the controller's co-simulation in
# the copy, runs the power-up bench there at one corner, and prints the bench's figures and
# the row powerup_bias's verdict. Not a signoff [[fault]].
# Exits 0 when powerup_bias fails on the copy (the bench sees the slow bias), 1 when the row
# is met, 2 when the run could not be judged (the patch does not apply, no figures).
#   bash tests/faults/run_powerup_slow_bias.sh RUN_FOLDER [CORNER]
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:?run folder}
corner=${2:-tt}
rm -rf "$out"
mkdir -p "$out/copy"
(cd "$root" && git ls-files -z | xargs -0 tar -cf -) | tar -xf - -C "$out/copy" || exit 2
cd "$out/copy" || exit 2
patch -s -p1 < "$root/tests/faults/powerup_slow_bias.patch" || { echo "the patch does not apply"; exit 2; }
grep -q 'CD2 vbn vss {500f\*cscale}' cells/bias.sp || { echo "the patch left cells/bias.sp unchanged"; exit 2; }
mkdir -p build/rtl
iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv || exit 2
signoff sim signoff/dotap.toml powerup --corner "$corner" -j 1 --out "$out/run" > "$out/sim.log" 2>&1
echo "signoff sim exit: $?"
cat "$out/sim.log"
line=$(grep -E '^row powerup_bias,' "$out/sim.log" | head -1)
if [ -z "$line" ]; then echo "powerup_bias: no verdict in the run's output"; exit 2; fi
echo "$line"
case "$line" in
  "row powerup_bias, met "*) echo "powerup_bias is met on the slow bias: not caught"; exit 1 ;;
  *) echo "powerup_bias is not met on the slow bias: caught"; exit 0 ;;
esac
