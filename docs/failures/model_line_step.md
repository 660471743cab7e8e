# The model bench's line curves: trap at an 8 ps step stopped at vbp

**What failed.** benches/model/line.sp (one rising edge a point, the line bench's circuit
with the harmonic detector's flop on p4b) with trap and a time step of at most 1 % of the
expected delay, clamped to 2..8 ps as benches/line.sp does, stopped with "Timestep too
small ... trouble with node vbp" at some of the slow points (0.35 vdd, bands 5 to 7 at 0 C
and 100 C, tt), and at a 10 ps clamp at more of them. Gear at 8 ps stopped too, at other
points (bands 3, 4, 6, 7 at 100 C).

**Cause.** The step: the same points run alone with a smaller step finished (trap at 5 ps,
gear at 4 and 8 ps when run alone), and the failures moved with the step's clamp, not with
the circuit. Not traced further inside the kit's BSIM-CMG.

**Fix.** Trap with the step clamped to 2..4 ps (1/80 of the expected delay below that).
Band 4 at 0.75 vdd, 100 C, tt: 406.40 ps at a 2 ps step, 406.84 ps at 4 ps (trap), 408.29
ps at 4 ps (gear), 411.20 ps at 7 ps (gear): trap at 4 ps is within 0.11 % of 2 ps.
