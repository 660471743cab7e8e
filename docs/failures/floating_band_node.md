# Floating band capacitor node: no operating point at 0 C

**What failed.** A dly_cell's band capacitor sits behind an nmos switch (cells/dly_cell.sp,
NM0..2 and NO0..2). With the switch off and no resistor from the capacitor node to vss, the
node has no DC path but the switch's leakage. At 0 C the operating point fails:

- one dly_cell with its bias, band bits off, ss_cold (0.665 V, 0 C) and ff_cold (0.735 V,
  0 C): dynamic gmin, true gmin and source stepping all fail, and ngspice falls back to its
  transient operating point, which converges for this small circuit
  (/work/runs/line/ft_SS_0.sp, /work/runs/line/ft_FF_0.sp);
- the whole line bench netlist (vcdl, bias and the level-above stand-ins, 180
  transistors) at ss_cold, band 0: the stepping fails, then "Transient op failed,
  timestep too small", "The operating point could not be simulated successfully", and every
  node reads NaN (/work/runs/line/floatline.sp).

At 25 C and 100 C the single cell converged without the resistors
(/work/runs/line/floattest.sp at tt; /work/runs/line/ft_SS_100.sp at ss_hot).

**Cause.** An off switch's leakage at 0 C is the only conductance of the capacitor node
(BSIM-CMG gives the node no other DC path; its {cnet} and its capacitor are open in DC), so
the Jacobian is nearly singular at that node, and more so the more such nodes the circuit
holds (six per cell, 60 in the line).

**Fix.** A 1 GOhm resistor ({1e9*rscale}) from each capacitor node to vss (RM0..2,
RO0..2 in cells/dly_cell.sp). With them the same decks converge directly at 0 C
(/work/runs/line/ft_SS_0_fixed.sp, /work/runs/line/ft_FF_0_fixed.sp, and the whole line at
ss_cold in /work/runs/line/floatline_fixed.sp). 1 GOhm times about 1 fF is 1 us, far slower
than the clock, so the resistors do not change the delay (one cell at ss_cold: 19.24 ps
without, 19.23 ps with them, the same decks).
