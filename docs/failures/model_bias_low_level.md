# The bias's pole test had not settled at 0.3 vdd at ss_hot

**What failed.** With the bias's poles measured over 0.1 to 0.9 vdd, the model bench at
ss_hot stopped with "blocks: level 0.3: vbn has not settled by the run's end" (a fresh
clone of 97f3ccc, `signoff sim signoff/dotap.toml model agreement -j 8`, folder
spec/model/ss_hot).

**Cause.** Each level's small step runs 6.2 ns, or 12.2 ns below 0.3 vdd, where NB1 is in
weak inversion and the bias is slow. At ss_hot, 0.3 vdd is as slow as the levels below it:
vbn was at about 95 % of its step at 6.2 ns (the levels 0.1 and 0.2 reach 91 % at 6 ns),
against the 2 % band that the test asks over the last 0.5 ns. The design runs had been at
tt only.

**Fix.** The longer run (12.2 ns) below 0.4 vdd, so 0.3 and 0.35 vdd too (model/measure.py,
bias_trun): about 12 ns more simulated time a corner.
