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
with abstol = 0.1 nA, vntol = 10 uV and itl4 = 100. Each alone was not enough in the runs
made (gear alone stopped at 89 ps at 2.0 GHz; a slower supply ramp, a later clock, rshunt
or minbreak did not help). A first set of settings also had chgtol = 1e-16 C, a hundred
times tighter than the default: it ran, at 1070 time steps a nanosecond at 4.0 GHz (267 an
input cycle) against 317 with the default, and made the whole sign-off run too long; it
was dropped; with the default, 10 ps steps at 2.0 GHz stopped the solver in the first
nanosecond at every corner, so the step is at most 5 ps at every frequency. The bias's own start-up from 0 V is not verified.
