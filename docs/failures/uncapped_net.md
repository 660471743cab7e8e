# A local net with no capacitance stopped the transient

**What failed.** The first hand-run decks of the delay cell and of the loop on ASAP7
stopped with "Timestep too small" within the first picoseconds, at nets between
series devices (the starving device's drain, the middle of a stack).

**Cause.** A net that joins only BSIM-CMG terminals (OSDI) has no capacitance of its own
to ground in the matrix; the solver then sees an instantaneous node and cannot bound its
step.

**Fix.** Every local net of every block, and every net of the levels above, carries
`{cnet}` (0.15 fF, the corner's wire load) to vss. The blocks' headers say so, and the
wire-load study doubles it (`--at cnet=0.30e-15`).
