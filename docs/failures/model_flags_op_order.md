# The model bench's flags deck failed its operating point at ff_cold

**What failed.** Bench model at ff_cold (run /work/runs/B/gen_ff_cold/bench, first attempt):
model/measure.py's deck flags stopped with "Transient op failed, timestep too small",
trouble with node xpd.refb (the main detector's input inverter on the ideal ref clock);
gmin and source stepping failed too, so no figure of the lock window, the harmonic
detector or the decision flop, and the bench failed.

**Cause.** The deck had changed only by losing dotap_skewdec (the skew decisions moved to
their own deck, "skew", on a set bias) and by its lines' order (the flop's lines moved up
beside the detector's). The circuit is the same; ngspice's operating-point iteration on
this deck depends on the order of its lines: the same deck with the old order (the
detector, then the window and harmonic parts, then the flop) converged, and so did the new
order with `.options rshunt=1e12` (scratch runs /work/runs/B/ffc_flags, o.sp failing,
c.sp and a.sp converging, each with the corner's start-up file).

**Fix.** model/measure.py writes the flags deck's parts in the old order again (the deck as
it ran at every corner before, less dotap_skewdec); no option is added, so every figure of
the deck is as before at the corners where it converged.
