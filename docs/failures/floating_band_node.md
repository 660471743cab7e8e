# Floating band capacitor node: no operating point for the line

**What failed.** A dly_cell's band capacitor sits behind an nmos switch (cells/dly_cell.sp,
NM0..2 and NO0..2). With the switch off and no resistor from the capacitor node to vss, the
node has no DC path but the switch's leakage, and the line has no operating point.

Measured with benches/blocks/line_float.sp: the netlist of the line bench (benches/line.sp:
vcdl, bias and the level-above stand-ins) with local copies of the cell and the line that
lack the resistors, all band bits low (every switch off), vctrl = 0.70*vdd, one operating
point. Run with a development configuration that lists cells = ["dly_cell", "bias"] and the
deck as bench line_float (the deck's header has it):
`signoff sim dev.toml line_float --corner C`.

| corner | operating point without the resistors |
|---|---|
| tt (25 C) | fails: dynamic gmin, true gmin and source stepping fail, then "Transient op failed, timestep too small", "The operating point could not be simulated successfully", every node NaN (about 53 s of CPU spent) |
| ss_cold (0 C) | fails the same way (about 46 s of CPU) |
| ff_cold (0 C) | fails the same way (about 60 s of CPU) |
| ss_hot (100 C) | the three steppings fail; ngspice's transient operating point then converges |
| ff_hot (100 C) | the same as ss_hot |

So the failure is not a cold-corner one only: at 25 C the whole line fails too, and at
100 C it converges only through the transient fallback.

**Cause.** An off switch's leakage is the only conductance of the capacitor node (its
{cnet} and its band capacitor are open in DC), so the Jacobian is nearly singular at that
node, the more so the smaller the leakage (lower temperature) and the more such nodes the
circuit holds (six per cell, 60 in the line). This is the reading of the symptoms above;
the leakage itself was not measured.

**Fix.** A 1 GOhm resistor ({1e9*rscale}) from each capacitor node to vss (RM0..2,
RO0..2 in cells/dly_cell.sp). With them the line bench's operating point converges at
every corner (dynamic gmin stepping completes; `signoff sim signoff/dotap.toml line
--corner C` for C = tt, ss_hot, ss_cold, ff_hot, ff_cold). 1 GOhm times about 1 fF is
1 us, far slower than the clock, so the resistors should not move the delay; that effect
is not measured (the line without them has no operating point to compare with at tt).
