# The tap search ended before the vc_lo that asks for a +8 step: tracking, then lol

**What failed.** With the faster tap search of acquisition_2g attempt 3 (one synchroniser
flop on `late`, the search on the PROBE pick's edge), the controller's testbench case
"start-up PROBE then +8 (c = 0.51)" (T = 500 ps, a line half as slow as the tt tables, so
that PROBE's window misses the period and two +8 steps are due) failed: the search reached
S_LOCKED before the filtered vc_lo came; locked stayed low (the error out of the window),
drift tracking stepped +1 cells in S_LOCKED, a far-drift loss followed, the re-acquisition
did the same, and after RETRY acquisitions lol was set (testbench log
/work/runs/ctrl3/tb1.log: "3 park scans, expected 1", "0 band steps up, expected 2", "no
lock").

**Cause.** The +8 step was taken only in S_ACQ and S_TAP. After a PROBE pick the loop is
released from the park with the search, and vctrl needs about 4 ns plus the comparator's
delay to fall below the window's slow end; the old search (two flops on `late`, 5 to 7
edges) always outlasted that, the new one (4 to 7 edges) does not.

**Fix.** In S_LOCKED, until locked has risen in this acquisition, a vc_lo that asks for
the park scan or a +8 step (as in S_ACQ: the scan's start rule before a scan, a filtered
vc_lo after it; not at L = 56, where the limit rule acts) continues the acquisition as in
S_ACQ, and no drift step is taken for it (rtl/dotap_ctrl.sv, acq_lo). The case locks on
its expected edge again; tests/mutants/m62_acq_lo_removed.patch removes the rule.
