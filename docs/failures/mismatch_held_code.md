# The mismatch bench held the band code where the loop would step it

**What failed.** The bench mismatch on the five-bit line (runs /work/runs/s7/M/wl_C) gave the
row tap_spacing no value at ss_hot: seed 12's line was slower than T with vctrl at vdd at the
codes 16 and 17 (250.63 and 252.46 ps), so those codes' figures were printed as comments.
The same runs put the detector-and-pump deck at ss_hot at 0.93 to 0.995 vdd (spe_mm_ps 77 to
87 ps), a vctrl where the pump's up source has no headroom.

**Cause.** The bench judged every seed at L_START, L_START - 1 and L_START + 1, whatever
that seed's lock point. The bias's mismatch spreads the lock vctrl at L_START by a sigma of
0.062 to 0.099 vdd, so 3 to 18 of the 30 seeds locked outside the control window 0.40 to
0.70 vdd, where drift tracking (rtl/README.md) steps the band code by one until vctrl lies
inside the window. The bench judged codes and vctrl values at which the loop does not rest.
At ss_hot the line with no mismatch already locks at 0.732 vdd at L_START.

**Fix.** The bench walks each seed (seed 0 as well) from L_START as drift tracking does:
down while the code's one-period vctrl lies above 0.70 vdd, up while below 0.40 vdd, to
the first code inside the window or a band limit. It judges that lock code and one code either
way, and puts the detector-and-pump deck at the seed's vctrl at that lock code. A read of the
line at the window end decides each code of the walk (see the header of
benches/mismatch/run.py). In the three-seed trials (runs /work/runs/s7/M2/t3_ss_hot,
t3_ff_hot), seed 0 at ss_hot walked from 16 to 12 (0.6965 vdd), and at ff_hot seeds 1 and 3
walked up 4 and 16 codes to 0.401 and 0.400 vdd.
