# The park scan read each probe's lag one probe late

**What failed.** The controller's testbench (rtl/tb/tb_dotap_ctrl.sv, its behavioural line
with the measured tt tables) picked the wrong band in 12 of its 13 scan cases: at
T = 400 ps, tt, the scan chose band code 32 where 16 was expected, then drift tracking had
to step it back and lock came on edge 30 instead of 23; BAND_0 could never be chosen.

**Cause.** `band` was registered from the internal code, one edge after it: a probe set on
edge m reached the line on m + 1, while the scan paired the lag sample seen on m + 2 (taken
at m + 1/2) with that probe, so it read the band before it.

**Fix.** `band` is registered together with the code, from the code's next value in the same
process (rtl/dotap_ctrl.sv, "Band decode"), so the line takes every band step on the edge
that makes it; the scan's pairing then holds as written, and drift steps reach the line a
cycle earlier too. Found by the testbench's scan cases before any transistor run.
