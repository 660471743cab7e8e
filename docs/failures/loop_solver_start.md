# The whole loop stopped the solver ("timestep too small")

**What failed.** The loop bench on transistors (design runs of `scripts/behav_loop.py`,
typical corner) stopped with "Timestep too small" at varying times: in the first
nanosecond (the supply ramp and the bias coming up) and, with trap, once at 23 ns. The
trouble node, where ngspice named one, was the starving node sn1 of the line's input stage
with the input low, or an inner node of the output buffer; with d_cosim in the deck it
named none ("cause unrecorded"). The same happened with the behavioural stand-ins of
benches/behav/, whose kit-flop stand-ins (XSPICE flops behind bridges) stopped it within
a few nanoseconds; the loop could not be closed on all stand-ins at once.

**Cause.** From all nodes at 0 V (uic) the bias took about 2 ns to charge its 10 fF gate
capacitors: vbn was still 0.03 V at 0.9 ns, so the starved cells' inner nodes sat between
two devices that were both off. Trap's ringing at fast edges made it worse.

**Fix.** The bench starts vctrl, vbn and vbp at their parked values (`.ic`), and runs gear
with abstol = 0.1 nA, vntol = 10 uV, itl4 = 100 and chgtol = 1e-15 C. Each alone was not enough in the runs
made (gear alone stopped at 89 ps at 2.0 GHz; a slower supply ramp, a later clock, rshunt
or minbreak did not help). The charge tolerance sets how closely the step follows the
charge on small nets; every net here holds a fraction of a femtofarad, against the
default's 1e-14 C. With chgtol = 1e-16 C eight whole runs (all corners at 2.0 GHz, tt at
4.0 GHz) ran 30 minutes without a stop, at 1070 time steps a nanosecond at 4.0 GHz; with
the default (317 steps a nanosecond) two of five 2.0 GHz runs stopped, at 0.53 ns
(ff_hot, node sn1 of the input stage) and at 23.7 ns (ff_cold), and 10 ps steps at
2.0 GHz stopped every corner in the first nanosecond; 1e-15 C (510 steps a nanosecond)
ran the ff_hot case through. The step is at most 5 ps at every frequency. The bias's own start-up from 0 V is not verified.

**And a flop that resolved on a clock edge.** With those settings the run at ff_cold,
2.0 GHz still stopped at 25.26 ns, every time (two runs), and an ideal Schmitt trigger on
the controller's inputs (benches/ctrl_cosim.inc) did not change it: at that moment clk_in
fell while the delayed return edge clocked the skew decision's kit flop, which sampled
clk_in on its edge. The skew decision and the `lag` flop now use the TSPC flop of
cells/div8.sp, which has no regenerative loop to resolve (cells/dotap.sp). The Schmitt
trigger stays as a guard for comparator outputs that creep through the threshold; that it
prevents any stop is not measured.
