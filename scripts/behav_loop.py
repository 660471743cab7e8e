#!/usr/bin/env python3
"""Run the loop bench with behavioural stand-ins for some blocks, by hand, at one corner.

The loop is closed on the ideal blocks of benches/behav/ first; each block is then swapped
for its transistors in cells/ one at a time, keeping the loop locked. This script composes
that deck: the kit's models for the corner, the corner's parameters, the stand-ins named by
--behav (the rest from cells/), cells/vcdl.sp, cells/dotap.sp, the tree (benches/tree.sp or
the ideal one), the controller (benches/ctrl_cosim.inc, or a fixed stand-in with --fixed),
and the body of benches/loop.sp. It runs ngspice in build/behav/TAG/ and then
benches/loop_post.py on what the run wrote. It is a design bench, not part of sign-off.

    python3 scripts/behav_loop.py --behav all --fixed 0,0 --fin 4 --tag ideal
    python3 scripts/behav_loop.py --behav cp,pfd,vwin,mux8,div8,obuf,kit --fin 4 --tag line
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dly_cell", "bias", "cp", "pfd", "mux8", "div8", "obuf", "vwin"]
KIT_CELLS = ["DFFHQNx1_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


def kit_cells(names):
    """The kit's subcircuits of the given names, from its SPICE netlist (the .sp), M -> N."""
    text = (PDK / "netlist" / "asap7sc7p5t_28_R.sp").read_text(errors="replace")
    out, wanted = [], {n.lower() for n in names}
    for part in re.split(r"(?im)^(?=\.subckt\s)", text):
        head = part.split(None, 2)
        if len(head) > 1 and head[0].lower() == ".subckt":
            name = head[1].lower()
            if name in wanted or any(name.startswith("pm_" + w) for w in wanted):
                out.append(part[: part.lower().index(".ends") + 5] if ".ends" in part.lower() else part)
    # as signoff does: OSDI devices take the N prefix, and nfin sets the width
    text = "\n".join(out)
    text = re.sub(r"(?m)^[Mm](\S+)", r"N\1", text)
    return re.sub(r"(?i)\s+W=\S+", "", text)


def corner(name):
    limits = tomllib.loads((ROOT / "signoff" / "dotap.limits.toml").read_text())
    for one in limits["corner"]:
        if one["name"] == name:
            return one
    sys.exit(f"no corner {name}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--behav", default="all", help="comma list of stand-ins, or all, or none")
    parser.add_argument("--fixed", help="band code and tap, e.g. 8,3: a fixed controller instead of the RTL")
    parser.add_argument("--ideal-tree", action="store_true")
    parser.add_argument("--vcdl", default="cells/vcdl.sp")
    parser.add_argument("--fin", type=float, default=4.0)
    parser.add_argument("--tree", type=float, default=200)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tstop-ns", type=float)
    parser.add_argument("--set", action="append", default=[], help="extra .param NAME=VALUE")
    parser.add_argument("--tag", default="behav")
    args = parser.parse_args()

    behav = BLOCKS + ["kit"] if args.behav == "all" else [] if args.behav == "none" else args.behav.split(",")
    c = corner(args.corner)
    folder = ROOT / "build" / "behav" / args.tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {PDK}/models/osdi/bsimcmg.osdi\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    at = [f".param fin_ghz={args.fin}", f".param tree_ps={args.tree}"] + [f".param {s}" for s in args.set]
    deck = [f"* behavioural loop: {args.tag} (stand-ins: {','.join(behav) or 'none'})",
            f".include {PDK}/models/ngspice/7nm_{c['process'].upper()}.pm",
            f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    deck += [f".param {k}={v}" for k, v in c["params"].items()] + at
    deck += [f".include {ROOT}/benches/behav/models.sp"]
    for block in BLOCKS:
        deck.append(f".include {ROOT}/benches/behav/{block}.sp" if block in behav else f".include {ROOT}/cells/{block}.sp")
    if "kit" in behav:
        deck.append(f".include {ROOT}/benches/behav/kit.sp")
    else:
        (folder / "kit.sp").write_text(kit_cells(KIT_CELLS))
        deck.append(f".include {folder}/kit.sp")
    deck.append(f".include {(ROOT / args.vcdl) if not os.path.isabs(args.vcdl) else args.vcdl}")
    deck.append(f".include {ROOT}/cells/dotap.sp")
    deck.append(f".include {ROOT}/benches/behav/tree.sp" if args.ideal_tree else f".include {ROOT}/benches/tree.sp")
    if args.fixed:
        code, tap = args.fixed.split(",")
        deck.append(f".include {ROOT}/benches/behav/ctrl.sp")
    else:
        # ngspice expands no variable in sim_args: write the include with the root filled in
        (folder / "ctrl_cosim.inc").write_text((ROOT / "benches" / "ctrl_cosim.inc").read_text().replace("$ROOT", str(ROOT)))
        deck.append(f".include {folder}/ctrl_cosim.inc")

    body = (ROOT / "benches" / "loop.sp").read_text().split("\n")[1:]
    for line in body:
        if line.lower().startswith(".include"):
            continue
        if args.fixed and line.startswith("Xctl "):
            line += f" lcode={code} tsel={tap}"
        if line.startswith(".param tstop") and args.tstop_ns:
            line = f".param tstop={args.tstop_ns}n"
        deck.append(line)
    deck = [line for line in deck if line.strip() != ".end"]
    deck += at + [".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "run.log", "w") as log:
        code_ = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in text.split("\n") if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", l)]
    for line in text.split("\n"):
        if re.match(r"\s*(tlock_ns|Total analysis time)", line):
            print(line.strip())
    if code_ or bad:
        print("ngspice problems:", *bad[:8], sep="\n  ")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(c["vdd"]))
    subprocess.call([sys.executable, str(ROOT / "benches" / "loop_post.py")], env=env)


if __name__ == "__main__":
    main()
