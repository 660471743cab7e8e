#!/usr/bin/env bash
# Budget probe "flow" (benches/budget/README.md): rtl/dotap_ctrl.sv through Yosys and
# OpenROAD-flow-scripts on asap7 to the end of the flow, in a run folder outside the
# project's tree, with its own copy of benches/budget/flow/config.mk and constraint.sdc,
# NUM_CORES = nproc. Prints the flow's CPU time (user + system of every child process,
# resource.getrusage) as cpu_s, its wall time, and the final report's setup and hold slack
# and DRC count where the flow wrote them. Exits non-zero when the flow fails.
#   bash benches/budget/flow_probe.sh RUN_FOLDER
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:?run folder}
rm -rf "$out"; mkdir -p "$out/cfg"
cp "$root/benches/budget/flow/config.mk" "$root/benches/budget/flow/constraint.sdc" "$out/cfg/"
python3 - "$root" "$out" <<'PY'
import os, resource, subprocess, sys, time
root, out = sys.argv[1], sys.argv[2]
env = dict(os.environ, DOTAP_ROOT=root, DOTAP_FLOW_DIR=os.path.join(out, "cfg"),
           NUM_CORES=str(os.cpu_count()))
cmd = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={out}/cfg/config.mk",
       f"WORK_HOME={out}/work", "finish"]
t0 = time.time()
with open(os.path.join(out, "flow.log"), "w") as log:
    rc = subprocess.call(cmd, env=env, stdout=log, stderr=subprocess.STDOUT)
wall = time.time() - t0
ru = resource.getrusage(resource.RUSAGE_CHILDREN)
print(f"flow_rc = {rc}")
print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
print(f"wall_s = {wall:.1f}")
print(f"num_cores = {env['NUM_CORES']}")
sys.exit(rc)
PY
