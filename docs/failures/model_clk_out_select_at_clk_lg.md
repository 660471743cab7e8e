# The model's clk_out switched the select at clk_lg's edge

**What failed.** The tracking row's pulse figure, track_min_pulse_ps (the least high or low
pulse of clk_out after the first `locked`, with the tree's delay ramped by 60 ps over 1 us
and back at 4.0 GHz), read runts at the fast corners: 2.78 ps at ff_cold, a high pulse at a
7 -> 0 step (+1) taken 2.78 ps after tap 7 rose (run /work/runs/B/gen_ff_cold/bench; 2.78 ps
again in the fresh-clone run of f0d3f7d), and 5.01 ps at ff_hot, at a 7 -> 0 step too, in
that fresh-clone run (its bench model's track runs, build/signoff/dotap/spec/model/<corner>/
model/track.json of /work/main).

**Cause.** model/tb_loop.py's track_pulses took the select in force from the rising edge of
clk_lg and switched the output at that instant, from the old tap's level to the new tap's.
clk_lg's edge is asynchronous to the taps, so on a +1 step the switch could fall just after
the old tap's rise while the new tap was still low, and the output fell back for a moment.
cells/mux8.sp does not switch there: it retimes the select (Gray code, three flops clocked by
the falling edge of tap k + 1, the tap after the selected one), and one tree level then
switches between the two taps of the step while both are low (the header's "Why the switch
cannot cut an edge"). The runts were the model's, not the circuit's.

**Fix.** model/core.py's mux8_output forms clk_out as mux8 does: a change of the logic's
select is taken at the first falling edge of tap k + 1 after it and the tree switches d_sw
later, d_sw the corner's largest retiming delay over the +1 steps less the tap's input
inverter's delay, from a run copy of benches/blocks/mux8.sp with that delay added
(runs /work/runs/H/mux8_<corner>: 66.55 ps at tt, 91.88 at ss_hot, 87.98 at ss_cold, 54.35 at
ff_hot, 50.83 at ff_cold); track_pulses uses it. tests/unit/test_mux8_retime.py holds the
equations on taps T/8 apart: a -1 step narrows one pulse to 3T/8, a +1 step (7 -> 0 included)
stretches one period by T/8 and narrows none, and a switch past 3T/8 on a +1 step cuts one.
With the fresh-clone run's parameter files (runs /work/runs/H/track_<corner>) the least pulse
is 101.97 ps at tt, 85.66 at ss_hot, 90.83 at ss_cold, 100.46 at ff_hot and 91.96 at ff_cold,
no runt, each pulse shortened by at most the tap step of its switch (track_cut_beyond_step_ps
at most 0.00); at ss_hot a +1 switch came 0.41 ps before the old tap's next rise
(track_up_margin_ps), the retiming's margin on taps 37.5 ps apart.
