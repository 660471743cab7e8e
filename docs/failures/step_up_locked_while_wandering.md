# After a 2.0 to 4.0 GHz step, `locked` stayed high while the line wandered

**What failed.** Row step_up at ff_cold (model bench, design run on the two-pole bias model
of model_agreement's attempt 3, working tree on top of fb7c995): for the steps at phases
0.125 and 0.25 of the new period the loop never relocked (lock_2to4_ns = 2500). The trace
(`python3 -m model.loop --scenario step --opt f0=2.0 --opt f1=4.0 --opt phase=0.125` on
that run's params.json, the controller of fb7c995 and of 3946c87 alike): the start-up at
2.0 GHz locks at code 48 as the transistors do at ff_cold; after the step the line (500 ps,
two periods of 4.0 GHz) does not settle: its delay wanders between about 520 and 1100 ps,
vctrl between 0.11 and 0.40 V, and the band steps once, 48 to 49. `locked` stays 1 from
the 2.0 GHz lock to the end of the run, 1500 ns after the step.

**Cause (read from the trace).** The lock detector acts on runs of successive samples: a
loss needs LOSS_CNT = 8 successive out-of-window samples, a harmonic HARM_CNT = 4
successive in-window samples with hdet = 0, far drift FAR_STEPS successive drift steps. With
the detector pairing the line's edges with input edges two to four periods away, lag_w,
lead_w, hdet, vc_hi and vc_lo change from one logic cycle to the next, so no run is ever
complete and nothing drops `locked`. The one-lag model of the fresh-clone run of 0206571
reached the harmonic loss at every phase (45 to 65 ns); the slower two-pole bias leaves the
loop in the wandering state at these two phases.

**Fix.** Not made in this change (it needs the controller, its testbench, the deliberate test
bugs and the logic bench again): a loss on the share of out-of-window (or hdet = 0) samples
in a window of logic cycles rather than on successive ones, or on vc_hi and vc_lo both
seen within a few cycles, would catch this state. The row stands in signoff/pending with
its figure.
