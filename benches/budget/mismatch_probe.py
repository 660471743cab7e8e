#!/usr/bin/env python3
"""Budget probe "mismatch" (benches/budget/README.md): the cost of the mismatch bench to
come (issue 14 part 1, row tap_spacing), measured on a few seeds at one corner.

Each seed: every transistor of the line (cells/vcdl.sp, its ten cells, the dummy load and
the tap loads) and of the bias (cells/bias.sp) gets its own DELVTRAND, drawn from a normal
law seeded with the seed, sigma = avt / sqrt(nfin * 70.5 nm * L) (the limits file's
statement; the cells are written out one copy a cell so that each transistor draws its
own). vctrl is an ideal source; the line is held at one period of 4.0 GHz by a servo in
the deck's .control (secant on vctrl, READS single-edge reads a seed: each read a
transient of one rising input edge through the line, 0.6 ns, the eight tap crossings
measured), at the band code 4 (cells 0 to 3 in band 1), the code at which the loop locks
at 4.0 GHz. Prints per seed its CPU (the ngspice process's rusage, as model/measure.py's run_deck
takes it), the line's delay after the last read, and the worst adjacent spacing against T/8;
then the mean CPU a seed and a read.

    python3 benches/budget/mismatch_probe.py RUN_FOLDER CORNER SEED [SEED ...]
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
from probe_common import corners, figures, header, leaf, run_probe  # noqa: E402

READS = 4
T_PS = 250.0
BANDS_L4 = [1, 1, 1, 1, 0, 0, 0, 0]


def flat_line(rng, avt):
    """The line and the bias as flat instances, each transistor with its own delvtrand."""
    def drawn(s):
        """A transistor line with its own delvtrand (sigma = avt / sqrt(nfin 70.5 nm L))."""
        m = re.match(r"^(N\w+)\s.*\bl=(\d+)n\s+nfin=(\d+)", s)
        if m:
            length, nfin = float(m.group(2)) * 1e-9, int(m.group(3))
            sigma = avt / math.sqrt(nfin * 70.5e-9 * length)
            s += f" delvtrand={rng.normal(0.0, sigma):.6e}"
        return s

    def stamp(text, tag):
        out = []
        for line in text.splitlines():
            s = line.strip()
            if s.startswith(".subckt") or s.startswith(".ends"):
                s = s.replace(" dly_cell", f" dly_cell_{tag}").replace(" bias", f" bias_{tag}")
            out.append(drawn(s))
        return "\n".join(out)

    cells = []
    names = ["in", "0", "1", "2", "3", "4", "5", "6", "7", "dum"]
    for tag in names:
        cells.append(stamp(leaf("dly_cell"), tag))
    cells.append(stamp(leaf("bias"), "r"))
    vcdl = leaf("vcdl")
    inst = []
    for line in vcdl.splitlines():
        s = line.strip()
        m = re.match(r"^X(in|dum|\d)\s+(.*)dly_cell$", s)
        if m:
            s = f"X{m.group(1)} {m.group(2)}dly_cell_{m.group(1)}"
        inst.append(drawn(s))
    return "\n".join(cells) + "\n" + "\n".join(inst) + "\n"


def deck(corner, seed):
    c = corners()[corner]
    rng = np.random.default_rng(seed)
    bands = []
    for b in BANDS_L4:
        bands += ["bhi" if b == 1 else "0", "0", "0"]
    taps = " ".join(f"p{k}" for k in range(9))
    meas = "\n".join(f"meas tran t{k} when v(p{k})=$&vh rise=1" for k in range(9))
    return header(corner) + flat_line(rng, c["params"]["avt"]) + f"""
Vdd vdd 0 {{vdd}}
Vbhi bhi 0 {{vdd}}
Vc vctrl 0 {{0.55*vdd}}
Xbias vctrl vbn vbp vdd 0 bias_r
Vin in 0 pulse(0 {{vdd}} 50p 18.75p 18.75p 1n 2n)
Xline in {taps} p1b p4b dd2 dd3 dd6 dd7 mdum vbn vbp {" ".join(bands)} vdd 0 vcdl
.options method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-15
.control
let vh = 0.5*{c['vdd']}
let va = 0.50*{c['vdd']}
let vb = 0.60*{c['vdd']}
let da = 0
let db = 0
let n = 0
let vnow = va
while n < {READS}
  alter vc dc = $&vnow
  tran 0.2p 0.6n 0 1p
  {meas}
  let d = (t8 - t0)*1e12
  echo "read $&n vctrl $&vnow delay_ps $&d"
  if n = 0
    let da = d
    let vnow = vb
  else
    let db = d
    let vnew = vb + ({T_PS} - db)*(vb - va)/(db - da)
    let va = vb
    let da = db
    let vb = vnew
    let vnow = vnew
  end
  let n = n + 1
end
let sp_max = 0
let k = 0
let s0 = abs((t1-t0)*1e12 - d/8)/(d/8)
let s1 = abs((t2-t1)*1e12 - d/8)/(d/8)
let s2 = abs((t3-t2)*1e12 - d/8)/(d/8)
let s3 = abs((t4-t3)*1e12 - d/8)/(d/8)
let s4 = abs((t5-t4)*1e12 - d/8)/(d/8)
let s5 = abs((t6-t5)*1e12 - d/8)/(d/8)
let s6 = abs((t7-t6)*1e12 - d/8)/(d/8)
let s7 = abs((t8-t7)*1e12 - d/8)/(d/8)
let worst = 100*max(max(max(s0,s1),max(s2,s3)),max(max(s4,s5),max(s6,s7)))
echo "delay_ps = $&d"
echo "tap_err_pct = $&worst"
.endc
.end
"""


def main():
    out, corner, seeds = sys.argv[1], sys.argv[2], [int(s) for s in sys.argv[3:]]
    os.makedirs(out, exist_ok=True)
    cpus = []
    for seed in seeds:
        folder = os.path.join(out, f"{corner}_seed{seed}")
        os.makedirs(folder, exist_ok=True)
        res = run_probe(folder, "mm", deck(corner, seed))
        delay, err = figures(res, ["delay_ps", "tap_err_pct"],
                             f"mismatch_probe: seed {seed} at {corner}")
        cpu, wall = res["cpu_s"], res["wall_s"]
        cpus.append(cpu)
        print(f"seed = {seed}  cpu_s = {cpu:.2f}  wall_s = {wall:.1f}  delay_ps = "
              f"{delay:.2f}  tap_err_pct = {err:.2f}")
    mean = float(np.mean(cpus))
    print(f"corner = {corner}")
    print(f"cpu_s_per_seed = {mean:.2f}")
    print(f"cpu_s_per_read = {mean / READS:.3f}")


if __name__ == "__main__":
    main()
