#!/usr/bin/env python3
"""Budget probe "noise" (benches/budget/README.md): the cost of the noise bench to come
(row random_jitter, an estimate from .noise sensitivities, every corner).

Deck: the line (cells/vcdl.sp, band code 16 of the line of five band bits a cell; band code 4 of
the line of three bits when the figures of benches/budget/README.md were measured) and its bias (cells/bias.sp), vctrl an ideal
source at 0.55 vdd, the line's input held at a DC level. Part 1, the sources: .noise of
v(p8) against the input source from 1 MHz to 2 GHz (20 points a decade), at POINTS bias
points (the input at 0.3 to 0.6 of vdd, where the first cell is inside its transition),
with `.options sparse` (KLU breaks .noise here). Part 2 (a second deck), the kind of transient that
gives the impulse sensitivity: the same line clocked at 4.0 GHz for 5 ns (20 input cycles, where
the bench to come puts 20 to 50 small charge kicks), 1 ps step cap. Prints the CPU of each
part (the ngspice process's rusage at each point, benches/cpu.sh) and the cost a point.

    python3 benches/budget/noise_probe.py RUN_FOLDER CORNER
"""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from probe_common import ROOT, figures, header, leaf, run_probe  # noqa: E402

POINTS = [0.3, 0.4, 0.5, 0.6]


def main():
    out, corner = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    cpu_sh = os.path.join(ROOT, "benches", "cpu.sh")
    bands = " ".join(["0 bhi 0 0 0"] * 8)  # code 16: every cell at sub-band 2 (b1 high)
    # the CPU (benches/cpu.sh) under one name a place: cpu_start_s, cpu_point<k>_s after
    # the k-th bias point, cpu_end_s
    def cpu_line(name):
        return f"shell sh {cpu_sh} | sed s/^cpu_s/cpu_{name}_s/"
    loop = "\n".join(
        f"alter vin dc = {p}*$&vsup\nnoise v(p8) vin dec 20 1meg 2g\n"
        f"print onoise_total inoise_total\necho \"point = {p}\"\n{cpu_line(f'point{k}')}"
        for k, p in enumerate(POINTS, 1))
    text = ("Budget probe noise: .noise of the line at bias points, then the ISF transient\n"
            + header(corner) + leaf("dly_cell") + leaf("bias") + leaf("vcdl") + f"""
Vdd vdd 0 {{vdd}}
Vbhi bhi 0 {{vdd}}
Vc vctrl 0 {{0.55*vdd}}
Xbias vctrl vbn vbp vdd 0 bias
Vin in 0 dc 0 ac 1
Vck ck 0 pulse(0 {{vdd}} 250p 18.75p 18.75p 106.25p 250p)
Xline LINE_IN p0 p1 p2 p3 p4 p5 p6 p7 p8 p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp {bands} vdd 0 vcdl
.options sparse method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15
.control
let vsup = {header(corner).split('.param vdd=')[1].split()[0]}
{cpu_line("start")}
CONTROL
{cpu_line("end")}
.endc
.end
""")
    cpus = {}
    for part, line_in, control, points in (("noise", "in", loop, len(POINTS)),
                                           ("isf", "ck", "tran 0.2p 5n 0 1p", 0)):
        res = run_probe(out, part, text.replace("LINE_IN", line_in).replace("CONTROL", control))
        names = ["cpu_start_s"] + [f"cpu_point{k}_s" for k in range(1, points + 1)] + ["cpu_end_s"]
        found = figures(res, names, f"noise_probe: {part} at {corner}")
        cpus[part] = (found, res["cpu_s"], res["wall_s"])
    found, cpu, wall = cpus["noise"]
    print(f"corner = {corner}")
    print(f"noise_start_cpu_s = {found[0]:.2f}")
    print(f"noise_cpu_s_per_point = {(found[-2] - found[0]) / len(POINTS):.2f}")
    print(f"noise_cpu_s = {cpu:.1f}")
    found, cpu, wall = cpus["isf"]
    print(f"isf_tran_5ns_cpu_s = {found[-1] - found[0]:.2f}")
    print(f"isf_cpu_s = {cpu:.1f}")

if __name__ == "__main__":
    main()
