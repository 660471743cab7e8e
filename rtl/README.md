# rtl: the Dotap controller

`dotap_ctrl.sv` is the logic of the deskew buffer: the start-up against harmonic lock,
the band search (a park scan on the main detector's `lag`), the tap search, a lock
detector on the windowed flags `lag_w` and `lead_w`, loss of lock with re-acquisition by
itself (a harmonic lock included, from `hdet`), drift tracking, and a register block
(docs/registers.md). It runs on clk_lg (the input
clock divided by 8: 250 to 500 MHz) with an asynchronous active-low reset `rst_n`.
`dotap_ctrl_cosim.sv` wraps it for ngspice's d_cosim. `tb/tb_dotap_ctrl.sv` is a
self-checking Icarus testbench.

The sequence is built for a short lock: at 4.0 GHz the loop acquires in its start band
from the release of `rst_n` and the tap search overlaps the end of its settling, so
`locked` rises on the ninth to fifteenth clk_lg edge after the release (the eighth to
eleventh with the tap search on single samples); below about 3.7 GHz
a park scan of one probe picks the band first, from the first samples after the release,
and the tap search starts on the loop's release after it. At 2.0 GHz, tree 200 ps, the
loop bench locked in 43.0 ns at tt, 49.0 ns at ss_cold, 51.0 ns at ss_hot and 49.0 ns at
ff_hot with this acquisition (47.0, 65.0, 51.0 and 53.0 with main's), and at 4.0 GHz in
20.5 ns at tt and 16.5 ns at ss_hot (22.5 and 20.5): the record "acquisition_2g, attempt 3"
(docs/attempts) has every run and figure; those runs are of the controller before the tap
search on two agreeing samples, which adds 0 to 4 edges to the search ("Tap search"; no
transistor run of it yet). Figures by corner: the README's results. With the tap search on
a settled loop after a park scan ("Tap search"), 2.0 GHz, tree 200 ps: 63.0 ns at tt, 67.0
at ss_hot, 69.0 at ss_cold, 85.0 at ff_hot and 84.0 at ff_cold (47.0, 55.0, 57.0, 61.0 and
72.0 in the fresh-clone run of f0d3f7d), with the skew at ss_hot 22.81 ps in place of 39.13
and the others unchanged; 4.0 GHz unchanged (no scan): the record "near_skew_2g, attempt 2"
(docs/attempts), runs /work/runs/E/w1_C and w2_C.

## Conventions

- Band code L = 0..248 (0 = fastest line, 248 = every cell at sub-band 31, the slowest
  and the band limit). Each delay cell has 32 sub-bands s = b0 + 2 b1 + 4 b2 + 8 b3 +
  16 b4 (0 fastest; b0 and b1 the varactor bits, one and two units, b2..b4 the capacitor
  bits of the 8-band cell before: sub-band 4c is that cell's band c). With s = L / 8 and
  r = L % 8, cells 0..r-1 take sub-band s+1 and the others s; cell k takes
  `band[5k+4:5k]` (band[5k] its b0). The sum of the eight cells' sub-bands is L, so drift
  tracking's step of one code moves one cell by one sub-band, and a code L = 8s has
  every cell in one sub-band (equal taps). A code 4c' has about the mean delay of code c'
  of the 0..56 ladder before it (one sub-band about a quarter of a band: the interface
  note of issue 14). `band` is registered together with the internal code, so it changes
  on the edge that changes the code.
- `vc_hi`: vctrl above the fast end of the control window (0.70 * vdd; the line wants
  less delay); `vc_lo`: below the slow end (0.40 * vdd; it wants more delay).
- `lag` = 1: the main detector's reference edge (p0) came first, the line is slower
  than one period. With x = t(fb_in) - t(clk_in), the tree's return edge against the input
  edge: `late` = 1 when x > theta_lo = -T/16 (dotap_skewhc of cells/dotap.sp), `over` = 1
  when x > theta_hi = +3T/32 (its mirror). Between them lies the tracking window
  [-T/16, +3T/32), 1.25 taps wide.
- `cp_rst` parks vctrl just above the window's fast end (about 0.72 * vdd, cells/cp.sp)
  and holds the pump off; `pd_rst` holds the main detector in reset. Both are a flop
  ORed with !rst_n: the analog loop is released when rst_n rises, while the logic's own
  two-flop reset synchroniser lets the logic out of reset on the second clk_lg edge
  after that (edge numbers below count from the release: edge 1 is the first rising
  edge after it, and the logic's first active edge is edge 3; a register write in
  those cycles is lost).
- `lag_w` = 1: the line's edge came more than tau_w (11 ps at tt, 9 to 14 ps over the corners: cells/dotap.sp, dotap_lockwin) after the
  input edge it is compared with; `lead_w` = 1: more than tau_w before it; neither: the
  error is inside the window (`in_win`). `hdet` = 1 when the line spans one period, 0 at
  two (valid near lock only).
- Synchronisers: `vc_hi`, `vc_lo`, `lag`, `lag_w`, `lead_w` and `hdet` are sampled first
  on the falling edge of clk_lg and again on the rising edge. The park scan's lag reads,
  the scan's three-sample rule and the lock detector act on edge n on the first flop's
  sample, taken at n - 1/2; drift tracking and the +ACQ_STEP step on the second flop's, taken
  at n - 3/2. `late` passes one rising-edge flop: the logic acts on edge n on the sample
  taken at n - 1, which reflects the select set at n - 2; `over` passes the same kind of
  flop, with the same timing. `vc_hi` and `vc_lo` are also
  kept as taken on the first falling and the first and second rising edges (and the
  second falling one) after the release of rst_n. The synchronisers are reset by rst_n
  itself, so they sample from the release on.
- A window flag counts ("filtered") when two successive synchronised samples agree;
  the park scan starts on `vc_lo` (and not `vc_hi`) in one of the first two real samples
  after the release of rst_n (on the logic's first edge), or in three successive
  falling-edge samples ("Park scan").
- `band`, `sel`, `locked` and `lol` come straight from flops; `reg_rdata` is
  combinational from `reg_addr`.

## Sequence

| State | Outputs | Leaves when |
|---|---|---|
| (rst_n low) | cp_rst = 1, pd_rst = 1, L = L_START, sel = 0 | rst_n rises: the loop is released, the logic starts in S_ACQ on edge 3 |
| S_ACQ | pump and detector running in band L | the scan's start condition (before a scan; "Park scan"): to S_SCAN; filtered vc_lo (after a scan): L += ACQ_STEP (32, one band of every cell), settle again; ACQ_SETTLE edges after the release: to S_TAP; after a park scan (SCAN_SETTLE - 1 edges after its entry, SCAN_SETTLE after a +ACQ_STEP step), the first edge then whose last SRCH_IN (2) lock-detector samples were in the window, SRCH_CAP (12) edges later at the latest ("Tap search"): to S_TAP |
| S_SCAN | cp_rst = 1 (vctrl parked, pump off), detector armed; L unchanged on the entry edge E, L = PROBE on E + 1 | one read of the probe's lag a cycle from E + 2 (the falling-edge sample before each edge); the first read from E + 3 on that agrees with the one before picks: two reads of 0 PROBE, released on that edge (cp_rst falls; pd_rst stays 0), to S_ACQ (which counts the rest of SCAN_SETTLE - 1 edges from E and waits for the settled loop); two of 1 BAND_FAST (BAND_LONG when vc_lo came within 1.5 cycles of the release of rst_n, first acquisition), to S_REL; PROBE_READS (4) reads without two agreeing: BAND_FAST, to S_REL |
| S_REL | L = the picked band, pd_rst = 1, cp_rst = 1 | one cycle: cp_rst and pd_rst fall; to S_ACQ (the release edge never has the settled loop: the lock detector's counts restart after the park) |
| S_TAP | sel moves by at most one tap a cycle | sel reaches the first tap k at which late turns 0 -> 1 (k - 1 with tap_rule): to S_LOCKED; a vc_lo as in S_ACQ ends it |
| S_LOCKED | locked = win_ok and not lol (and no harmonic seen) | drift tracking and tap tracking, below; a loss (below): to S_RESET; restart (register) or reset; before locked has risen, a vc_lo as in S_ACQ (the scan or +ACQ_STEP) |
| S_RESET | cp_rst = 1, pd_rst = 1, L = L_START (register), sel stepped back to 0 | after a restart or a loss: RST_CYCLES cycles and sel = 0, then the same release as after rst_n |

`vc_hi` is not acted on before lock: with L_START = 4 of the 0..56 ladder the loop at 4.0
GHz locked at every corner, at the slow corners a little above the window's fast end
(ss_hot: about 0.73 * vdd), and drift tracking stepped L down by one cell after lock. A
loop that locks there is locked (D = T); only the window margin is short until tracking
steps. On the 0..248 ladder each of those steps is one cell's sub-band (a quarter of the
old step), so such a lock takes about four steps down in place of one (the testbench's
lock between the window's fast end and the park at c = 1.31: 2 steps; above the park at
c = 1.36: 7), BLANK + DWELL edges apart, and the line then runs at L = 8s - n, with n cells
one sub-band faster than the others (the interface's odd cell at 8s - 1 is about 6 % of a
cell's delay off T/8).

### Start band and harmonic lock

The line starts in band code L_START = 16 (every cell in sub-band 2: the varactor bit b1
on, the capacitor bits off), vctrl parked at the window's fast end. 16 is the interface's
first value, 4 times L_START = 4 of the 0..56 ladder (cells 0..3 in band 1, cells 4..7 in
band 0) by mean delay, and the line's code table on the cells with five band bits keeps it
(cells/vcdl.sp's header, the line bench at every corner, runs /work/runs/s7/L/line3_C,
commit c6ad751 of branch w-L): one period of 4.0 GHz (250 ps) lies inside the window at tt
(vctrl 0.533 * vdd), ss_cold (0.641), ff_hot and ff_cold (0.454); at ss_hot the line is
255.6 ps at 0.70 * vdd, 2.2 % slower than the period at the window's fast end (code 4
before: 254.3 ps, 1.7 %), so the loop there locks just above the fast end and drift
tracking steps it down, 1.45 ps of line a step, about four steps to L = 12 (cells 0..3 at
sub-band 2, 4..7 at 1; not run in the loop). Why 16: 16 = 8 x 2 puts every cell in one
sub-band, so the start and the lock at 4.0 GHz have eight equal taps (at code 4 cells 0..3
sat one band, a delay ratio of about 1.32, above cells 4..7: taps +13 / -12 % off T/8
before any mismatch, issue 14); in the loop at tt, 4.0 GHz, tree 200 ps it locked at L = 16
with the eight spacings within 1.96 % of T/8 (run /work/runs/s7/L/loop_tt_4g200, the cell
before its RV0/RV1 change). No code 8s holds 250 ps inside the window at all five corners
with margin: L = 8 does, but 0.021 * vdd from the slow end at ff_hot (0.423) and ff_cold
(0.430), where the approach's undershoot crossed vc_lo at code 3 before (below); L = 24 is
268 ps at 0.70 * vdd at ss_hot (7 % slow, a lock farther above the window). The main detector's enable is retimed on p1's
rising edge (cells/dotap.sp), so it arms between p0 and p8 of one input edge and
pairs the line's edge n with the input's edge n+1 whether the line is then faster or
slower than one period; the start band's delay at the park is below one period of
4.0 GHz at every corner but ss_hot (line bench figures at 0.70 * vdd, ps, at L = 16: tt
198, ss_hot 256, ss_cold 233, ff_hot 181, ff_cold 163; ss_hot is 2.2 % above 250 ps, so its
loop locks just above the window) and far below two periods, so the loop cannot settle at
2T. The window at L = 16 spans about 198 to 341 ps at tt, 163 to 291 ps at ff_cold and 256
to 395 ps at ss_hot, so at 4.0 GHz no band search is needed. On the cells before, code 3
(12 on the new ladder) put the fast corners' lock points at 0.41 to 0.43 * vdd, where the
approach's undershoot crossed vc_lo and started a needless scan.

### Park scan

Below about 3.7 GHz the period lies beyond the start band's slow end: vc_lo rises. At
2.0 GHz vctrl falls from the park through the window's slow end within about 2.5 ns of the
release (the lead is 250 to 350 ps a cycle), and the comparator's delay (about 0.8 ns at
tt, more at the slow corners) adds to that: vc_lo came 1.3 ns (0.33 cycle of clk_lg) after
the release at ff_hot, 2.5 ns (0.62) at tt, 4.2 ns (1.05) at ss_hot and 4.8 ns (1.2) at
ss_cold (the loop bench, runs /work/runs/ctrl2/l2_C). At 4.0 GHz the approach's
undershoot at the fast corners gives vc_lo from 2.94 ns (ff_cold) and 3.08 ns (ff_hot)
after the release, 1.47 cycles or more, for 2.1 and 2.75 ns (at most 1.4 cycles); tt and
the slow corners have none (runs /work/runs/loop/N4_C). The start rule is built so that
no 4.0 GHz start-up meets it, whatever the divider's phase:

- the early rule, on the logic's first edge after rst_n (edge 3): vc_lo (and not vc_hi) in
  one of the first two real samples after the release, the first falling-edge and the
  first rising-edge sample (both taken within one cycle of the release, at most 2 ns at
  4.0 GHz: 0.94 ns before the earliest undershoot);
- the three-sample rule: vc_lo (and not vc_hi) in three successive falling-edge samples,
  the newest half a cycle old (they span two cycles, 4 ns at 4.0 GHz, against the
  undershoot's 2.75 ns at most; below 4.0 GHz the loop holds vctrl below the slow end for
  good once the period is beyond the band).

The rules of attempt 2 that could start a scan at 4.0 GHz are gone: vc_lo in the sample of
edge 3 (taken 0.5 to 1.5 cycles after the release, so up to 3 ns at 4.0 GHz, past the
undershoot's start) and vc_lo with lead_w in one sample (at ff_hot the undershoot has both
from 3.08 to 3.34 ns). No rule on the logic's own clock tells ss_cold at 2.0 GHz (vc_lo at
1.2 cycles, lead_w to 1.66) from the fast corners at 4.0 GHz (vc_lo at 1.47, lead_w to
1.42 and 1.67) in the first two cycles: everything there scales with the period. ss_hot
and ss_cold therefore start their scan by the three-sample rule, on edge 4 or 5.

BAND_LONG: vc_lo in one of the first three real samples (within 1.5 cycles of the release)
marks a long period; a scan of the first acquisition then picks BAND_LONG (code 80) in
place of BAND_FAST (code 48) on two reads of 1. The scan's codes are the interface's first
values, 4 times those of the 0..56 ladder (PROBE 36 -> 144, BAND_FAST 12 -> 48, BAND_LONG
20 -> 80), each every cell in one sub-band (18, 6 and 10), and the code table of the cells
with five band bits keeps them (cells/vcdl.sp's header, runs /work/runs/s7/L/line3_C). At
2.0 GHz the table puts the line at PROBE at 0.70 * vdd at 430 ps at tt (below 500 ps: PROBE
holds 2.0 GHz, at 0.589 * vdd), 555 ps at ss_cold and 600 ps at ss_hot (above: a band pick),
351 and 322 ps at ff_hot and ff_cold (code 36 before: 422, 558, 603 ps at tt, ss_cold,
ss_hot); code 48 holds 500 ps at 0.437 * vdd (ss_cold) and 0.422 (ss_hot), next to the
window's slow end (0.40 vdd) as code 12 did (0.45, 0.42), code 80 at 0.539 and 0.549, the
middle of the window, as code 20 did (0.54, 0.55). Code 80 cannot be BAND_FAST itself: at
4.0 GHz it is slower than the period at the window's fast end at every corner but ff_cold
(tt 310 ps; code 20 before was slower even at vdd, 272.8 ps at tt), so a scan that a
spurious vc_lo starts there (the testbench's three-sample case at T = 252 ps) picks 48.

The scan has one probe. On its entry edge E the park starts with L unchanged: the loop
has left vctrl low, where a slower band could put the line beyond two periods and the
detector on the wrong pair of edges (the logic bench's model at 4.0 GHz, 0.7 times the tt
line, with the probe set on E). On E + 1, with vctrl parked (about a nanosecond,
cells/cp.sp) and the bias following, L = PROBE (code 144, a rise in delay: the detector
keeps its pairing). From E + 2 on, one read a cycle of the probe's `lag`, each the first
synchroniser flop's sample taken half a cycle before (the first at E + 3/2, half a cycle
after L changed); the pick comes on the first read that agrees with the one before (E + 3
at the earliest, from the samples at E + 3/2 and E + 5/2): a glitch on one read costs a
cycle, never a wrong band. Two reads of 0 pick PROBE (D_park(144) < T; a park not yet
settled only makes the line slower), and the loop is released on that edge with no
detector reset (the detector has run paired through the park, the band a rise in delay
from L_START). Two reads of 1 pick BAND_FAST or BAND_LONG: the band changes on that edge,
the detector is reset with vctrl still parked for one cycle (S_REL), and both are released
on the next edge (a half-cycle S_REL was tried and dropped: the record "acquisition_2g,
attempt 3"). With no two agreeing reads in PROBE_READS (4), BAND_FAST (a lag =
1 from a genuine vc_lo implies D_park(48) < T; D_park(48) lies below one period of 4.0 GHz
at tt, so the loop can lock there at any period a scan meets).

The tap search starts on the pick's edge after a PROBE pick (the band has been PROBE since
E + 1, and sel has stood on s0, so its first samples are of the band the loop runs in),
and on the edge after the pick (the end of S_REL) after a band pick, whose first sample is
then taken a cycle after the band changed; in either case SCAN_SETTLE - 1 edges after E at
the earliest. If the pick's window still misses the period, a filtered vc_lo steps L up
by one band of every cell (+ACQ_STEP, 32 codes: +8 on the 0..56 ladder) and the tap search
follows SCAN_SETTLE edges after that step; the search
can end (S_LOCKED) before that vc_lo comes (a PROBE pick releases the loop from the park
with the search), so until locked has risen a vc_lo in S_LOCKED continues the acquisition
as in S_ACQ (the scan, or +ACQ_STEP).

### Tap search

`late` is 1 on a run of about four adjacent taps (the return edge in the half period
from theta_lo = -T/16 on: dotap_skewhc of cells/dotap.sp, a threshold that follows the
period) and 0 on the others, so the first tap k at which late turns 0 -> 1 as sel rises is
the nearer tap (its return edge within -T/16 .. +T/16 of the input edge, for even taps and
for a return edge at fb_in as fast as the tree fixture's of benches/tree.sp: "Not there
yet", below).
The search starts with sel on the tap s0 where it stood (0 after a start-up) for two
cycles. Every tap's late is decided on two successive samples of that tap that agree
(issue 13, part 4): a glitch of one sample never moves the chosen tap.

**The start on a settled loop.** A tap's return edge x moves with the line's delay while
the loop settles: at ss_hot, 2.0 GHz, tree 200 ps, code 20 of the 0..56 ladder, tap 0's x was -38.4 ps with the
line at 0.81 T (the park's band pick, vctrl 0.478 V; run /work/runs/A/trk_ss_hot_2g,
loop.dat) and is -22.7 ps at D = T (0.354 V; run /work/runs/E/w1_ss_hot_2g). The search
that started on the band pick's release decided late(0) = 0 at -37.2 ps (below theta_lo,
-32.5 ps there: benches/blocks/skewdet.sp, run /work/runs/A/sk3_ss_hot) and chose tap 1,
39.13 ps late once settled, where tap 0 at -22.7 ps was the nearer one and late(0) = 1 on
the settled loop. So after a park scan the
search now starts only once the loop has settled: after the settle count (SCAN_SETTLE - 1
from the scan's entry, SCAN_SETTLE from a +ACQ_STEP step after it), on the first edge whose last
SRCH_IN (2) lock-detector samples (the first synchroniser flop's, one a cycle) were all
inside the lock window (neither lag_w nor lead_w: |D - T| within tau_w, 9 to 14 ps
over the corners), SRCH_CAP (12) edges after the settle count at the latest (a loop that
never shows two in-window samples in a row, a window flag stuck or a glitch every other
sample, still gets a search and its lock detector's verdict). Why only after a scan: the
scan's release starts the loop from the park in a band whose parked delay lies far from
the period (403 ps against 500 at ss_hot), and vctrl slews for 10 to 20 ns; from a release
in the start band at 4.0 GHz the loop starts near its lock point, the search on ACQ_SETTLE
chose the same taps as on the settled loop in the runs made, and the wait there cost 6 ns
at ff_hot, 4.0 GHz, tree 400 ps (34.52 ns with it, run /work/runs/E/w1_ff_hot_4g400; 28.52
without, run w2_ff_hot_4g400; skew 21.43 and 21.41 ps, tap 4 both) and 4 ns at tt, 4.0 GHz,
tree 200 ps (28.53 and 24.53 ns, runs w1_tt_4g200 and w2_tt_4g200; skew 1.92 ps both) with
no gain in skew. Why the window: tap 0's x
moved by about a sixth of the line's error there (15.7 ps for 97 ps of D at ss_hot), so
inside the window (|D - T| below 9 to 14 ps) each x lies within about 2 ps of its settled
place, the size of the skew decision's stated error (2.25 ps), where the search from the
release read it 15 ps off. Why two samples: the loop rings after the park's
release (lead_w, then lag_w at ss_hot: a single in-window sample can be the swing through
the window), and the lock detector's own win_ok needs LOCK_CNT (3). The lock detector's
counts restart after the park (cleared while cp_rst or pd_rst is on and one edge after),
so after a park scan the search starts three edges after the release at the earliest
(two in-window samples after the cleared one); a PROBE pick or the end of S_REL goes to
S_ACQ, which waits. SRCH_IN and SRCH_CAP are parameters only (no register field is free;
1..15 and 0..15, checked at elaboration). The cost: the search's 4 to 10 edges now follow
the settling in place of overlapping it (figures: the record "near_skew_2g, attempt 2",
docs/attempts).

- s0 is decided first (its two samples come while sel still stands on it and just after
  it moved on): late(s0) = 0, sel walks up looking for the first 1 (k); late(s0) = 1, it
  walks down looking for the first 0 (k - 1).
- Each sample comes back two edges after sel stood on its tap (one synchroniser flop). On
  the first sample of the tap being decided, sel moves on to the next tap when the sample is
  like the run being walked (before the direction is known: in that sample's direction), so
  that the second sample of this tap and the first of the next follow on successive edges:
  two edges a tap. A first sample of the change holds sel on its tap for the second one.
- k is the first tap decided unlike s0 going up (going down, the tap above the first one
  decided 0); every tap between s0 and it has been decided like s0, and the tap next to it
  toward s0 among them. Four taps decided alike in one direction mean a run of five, so k
  is then the next one (tap_none). locked rises on the edge that puts sel on k (k - 1 with
  tap_rule), as before.
- Two samples of one tap that disagree (a glitch, or the loop still moving while the
  search runs) send sel back to that tap, which is then decided by the first sample that
  agrees with the one before it (as the scan's lag reads): a disagreement costs edges,
  never a wrong tap, and never starts the search again.

With no glitch this takes 4 to 10 edges from the entry to S_TAP (one more with tap_rule)
for runs of 3, 4 or 5 taps, every phase of the tree and every s0; today's single-sample
search took 3 to 6. From s0 = 0 (a start-up) over the testbench's 16 tree phases the
added lock time is 0 to 4 edges of clk_lg, 2.1 on average: 0 for k = 0, 1 for k = 1 and 7,
2 for k = 2 and 6, 3 for k = 3, 4 for k = 4 and 5 (going up, d edges for k = s0 + d; going
down, i - 1 for k = s0 - i + 1), 2 ns an edge at 4.0 GHz and 4 ns at 2.0 GHz (run
/work/runs/C/cost, cost.py: both rules replayed on the testbench's tap model; no single
glitch on any sample of those searches moves the tap). At 2.0 GHz much of it is hidden
where locked waits for win_ok after the search (the loop's ringing after the park:
1 to 3 edges in the runs of the record "acquisition_2g, attempt 3"); at 4.0 GHz, where
win_ok is there before the search ends, it adds in full. No transistor run of it was made
here.

Two cheaper-looking versions were weighed and not taken. The one tried in acquisition_2g
attempt 3 (the direction on s0's two samples, the change confirmed by the next tap's
sample, a disagreement starting the search again) cost 4 ns at ff_hot at 2.0 GHz when the
loop's settling changed late(s0) between its samples (57.0 ns against 53.0, the record
"acquisition_2g, attempt 3"), and it does not stop every glitch: a single glitch at the
tap before k (a false 1) or at k (a false 0) still moves the tap by one, since the
neighbour's sample agrees with the wrong reading. A full-speed walk that re-reads only
the two taps of the change (k - 1 and k) costs a fixed 3 edges going up (2 going down),
more than the rule above for the nearer half of the taps and one edge less only for
k = 4 and 5.

### Tap tracking

The tile's tree changes its delay with the tile's supply and temperature while the input
stays, so the tap chosen once drifts out of its half tap. In S_LOCKED with locked high the
controller keeps reading `late` and `over` of the tap that sel stands on (one sample of each
a cycle, through their synchroniser flops):

- late = 0 (x < -T/16: the return edge early) on TRK_CNT (4) successive samples steps sel by
  +1 (mod 8: 7 -> 0), a later tap;
- over = 1 (x > +3T/32: the return edge late) on TRK_CNT successive samples steps sel by -1
  (0 -> 7), an earlier tap;
- a sample in the window (late = 1, over = 0) clears both counts, and so does a sample with
  late = 0 and over = 1 together (not a physical reading near the window: a glitch or a
  decision still settling);
- after a step the counts start again only after BLANK (4) cycles: the samples seen on the
  BLANK edges after the step are ignored, so the first one counted is of the new tap (the
  sample seen on edge n belongs to the select set on n - 2). With the reset values a
  tracking step follows the previous one no sooner than BLANK + TRK_CNT = 8 edges (16 ns
  at 4.0 GHz, about 2 ps of tree drift a nanosecond at 31 ps a tap; the tree row's ramp is
  0.06 ps/ns).

The window is 1.25 taps wide, wider than the largest adjacent tap spacing at the lock codes
of the 0..56 ladder (about +15 % of T/8; on the 0..248 ladder the interface aims at equal
taps at L = 8s and about 6 % for the odd cell at 8s +- 1, not yet measured here): a step from just outside one edge of the window lands inside
it (x + T/8 < +3T/32 after a +1 from x just below -T/16; x - T/8 > -T/16 after a -1 from x
just above +3T/32), so no step undoes the last one: the hysteresis is the window's T/32 on
each side of the nearer tap's half tap.

Where the interface leaves the rule open, the controller decides so, for these reasons:

- **Only while locked is high** (not in S_LOCKED before locked has risen, nor with lol set):
  the taps lie at their nominal phases only with D = T; while the loop still settles after
  the tap search the readings move with the line, not the tree, and a step then would
  chase the loop's ringing.
- **The counts start again after any move**: a move of sel (a tap step, the walk to a
  forced or rule tap) or of the band code (a drift step moves every tap by a cell's share,
  a forced band walk), and the entry to S_LOCKED, load the same blanking; the counts also
  clear when tracking is off. One rule for every move keeps a step's evidence all of one
  tap and one band.
- **Off with CTRL.tap_rule**: sel then stands on k - 1, whose own window the two decisions
  do not see (they would call it early and step it back to k at once); the user's rule
  holds. **Off with CTRL.force_tap** (the interface): sel is the user's.
- **CTRL.ttrk_dis** (bit 4) switches tap tracking off; CTRL.track_dis (bit 3) stays the
  band's drift tracking only. The two are independent: the tree and the line drift for
  different reasons.
- **TRK_CNT is a register**, FTAP[7:4] (next to the forced tap, whose field leaves [7:3]
  free), clamped to 2..15: no tap step on one sample (issue 13 part 4: decisions on
  filtered samples). Its reset value is the parameter TRK_CNT (4).
- **The step moves the chosen tap**: TAP (0xB) reads the tap that sel now follows (k, and
  k - 1), so a restart of tracking after force_tap or tap_rule is cleared comes back to it.
  LATEV keeps the last search's samples.
- **locked does not fall on a tracking step**: a tap step leaves the main loop as it is
  (sel only picks the output tap), so the lock detector and its counts run on.
- **CTRL.force_band leaves it on**: the band is then the user's, the tree still drifts;
  each step of the forced walk blanks the counts like a drift step.

### Lock detector

`in_win` = neither `lag_w` nor `lead_w` in the sample of the first (falling-edge)
synchroniser flop, taken half a cycle before the edge (one a cycle). The
counts of successive samples in the window, out of it, and in it with `hdet` = 0 run from
the logic's first edge (edge 3 after the release of rst_n) in every state; they are
cleared while cp_rst or pd_rst is high and for one edge after (the samples seen then
were taken before the release). `win_ok` rises when LOCK_CNT (3) successive samples are
in the window and falls when LOSS_CNT (8) successive samples are out of it (a
hysteresis: shorter runs out of the window leave it). `locked` = S_LOCKED and win_ok and
not lol and not HARM_CNT successive in-window samples with hdet = 0; it is registered
from the next state, so at 4.0 GHz, where the counts are satisfied before the tap
search ends, it rises on the edge that puts sel on the chosen tap, as before. Where
win_ok is not yet there on that edge (a loop still settling, a window flag still set)
locked rises later, on the first edge with win_ok.

### Loss by share

The run rules (LOSS_CNT successive out-of-window samples, HARM_CNT successive in-window
ones with hdet = 0) break each other's runs: a directed run of 2000 cycles in which every
sample was bad (seven out of the window, then three in it with hdet = 0) kept locked high
before this rule. A bucket b in 0 .. B (B = 4 * SHARE_DEPTH, 32 with the reset values) runs
in S_LOCKED on each sample that the lock detector uses (not while the window flags are
blanked after a band step, nor while its counts are cleared): a bad sample (out of the
window, or in it with hdet = 0) adds SHARE_WT (3), a good one takes 1; b = 0 on entering
S_LOCKED. b reaching B is a loss (the same as the run rules': locked falls on that edge,
LDET.loss_seen and LDET.share_seen, LOSSN, the re-acquisition, RETRY's count). A bad share
above 1 / (SHARE_WT + 1) = 1/4, held long enough, fills the bucket whatever the mix; one at
or below it fills it only when the bad samples come close together. With every sample bad, locked falls on the ceil(B / SHARE_WT)-th bad sample (11), so
within ceil(B / SHARE_WT) + 1 = 12 cycles of clk_lg after the error left the window (a
sample a cycle, acted on half a cycle after it is taken, the window flags within two input
periods of the error): 24 ns at 4.0 GHz, 48 ns at 2.0 GHz. The run rules stay as the fast
path (8 cycles for a run out of the window, 4 for a harmonic). SHARE_WT and SHARE_DEPTH
are register LSHARE (docs/registers.md), clamped to 1..15.

### Loss and re-acquisition

A loss: in S_LOCKED, LOSS_CNT successive out-of-window samples (the period stepped, the
loop lost the pairing), HARM_CNT (4) successive in-window samples with hdet = 0 (the
line spans two periods: a 2.0 to 4.0 GHz step leaves the 500 ps line there with no
error), or the share bucket full ("Loss by share"). On the edge of the loss locked falls, LDET.loss_seen (and harm_seen for a
harmonic) is set, LOSSN counts it, and the controller re-acquires by itself through
S_RESET: the park and the detector reset with L = L_START, sel stepped to 0, the release,
a park scan where needed and the tap search, with no register write. A re-acquisition
that ends in S_LOCKED and gets out of the window for LOSS_CNT samples again before
locked has risen is a failed acquisition (the first acquisition after rst_n or a
restart counts too); RETRY (3) of them in a row set lol (LDET.lol_retry) instead of one
more re-acquisition, and the controller stays in S_LOCKED with locked = 0. A lock that
rose ends the run of failures.

A far-drift loss: in S_LOCKED, the drift step due on an edge that would be the
FAR_STEPS-th (16) successive drift step in one direction, with the flag that asks for it
never clear since the step before (no filtered sample with neither vc_hi nor vc_lo after
the blanking), is a loss instead of the step, with the same outcome as the others
(S_RESET, loss_seen and LOSSN, RETRY and lol; not harm_seen): going up (vc_lo), or going
down (vc_hi) from a code above the L_START register. A walk down at or below L_START is
not one: it is the start-up's own tracking of a line too slow at the window's fast end
(the lock above the window at 4.0 GHz beyond the slow corner, steps down from L_START),
which a restart would only repeat. The reason: after a 4.0 to 2.0 GHz step the
loop can hold D = T in the old band below the window's slow end, where the lock window
is met and vc_lo stays set; tracking then walked 14 cells with the old tap (the logic
bench). A drift that tracking follows clears its flag once vctrl has passed the
comparator's other threshold, within a few steps (below), and restarts the count; so do leaving S_LOCKED, a loss and a
restart. track_dis and force_band hold the count (no step is due) but a clear sample
still clears it. FAR_STEPS is a parameter only (no register field; 2..31, checked at
elaboration; a 5-bit count).

FAR_STEPS is 16 on the ladder of 0..248. The rule counts steps whose flag never cleared,
and a step that tracking does follow still leaves the flag set while vctrl lies within the
window comparator's hysteresis: a flag clears only once vctrl has passed its other
threshold. A slow drift that crosses an edge of the window leaves vctrl at that threshold,
each drift step moves the lock point by dv, so n = ceil(h / dv) steps (h the hysteresis)
pass with the flag never clear, and the rule lets them through when FAR_STEPS >= n + 1 (the
n-th step in a run is a loss when n >= FAR_STEPS). On the parameter files, h is the span of
the vwin entries (vc_lo: v_lo_fall - v_lo; vc_hi: v_hi - v_hi_fall) and dv the move of the
lock point (D = T, T from 250 to 500 ps) one code up from v_lo or one code down from v_hi,
on the line tables at each of their temperatures (run /work/runs/s7/C1b/far_arith,
far_arith.py and far_arith.txt):

| corner (file) | h vc_lo / vc_hi (vdd) | dv up from v_lo (vdd) | dv down from v_hi (vdd) | n max |
|---|---|---|---|---|
| tt (analog_tt.json) | 0.0167 / 0.0131 | 0.0018 .. 0.0066 | 0.0026 .. 0.0151 | 10 (vc_lo, 0 C, L = 55, D = 466.6 ps, dv 0.0018) |
| ff_cold (analog_ff_cold.json) | 0.0153 / 0.0118 | 0.0016 .. 0.0040 | 0.0017 .. 0.0082 | 10 (vc_lo, 50 C, L = 63, dv 0.0016) |
| ss_hot (the model bench's file of run /work/runs/s7/C2/model_ss_hot, its measured sub-bands) | 0.0154 / 0.0133 | 0.0022 .. 0.0098 | 0.0038 .. 0.0239 | 8 (vc_lo, 0 C, L = 15, dv 0.0022) |

So every measured table needs FAR_STEPS >= 11; 16 leaves 5 steps. ss_cold and ff_hot have
no table of the line of five bits: their vwin entries (the model bench's files of runs
/work/runs/coord/model_ss_cold and model_ff_hot, on the line of three bits; whether the
comparator has changed since is not checked here) give h = 0.0216 / 0.0175 vdd (ss_cold) and 0.0132 / 0.0106 (ff_hot); at
the smallest dv of the measured tables (0.0016 vdd) ss_cold needs 14 steps, so 16 holds
there down to dv = 0.0216 / 15 = 0.00144 vdd, a figure to be checked when its table is
measured. The tables show why the 4 of the 0..56 ladder fails on the new one: with dv a
quarter of the old step the same hysteresis takes about four times the steps (the logic
bench's drift_lo_up_4g and drift_lo_up_2g, run /work/runs/s7/C2/logic2: far losses in slow
ramps that tracking followed). The other bound is the rule's reason: after a 4.0 to 2.0
GHz step the walk with the old tap, from the 4.0 GHz lock code nearest the window's middle
to the first code whose 2.0 GHz lock point is above v_lo_fall, is 43 to 60 codes at tt, 65
to 86 at ff_cold and 39 to 40 at ss_hot (same run), longer than 16, so the rule still ends
it; 16 steps are the 4 steps of the 0..56 ladder (four sub-bands a band), so the far loss
comes after the same line delay walked as before, in four times the edges (steps DWELL +
BLANK = 8 edges apart, 32 ns at 2.0 GHz: the first 26 ns after the step and the loss on the
16th, 26 + 15 x 32 = 506 ns, in the scratch run below; 26 + 3 x 32 = 122 ns with 4). The logic bench's
step_4_to_2_ph0.71 shows the cost of that time (run /work/runs/s7/C1b/logic): locked stays
high through the walk (D = T, the lock window met) with the tap of 4.0 GHz, half a period
off, for longer than the bench's 150 ns hold, and the case fails on its skew at that lock;
no count of 11 or more ends the walk within 150 ns at 2.0 GHz (5 steps). The walk itself
ends as the rule says (a scratch copy of that case run 1000 ns on, run
/work/runs/s7/C1b/scratch_step: 15 steps, 16 -> 31, 32 ns apart, the far loss 506 ns after
the step, the park scan's pick 144 and locked again with the tap within the window 590 ns
after it, 1000 ns being the step row's bound). The model bench at tt gives step_down 591.1
ns (207.1 with FAR_STEPS = 4, run /work/runs/s7/C2/model_tt), step_up 49.3 ns, and the
temperature ramp 1.61 ps with 13 band steps, as with 4 (run /work/runs/s7/C1b/model_tt,
997 CPU s of the bench and its children).

Losses are not acted on while lol is set (the controller has given up until clr_lol) or
while CTRL.force_band is set (the band is the user's; locked still follows win_ok).
hdet is used before the tap is chosen only through `locked`: a harmonic start, should
one occur, never raises locked and is a loss on the first edge in S_LOCKED; a wrong hdet
reading of fewer than HARM_CNT samples at start-up changes nothing (the testbench checks
that the 4.0 GHz lock edge does not move).

### lol

lol is sticky: set when a window flag (vc_hi at L = 0, vc_lo at L = 248) persists after
lock for LIMIT cycles, when the acquisition meets vc_lo at L = 248 (band_lim), or after
RETRY failed acquisitions. Only CTRL.clr_lol clears it (with band_lim, lol_retry and the
failure count); clr_lol wins over every event of the same edge, a restart written in the
same write included (both act). While lol is set locked is 0: the two are never high
together and never rise together.

## Timing

Edges counted from the release of rst_n to locked (edge 1 is the first clk_lg edge after
the release):

- no scan (4.0 GHz): N = ACQ_SETTLE + (4 to 10) <= 15 (16 with tap_rule): at most 32 ns
  after the release (edge 1 comes up to one cycle after it); the search does not wait for
  the settled loop here ("Tap search"); the search on single samples gave N <= 11;
- with a scan started on edge M: the pick on M + 3 (two agreeing reads; up to M + 1 +
  PROBE_READS = M + 5 after disagreeing ones), the release on the pick (PROBE) or on the
  pick + 1 (a band pick, after S_REL); the lock detector's counts restart there, so the
  tap search's entry is on max(M + SCAN_SETTLE - 1, release + 3) at the earliest (the
  first edge with SRCH_IN = 2 in-window samples after the cleared one), on the loop's own
  settling in practice, and max(M + SCAN_SETTLE - 1, release + 1) + SRCH_CAP at the latest;
  then 4 to 10 edges (11 with tap_rule) to S_LOCKED; win_ok (LOCK_CNT = 3 in-window samples)
  is there by then unless the window broke during the search. M is 3 at 2.0 GHz at tt and
  the fast corners (the early rule), 4 or 5 at the slow corners (three samples). Figures by
  corner: docs/attempts/acquisition_2g-3.md (before the settled start) and
  docs/attempts/near_skew_2g-2.md (with it).

ACQ_SETTLE = 5 and SCAN_SETTLE = 4 (from a +ACQ_STEP step; from a scan's entry the tap search
waits SCAN_SETTLE - 1 edges) are set from the loop's measured settling: from the
park at 4.0 GHz the loop is within a few ps of lock 8 to 10 ns after the release at the
corners that ring the most (the loop bench's vctrl), and the first tap sample is taken
on edge ACQ_SETTLE; below 4.0 GHz the loop settles in fewer logic cycles. BLANK = 4
covers the flag path after a drift step (three edges of synchroniser and filter, and
the loop's settling of one cell's step). RST_CYCLES = 2 holds a restart's park two
cycles, against about a nanosecond for the park (cells/cp.sp).

The lock detector leaves these edges as they are where win_ok is there when sel reaches
the chosen tap (its counts run from the release: at 4.0 GHz the loop is in the window
from about edge 4 or 5, so LOCK_CNT = 3 samples are in by edge 6 or 7, before the tap
search ends on edge 9 to 15); otherwise locked rises on the first edge with win_ok.
A re-acquisition after a loss takes RST_CYCLES (or the taps from sel to 0, if more)
plus the start-up's edges from the release: in the testbench 2.0 -> 4.0 GHz locks 12
edges after the restart's release (14 to 16 after the loss), 4.0 -> 2.0 GHz 14 edges
after it (22 before the one-probe scan), with a park scan. A loss is acted on LOSS_CNT (HARM_CNT) samples after the error
left the window (hdet fell), plus the flags' delay and the synchroniser's half cycle: about
17 ns (9 ns for a harmonic) at 4.0 GHz, 34 ns at 2.0 GHz; by share within ceil(B /
SHARE_WT) + 1 = 12 cycles ("Loss by share").

## Registers

The map, with each field's address, bits, reset value, access, clamp and meaning, is
docs/registers.md: control (restart, clr_lol, drift tracking off, tap tracking off, tap
rule, manual band and tap), the timing counts as registers whose reset values are the
parameters (ACQ_SETTLE, SCAN_SETTLE, BLANK, DWELL, LIMIT, LOCK_CNT, LOSS_CNT, HARM_CNT,
RETRY, L_START, SHARE_WT, SHARE_DEPTH, TRK_CNT in FTAP[7:4]; clamped writes; RST_CYCLES,
FAR_STEPS, PROBE_READS, ACQ_STEP and the probe and band codes are parameters only), status (locked, lol, flags, state, band code, tap, the last search's
late samples), the lock detector's flags and sticky events (write 1 to clear: loss_seen,
harm_seen, share_seen) and the saturating loss count. Writes during the logic's reset
(rst_n low and the two edges after its release) are ignored. The host's reg_* are taken
on clk_lg, the input divided by 8, whose period moves with the input. A CTRL write with a
pulse bit (clr_lol, restart) leaves force_band, force_tap, tap_rule, track_dis and ttrk_dis
as they were. Every entry to S_LOCKED (the forced tap's too) loads the dwell and limit counts and
clears the blanking. The count of failed acquisitions saturates at 3 and is compared in
three bits (RETRY = 3 cannot wrap). With the band code of 0..248 every band-code field is
8 bits (FBAND, LSTART, BAND; clamps to 248), RETRY moved from LSTART[7:6] to its own
register 0x10, and `reg_addr` grew to 5 bits (0x11 .. 0x1F reserved): "Dotap controller
registers", section "What moved with the band code of 8 bits".

## Not there yet

- With force_tap set at start-up, locked rises (once win_ok is there) while sel may
  still walk to the forced tap; with tap_rule written after lock, sel steps to k - 1
  with locked high.
- The lock detector watches the main detector's error only; a tap out of its window is
  corrected by tap tracking (once locked is high), not flagged.
- The nearer tap rests on the skew decision's threshold following -T/16 (dotap_skewhc,
  cells/dotap.sp) and on even taps: with an adjacent spacing off T/8 the first tap with
  late = 1 can lie up to the spacing's excess beyond +T/16 (inside the tracking window,
  which is 1.25 taps wide). The threshold holds for a return edge at fb_in as fast as the
  tree fixture's (cells/dotap.sp's header, the skew decision): a slower one moves it
  earlier, so the search keeps a tap whose return edge comes earlier than -T/16, and tap
  tracking leaves it there (late = 1, over = 0).
- Tap tracking follows a drift, not a jump: a return edge that lands between +7T/16 and
  +19T/32 (folded), about half a period off, reads late = 0 with over = 1, which clears
  the counts, so no step is made there (the rule of the interface: not a physical reading
  near the window); a restart's tap search recovers it.
- Tap tracking counts successive samples only: a glitch every TRK_CNT samples or so on a
  tap just outside its window delays the step (it never makes one).
- Within S_LOCKED before locked has risen, the share bucket and the run rules count the
  samples of a loop that still rings after the park: a ringing loop whose bad share stays
  above 1/4 for about 11 samples after the tap search ends is a (failed) acquisition.
- No re-acquisition while force_band is set or lol is set; a restart clears neither
  force_band nor lol.
- RETRY is at most 3 and the 4-bit counts at most 15 (their register fields).
- The start code, the park scan's codes and ACQ_STEP are the interface's first values on
  the ladder of 0..248 (4 times the old codes, by mean delay), which the line's code table
  on the cells with five band bits keeps (commit c6ad751 of branch w-L); the loop bench has
  run them at tt, 4.0 GHz only (run /work/runs/s7/L/loop_tt_4g200), not at 2.0 GHz or the
  other corners here.
- The testbench's line model is the tt tables of the cells with three band bits, with
  sub-band 4c at band c and the sub-bands between linear (rtl/tb/tb_dotap_ctrl.sv's header):
  the cells with five band bits have their own steps (cells/vcdl.sp's header: a sub-band
  step 4.7 to 7.2 % of a cell's delay at the 4.0 GHz lock point) and no table at vdd yet.
- Drift tracking steps one cell's sub-band (a quarter of the old step) per DWELL + BLANK
  edges at most, so the line's delay that tracking follows in a given time is a quarter of
  what it was with the same counts (DWELL and BLANK are registers).

## Building and checking

From the project root:

    # d_cosim simulation for ngspice (Icarus, -g2012)
    mkdir -p build/rtl
    iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp \
        rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv

    # testbench (prints cases and failures = N, exits 1 on a failure): make tb
    iverilog -g2012 -o build/rtl/tb_dotap_ctrl.vvp rtl/tb/tb_dotap_ctrl.sv rtl/dotap_ctrl.sv
    vvp -n build/rtl/tb_dotap_ctrl.vvp

    # the testbench against the deliberate test bugs of tests/mutants/: make mutants
    bash tests/run_mutants.sh

    # lint and synthesis
    verilator --lint-only -Wall rtl/dotap_ctrl.sv
    verilator --lint-only -Wall --top-module dotap_ctrl_cosim rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv
    yosys -p "read_slang rtl/dotap_ctrl.sv; synth -top dotap_ctrl; check -assert; stat"

Verilator -Wall is clean on both commands and Yosys's check passes: 2378 generic cells,
282 flops, no latch (run /work/runs/s7/C1/yosys, stat.txt; main's controller of the 0..56
ladder: 2260 cells, 260 flops, stat_main.txt there). Before synthesis's optimisation
(`proc; opt`) the flops are 286 against 262: the band word 16 bits wider, and the code, its
copy one edge old, FBAND and L_START 2 bits wider each (the json files there); synth then
leaves 282 and 260. With the far count of 5 bits (FAR_STEPS = 16): both Verilator commands
clean, Yosys's check 0 problems, 2453 generic cells, 283 flops, no latch (run
/work/runs/s7/C1b, verilator.log, verilator_cosim.log, yosys_full.log).

What the testbench checks (rtl/tb/tb_dotap_ctrl.sv; its header gives the line, pump,
window-flag, lock-detector flag, detector and tree models and the derivation of every
expected edge): 204 cases, each against the exact edge that the sequence above gives and
against its bound: start-up at 250 to 500 ps for three corner scalings of the measured tt
line tables (no scan at 4.0 GHz; both scan outcomes and the probe's boundary; a +ACQ_STEP step
after a scan, in S_LOCKED before locked rose; the slow limit), 96 tap phases with runs of
3, 4 and 5 taps (the tap model's decisions at -T/16 and +3T/32; the expected tap is the
specification's nearer tap, the one whose return edge lies nearest the input edge, not the
controller's rule; the search's edges from a replay of its rule), locks
above the window and the tracking steps down that follow, vc_lo pulses of two and of three
samples after the first samples, vc_lo in the first real sample (the early rule:
BAND_LONG; PROBE with the tap search on the pick), vc_lo from 1.1 cycles after the release
(no early scan, three samples, BAND_LONG), a probe read while the park settles (lag 1,
then 0: PROBE on the third read), lag glitches on the probe's first read at a PROBE and at
a band period, comparator glitches, both window flags at once, drift tracking, every
register (reset values, read-only addresses, every clamp, LSHARE, writes during the
logic's reset, forced band walks and taps, tap_rule, track_dis, clr_lol, a CTRL write with
a pulse bit keeping the mode bits), force_tap at start-up into tracking (the first step
DWELL edges after S_LOCKED), restarts in every state, and the lock detector: locked waiting
for win_ok after the tap search and after a restart, the hysteresis (LOSS_CNT - 1 and
HARM_CNT - 1 samples change nothing), a window loss and a harmonic loss with
re-acquisition and their events, an hdet error before the 4.0 GHz lock that must not move
it, frequency steps 2.0 -> 4.0 GHz (a harmonic lock at 2 T) and 4.0 -> 2.0 GHz re-acquired
without a register write, lol after RETRY acquisitions without lock, RETRY = 1, clr_lol
with a restart; loss by share: the review's pattern (seven out of the window, three in it
with hdet = 0, for 2000 cycles: locked falls on the 11th sample), shares 1/3, 2/7 and 3/10
(a loss, LDET.share_seen, LOSSN) and 1/4, 1/5 and 1/8 in runs of two (none); far drift: the
far loss on the FAR_STEPS-th step of a fast ramp up and of a walk down from above L_START,
none for a walk down whose FAR_STEPS-th step starts at L_START, none in a slow ramp whose
flag clears between steps, and the count cleared by a restart. Monitors on every edge: sel
moves by at most one tap a cycle, drift steps change one cell, cp_rst and locked are never
both high, locked and lol are never both high, band decodes the code, no X or Z after the
release, the main detector is reset on every move of L down from a slower-than-T state,
scans start only on their start condition and run edge for edge (the park with L
unchanged, the probe, the pick from two agreeing falling-edge lag samples), a reference
lock detector (the counts above and the share bucket, on the model's flags and the counts
written) gives locked on every edge and the outcome of every loss, with a reference of
drift tracking that gives the edge of every drift step and of every far-drift loss; and,
from the definition of Locked rather than the controller's rule, locked low once every
sample has been bad (a window flag set or hdet = 0, read from the flags) for
ceil(4 SHARE_DEPTH / SHARE_WT) successive samples in S_LOCKED. Issue 13's tap tracking and
the search's filter (appended cases): forced decisions (TRK_CNT - 1 samples of either kind:
no step; TRK_CNT early samples: +1 on the edge that sees the last, TAP following; over held:
-1 steps BLANK + TRK_CNT edges apart through 0 -> 7; late = 0 held: +1 through 7 -> 0; late
= 0 with over = 1: no step, and it breaks both runs; a window sample breaks a run;
ttrk_dis, force_tap and tap_rule: no step; the first step TRK_CNT edges after the write
that clears ttrk_dis; TRK_CNT = 2), locked high and S_LOCKED through every step; the
model's tree drifting later by 1.36 taps, earlier by 2.88 and back (one direction of step
a leg, the return edge in the window after each, back on the first tap), the hysteresis
(x just inside either edge of the window: no step; just outside: one step and none back);
one late glitch on each sample that the tap search reads, one start-up each, for seven
tree phases and runs of 3, 4 and 5: the nearer tap in every run. The tap search's entry
after a park scan or a +ACQ_STEP step comes from the reference lock detector's count of successive
in-window samples (srch_from: the first edge with SRCH_IN of them, SRCH_CAP at the latest),
in every start-up case; srch_cap_case holds lag_w after a PROBE pick (the search on the
release + 1 + SRCH_CAP) and then lets the loop settle by itself. With issue 14 the
testbench runs the controller of the band code of 0..248: its line model gives sub-band 4c
the tables' band c and the sub-bands between linear in the next band's step, so every
start-up path is the one of the 0..56 ladder with its codes times 4 (the 33 start-up rows
lock on the same edge and the same tap as main's testbench on main's controller, with L
times 4: run /work/runs/s7/C1/oldtb, compare.txt); the cases whose expected values changed
with the ladder say so in its header (the register case, the forced walks, force_tap into
tracking, the far drift down, the fast ramps' end at c_far). With FAR_STEPS = 16 the far
ramps are linear over 60 edges but held at most 3 codes ahead of the code that tracking has
reached (the corner at which the slow end of L + 3 lies at 0.98 T), with the pump's reach
checked on every edge, and the steps that resume after track_dis walk to the tables' code
with no loss (13 steps). It takes 43.1 s of one core (run /work/runs/s7/C1b/tb6.log, the
process's user time: 204 cases, 0 failures; before, 43.9 s, run /work/runs/s7/C1/tb5.log at
commit 1b374f2). It is a design aid, not yet a sign-off bench: the logic bench row stands in
signoff/pending. rtl/tb/elab_checks.sh builds the controller with out-of-range and
unordered parameter sets (negative, unordered or above 248 PROBE / BAND codes, L_START
below 0 or above 248, ACQ_STEP 0 or above 248, SHARE_WT, SHARE_DEPTH, PROBE_READS, RETRY,
TRK_CNT, SRCH_IN, SRCH_CAP, FAR_STEPS) and expects each to fail (26 sets; FAR_STEPS 2 and 31 must build). tests/mutants/ holds 73 deliberate
test bugs (patches, each saying so in its first lines; tests/run_mutants.sh applies each
to a copy and runs the testbench with +first_fail, which stops at the first failure; a
patch that does not apply or does not build, or a run with no result, is an error of the
script, not a catch). With issue 14 each was re-made on the controller of the 8-bit band
code (the same bug on the new lines: 61 by the old patch with line offsets only, 12 ported
line by line, m13 on the 5-bit cells, m14 on FBAND's clamp to 248, m33 on RETRY at 0x10,
m20's added cast 8'(PROBE)); none was retired (every rule they weaken is still there). On
the controller of the band code of 0..248 all 73 were caught (`bash tests/run_mutants.sh
2`, log /work/runs/s7/C1/mutants3.log at commit 1b374f2, every patch applying without
offset or fuzz, 1358.1 CPU s of the script and its children, 12.4 min on two cores). With
FAR_STEPS = 16 every patch was re-made without offset (m39, m40, m41 and m53 quote the far
count's changed lines) and all 73 were caught (log /work/runs/s7/C1b/mutants.log, 1404.1
CPU s of the script and its children, 12.1 min on two cores). Before: log /work/runs/E/mutants2.log, 1240 CPU s, 10.6 min. m73 to m76 weaken the tap search's start on a settled
loop: no wait, no cap, one in-window sample, the wait also without a scan;
m47_release_search_removed (the search one edge after a PROBE pick's release) was retired
with that rule, since the release edge never has the settled loop; m57 was rewritten on the
new S_ACQ branch with the same bug; m48 (SCAN_SETTLE not moved by one) is caught by
srch_cap_case's SCAN_SETTLE = 12 part, since at the default counts the settled wait ends
after the count. m63 to m72 weaken issue 13's new rules: tap tracking's direction, TRK_CNT, the BLANK after a
step, ttrk_dis, force_tap, the late = 0 with over = 1 sample, a window sample breaking a
run, the search deciding on one sample or on the second sample whatever it says, and
over's synchroniser (two flops); m01, m10, m14, m34, m47 (since retired) and m58 were rewritten on the new
code with the same bugs. m71 (the second sample decides) is caught only by the glitch
cases (run without +first_fail: the eight glitch cases fail and nothing else, run
/work/runs/C/mq/m71_tap_second_sample_decides). m62 (the acquisition in S_LOCKED before
lock removed) was let through by the first run of this set (/work/runs/C/mutants1, 69 of
70): with the longer search the start-up cases' +8 vc_lo comes while the search still runs,
so a case now reaches that path directly (a PROBE pick with LOCK_CNT = 15 and a vc_lo in
S_LOCKED before locked rose). Earlier: m43 puts back the lead_w rule that attempt 3
removed; m49 to m62 (m51 and m52, the tap search's confirmation of attempt 3, went with
that rule) remove or weaken the rules of acquisition_2g attempt 3 and issue 13 part 1: the
early rule's one-cycle reach, the scan's two agreeing reads, the loss by share (the rule,
its weight, hdet, its clearing, LSHARE's clamp, share_seen), the force_tap loads, the CTRL
pulse rule, the lock detector's first-flop samples, the acquisition in S_LOCKED before lock.

The wrapper instantiates the controller with its own defaults (the product's settings);
it has no parameters of its own, so the two cannot disagree.

## In ngspice (d_cosim)

`benches/ctrl_cosim.inc` defines

    .subckt ctrl clk_lg rst_n lag late over vc_hi vc_lo hdet lag_w lead_w band0 ... band39 s0 s1 s2 cp_rst pd_rst locked lol vdd vss

with the bridges and the d_cosim instance:

    .model ctrl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
    .model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12
    .model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dotap_ctrl.vvp"] delay=1e-12
    acosim [d_clk_lg d_rst_n ... d_a4 ... d_w0] [q_b39 ... q_b0 q_s2 q_s1 q_s0 q_cp q_pd q_lk q_lol] null ctrl_vvp

(band0 .. band39 since issue 14: cell k takes band[5k+4:5k]; the wrapper's din is 24 bits
with reg_addr[4:0], and its outputs are two ports, dhi = band[39:16] and dlo =
{band[15:0], sel, cp_rst, pd_rst, locked, lol}, one after the other in the one output list
of 47 nodes.)

Inputs are normalised to the supply by B sources and sliced at one half; outputs are
scaled back to vss..vdd by B sources. The register inputs are tied to 0 inside.

Facts met here (ngspice 45, Icarus 13):

- Each vector is listed in the instance line from its most significant bit. The instance
  has one input list and one output list (a second output list is refused: "Too many
  connections -- expecting model name"); several output ports of the module follow one
  another in that list, in their order of declaration.
- The default d_cosim and bridge delays are 1 ns: they are set to 1 ps here.
- An adc_bridge with in_low < in_high makes UNKNOWN during an edge; Icarus counts
  0 -> x -> 1 as two rising edges, so in_low = in_high.
- An output vector wider than 32 bits hangs ngspice (the main thread spins in the
  shim's step()) as soon as one of its bits N-32 .. 31 is 1; with 38 bits, bits 6 to
  31 hang and the others work. So reg_rdata is not in the wrapper's output, and the 47
  outputs are two ports of 24 and 23 bits (a test module of that shape read back every
  bit equal to Icarus's own run, run /work/runs/s7/C1/vec; the wrapper's 40 band bits read
  back as the decode of L = 16, 21, 144, 80 and 112 in ngspice, run /work/runs/s7/C1/cosim).
- An output that the logic has not driven yet is UNKNOWN to the dac bridges: band,
  sel, locked and lol then read 0, cp_rst and pd_rst read 1 (their own dac model,
  out_undef = 1).
- The flops leave their unknown state only on a reset edge or a clock edge with rst_n
  low: a reset held low from time 0 applies on the first clk_lg edge.
- sim_args is lowered in case and no environment variable is expanded in it:
  `$X/a.vvp` gives "$x/a.vvp: Unable to open input file." and the run goes on with
  dead outputs and exit code 0; `${X}` stops ngspice ("Cannot compute substitute").
  Read the log for "Unable to open input file".

How the vvp file is found: the .inc names it `$ROOT/build/rtl/dotap_ctrl.vvp`. signoff
replaces `$ROOT` with the project root in every deck and included file, and links the
file into the run folder as `./cosimNNN` (so the lower-casing does no harm). signoff
builds nothing: build the vvp before `signoff sim` or `signoff run`. By hand, replace
`$ROOT` first, e.g.

    sed "s#\$ROOT#$PWD#g" benches/ctrl_cosim.inc > RUNDIR/ctrl_cosim.inc
    cd RUNDIR && ngspice -b DECK.sp      # .spiceinit: set num_threads=1
