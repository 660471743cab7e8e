# The kit's flip-flops made the operating point fail

**What failed.** Decks that instantiate the kit's DFFHQNx1 / DFFLQNx1 (the decision flops
and the detector's enable flop in cells/dotap.sp) failed the DC operating point: gmin and
source stepping both gave up, so no transient ran.

**Cause.** Not pinned down further. A static master-slave flop has two stable states and
the kit's extracted cell many small internal nodes; decks without the flops find their
operating point, decks with them do not.

**Fix.** The loop bench starts with `.tran ... uic` and a 50 ps supply ramp from 0 V, so
that every flop settles into a state as the supply rises (the controller resets them
logically anyway). Benches without kit flops keep their operating point.
