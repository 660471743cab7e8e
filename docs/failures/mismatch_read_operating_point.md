# The mismatch bench's read with no operating point

**What failed.** The bench mismatch at ss_cold stopped at seed 12 (run
/work/runs/s7/M/main_ss_cold of the bench before this fix; its deck mm/line_s12_ab.log, copied
to /work/runs/s7/M/opfail): the sixth read of the seed's deck, L_START + 1 at vctrl 0.552 V,
"Transient op failed, timestep too small", then "trouble with node vbp"; gmin stepping and
source stepping both failed. The same deck rerun with `.options rshunt=1e12`, and with
`itl1=1000 gminsteps=20 srcsteps=20`, failed the same way (runs opfail/b.log, c.log).

**Cause.** Not found. The line and the bias with that seed's draws have no operating point
that ngspice finds from its start at that one vctrl; the reads at 0.392 to 0.527 V in the same
deck converged. cells/dotap.sp's header notes the same message at ss_cold with vctrl at
0.70 vdd for the harmonic detector's stacks, cured there by resistors on their inner nodes;
the line's and the bias's nodes here all have a DC path (the band capacitors' 1 GOhm).

**Fix (in the bench, not the cells).** Each read is a deck of its own, and a read whose
operating point fails ("Transient op failed", "Timestep too small", "operating point could
not") is read again at vctrl + 1 mV, then - 1 mV; the interpolation takes any vctrl, so the
read's place does not matter. Any other failure, or a third, fails the bench. In the run of
the bench with this rule (main_ss_cold), seed 24's first read at 0.434307 V and at +1 mV had
no operating point and the read at -1 mV had one. The cause in the cells stays open (report
of issue 14, part 1).
