# A tap search confirmed by the neighbouring tap still let one glitch move the tap

**What failed.** The tap search's "late on two agreeing samples" of the record
"acquisition_2g, attempt 3" (item 3: the direction on s0's two samples, the change
confirmed by the next tap's sample, a disagreement starting the search again) was meant to
stop a glitch of one sample from moving the chosen tap. Replayed on the Icarus
testbench's tap model (runs of 3 to 5 taps with late = 1, one sample flipped), it still
moves it: a false 1 on the tap before k is confirmed by k's own 1, and a false 0 on k
makes k + 1 the first 1, confirmed by k + 2's. The logic bench's glitch_late_tap_4g found
the same on that controller (a glitch at the search's edges +3 and +4 still moved the
tap: the record "logic_bench, attempt 2").

**Cause.** Two adjacent taps' samples are not two samples of one reading: the change lies
between two taps, and a glitch on either of them shifts it by one tap while the other
tap's sample agrees with the wrong reading. Only a second sample of the same tap tells a
glitch from a change.

**Fix.** rtl/dotap_ctrl.sv decides every tap on two successive samples of that tap that
agree (rtl/README.md, "Tap search"): sel moves on after a first sample like the run (two
edges a tap), holds on a first sample of the change, and goes back to a tap whose two
samples disagreed, which the next agreeing sample decides; no disagreement restarts the
search. The testbench's tap_glitch_case flips each sample that the search reads, one
start-up each, for seven tree phases and runs of 3, 4 and 5: the nearer tap in every run
(make tb, run /work/runs/C/t5). It costs 0 to 4 edges of clk_lg against the single-sample
search from s0 = 0 (run /work/runs/C/cost).
