# The mismatch bench's first read of a seed fell outside its transient

**What failed.** The bench mismatch (benches/mismatch/run.py) at ff_cold, in the comparison of
the two-read interpolation with a full servo (`--compare 8`), stopped at seed 6: "measure mt8
when(WHEN): out of interval" in its first deck (run /work/runs/s7/M/cmp_ff_cold, log
mm/line_s6_ab.log): p7 crossed vdd/2 at 492.7 ps and p8 not before the read's end at 535 ps
(60 ps + 1.9 T). An earlier version of the same bench stopped at tt and ff_cold on seed 2 with
"no pair of reads within 40 ps about T": its third reads landed next to the read already
nearest T (249.55 and 249.66 ps), never on the far side, so the pair stayed 59 to 85 ps wide.

**Cause.** A seed's first read of L_START is taken at the previous seed's vctrl there. The
bias's mismatch moves the whole line's current (NB1 to NB4 are one-fin devices of 80 nm, a
sigma of 13.3 mV each, and NB1's shift is a shift of vctrl itself), so the lock point moves
from seed to seed by tens of millivolts: at ff_cold seed 5 locked at 0.205 V and seed 6's line
at that vctrl was over 430 ps long. The transient had been sized for a read near T. The
third read's rule (a read at the interpolated point) lands on the same side as a read that is
already within a picosecond of T.

**Fix.** A read at a given vctrl (a seed's first of L_START, the repairs, seed 0's servo) runs
60 ps + 3.2 T; a Newton read, which lands near T, keeps 60 ps + 1.9 T; a tap that still does
not cross fails the bench as before. The first reads of L_START - 1 and L_START + 1 are taken
at the previous seed's vctrl of that code moved by this seed's shift of L_START's point. A
pair is kept when one read lies within 1 ps of T or the two lie within 60 ps of each other
(the interpolation within 0.1 point of a full servo up to 60 ps apart in the comparison runs
cmp_tt and cmp_ff_cold); a third read lands 5 ps past T on the far side of the read nearer to
T. The comparison's figures are in the bench's header.
