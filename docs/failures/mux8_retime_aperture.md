# A faster mux8 clock met the keeper-less master's sampling window

**What failed.** The first variants of mux8 with a buffer on each a<k> for the clock tree (the
remedy that the header of the draft before named) were run by benches/blocks/mux8.sp at
ss_hot, 4.0 GHz. Their tap-to-clk_out spread was 0.06 to 0.10 ps rising (0.11 to 0.19 ps
falling), but on some +1 steps the changing gate moved about 150 ps after the clocking edge,
later than the step's deadline (the old tap's a<k> falls about 111 ps after that edge):
variant a1 (1 + 1 fin buffers, the clock tree as before, ck one inverter after the tree's
output c2, ckb after ck) step 3 (tap 2 -> 3) 150.2 ps and step 10 151.2 ps; a3 (the same with
ckb 2 + 2 and the flop's q and qb 3 + 3) steps 3 and 10, 150.7 and 143.2 ps; a4 (2 + 2 fin
buffers) steps 7 and 14, 154.4 and 150.9 ps (design runs /work/runs/F/probe/a1_ss_hot,
a3_ss_hot, a4_ss_hot; the netlists in /work/runs/F/cells_a1, cells_a3, cells_a4). The runs
kept every edge (63 and 65) and every rise at 20 and 80 % (128), so no pulse was cut there,
but a +1 step that late can cut one.

**Cause.** Waveforms of a1 at step 3 (run /work/runs/F/probe/a1w_ss_hot, the same deck writing
the flop's nodes): ck reached the flops about 13 ps earlier than in the draft before (ckb
about 10 ps later), with a slow edge (c2 from 0.5 to 0.1 V over about 50 ps: a 1 + 1 fin
buffer through three 1-fin gates into the 2 + 2 ck inverter), and the Gray bit d0 crossed its
50 % 5.8 ps before ck's and 17 ps before ckb's. The master closed with its node m at 0.25 to
0.28 V (vdd 0.665 V); with no keeper nothing regenerates it, so mb, sn and g0 crept over about
150 ps. The bench's select changes fall at 16 fixed phases of the taps; moving the clocking
edge moved one of them into the window where the master samples a mid-level.

**Fix.** The committed mux8 (cells/mux8.sp) drives the clock path harder: 2 + 2 fin buffers,
2-fin clock-tree gates, ck and ckb 2 + 2, the flop's master inverter and slave gate 2 + 2 and
q, qb 3 + 3. On the +1 steps its gates move at most 50.6 (ff_cold) to 87.9 ps (ss_hot) after
the clocking edge at 4.0 GHz, at least 24.5 ps ahead of the deadline, and no step of the bench
lands in the window at any corner (runs /work/runs/F/final_<corner>, the figures of
cells/mux8.sp). At twice the wire load (ss_hot, run /work/runs/F/final_ss_hot_cnet2) step 7
lands in it again (209.5 ps) and a pulse is cut to 54.93 ps. **Not fixed:** the window itself.
Any clock timing leaves one, and a select change that meets the clocking edge still resolves
late, on a +1 step possibly inside the deadline's interval. The remedies that the header
names, a keeper on each master or a Gray-coded select from the logic, belong to issue 14 and
are not built here.
