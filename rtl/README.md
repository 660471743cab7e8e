# rtl: the Dotap controller

`dotap_ctrl.sv` is the logic of the deskew buffer: the start-up against harmonic lock,
the band search (a park scan on the main detector's `lag`), the tap search, lock, drift
tracking and loss of lock, and a small register block. It runs on clk_lg (the input
clock divided by 8: 250 to 500 MHz) with an asynchronous active-low reset `rst_n`.
`dotap_ctrl_cosim.sv` wraps it for ngspice's d_cosim. `tb/tb_dotap_ctrl.sv` is a
self-checking Icarus testbench.

The sequence is built for a short lock: at 4.0 GHz the loop acquires in its start band
from the release of `rst_n` and the tap search overlaps the end of its settling, so
`locked` rises on the tenth to twelfth clk_lg edge after the release (18.5 to 23.5 ns in
the loop bench at every corner); below about 3.7 GHz a park scan picks the band first (75
to 85 ns at 2.0 GHz). Figures by corner:
the README's results.

## Conventions

- Band code L = 0..56 (0 = fastest line). With q = L / 8 and r = L % 8, cells
  0..r-1 take band q+1 and the others band q; cell k takes `band[3k+2:3k]`.
  The sum of the eight cells' band codes is L. `band` is registered together with the
  internal code, so it changes on the edge that changes the code.
- `vc_hi`: vctrl above the fast end of the control window (0.70 * vdd; the line wants
  less delay); `vc_lo`: below the slow end (0.40 * vdd; it wants more delay).
- `lag` = 1: the main detector's reference edge (p0) came first, the line is slower
  than one period. `late` = 1: the tree's return edge came after the input edge
  (less the skew decision's threshold).
- `cp_rst` parks vctrl just above the window's fast end (about 0.72 * vdd, cells/cp.sp)
  and holds the pump off; `pd_rst` holds the main detector in reset. Both are a flop
  ORed with !rst_n: the analog loop is released when rst_n rises, while the logic's own
  two-flop reset synchroniser lets the logic out of reset on the second clk_lg edge
  after that (edge numbers below count from the release: edge 1 is the first rising
  edge after it, and the logic's first active edge is edge 3; a register write in
  those cycles is lost).
- Synchronisers: `vc_hi`, `vc_lo` and `lag` are sampled first on the falling edge of
  clk_lg and again on the rising edge, so the logic acts on edge n on the sample taken
  at n - 3/2. `late` passes two rising-edge flops: the logic acts on edge n on the
  sample taken at n - 2, which reflects the select set at n - 3. The synchronisers are
  reset by rst_n itself, so they sample from the release on.
- A window flag counts ("filtered") when two successive synchronised samples agree;
  the park scan starts on `vc_lo` in three successive samples.
- `band`, `sel`, `locked` and `lol` come straight from flops; `reg_rdata` is
  combinational from `reg_addr`.

## Sequence

| State | Outputs | Leaves when |
|---|---|---|
| (rst_n low) | cp_rst = 1, pd_rst = 1, L = L_START, sel = 0 | rst_n rises: the loop is released, the logic starts in S_ACQ on edge 3 |
| S_ACQ | pump and detector running in band L | vc_lo in three samples (before a scan): to S_SCAN; filtered vc_lo (after a scan): L += 8, settle again; ACQ_SETTLE edges after the release (SCAN_SETTLE after a scan's release): to S_TAP |
| S_SCAN | cp_rst = 1 (vctrl parked, pump off), detector armed, L = PROBE_0 (two cycles), PROBE_1, PROBE_2 | the first probe with lag = 1, or none after the last: to S_REL with the band it picks |
| S_REL | L = the picked band, pd_rst = 1, cp_rst = 1 | one cycle: cp_rst and pd_rst fall, to S_ACQ |
| S_TAP | sel moves by at most one tap a cycle | sel reaches the first tap k at which late turns 0 -> 1 (k - 1 with tap_rule): locked, to S_LOCKED; a vc_lo as in S_ACQ ends it |
| S_LOCKED | locked = 1 | drift tracking, below; restart (register) or reset |
| S_RESET | cp_rst = 1, pd_rst = 1, L = L_START, sel stepped back to 0 | restart only: RST_CYCLES cycles and sel = 0, then the same release as after rst_n |

`vc_hi` is not acted on before lock: with L_START = 4 the loop at 4.0 GHz locks at
every corner, at the slow corners a little above the window's fast end (ss_hot: about
0.73 * vdd), and drift tracking steps L down by one cell after lock. A loop that locks
there is locked (D = T); only the window margin is short until tracking steps.

### Start band and harmonic lock

The line starts in band code L_START = 4 (cells 0..3 in band 1, cells 4..7 in band 0),
vctrl parked at the window's fast end. The main detector's enable is retimed on p1's
rising edge (cells/dotap.sp), so it arms between p0 and p8 of one input edge and
pairs the line's edge n with the input's edge n+1 whether the line is then faster or
slower than one period; the start band's delay at the park is below one period of
4.0 GHz at every corner (line bench figures at 0.70 * vdd, ps: tt 191.8, ss_hot 254.3,
ss_cold 230.4, ff_hot 170.3, ff_cold 153.2 at L = 4; ss_hot is 2 % above 250 ps, so
its loop locks just above the window) and far below two periods, so the loop cannot
settle at 2T. Why 4: one period of 4.0 GHz (250 ps) then lies inside or at the window
at every corner (at L = 4 the window spans about 192 to 334 ps at tt, 153 to 273 ps at
ff_cold and 254 to 397 ps at ss_hot), so at 4.0 GHz no band search is needed; L = 3
puts the fast corners' lock points at 0.41 to 0.43 * vdd, where the approach's
undershoot crossed vc_lo and started a needless scan.

### Park scan

Below about 3.7 GHz the period lies beyond the start band's slow end and vc_lo stays
high: the scan then compares the line's delay at the park with the period, band by
band, with the pump off. `lag` at the park is memoryless: the detector stays armed
while the park speeds the line up (the line then stays faster than one period) and
while the probes slow it down, so each probe reads D_park(probe) > T. The first probe
stands two cycles, since the park takes about a nanosecond (cells/cp.sp) to move vctrl
from the slow end to the fast end.

The probes are bands 3, 5 and 7 (codes 24, 40, 56) and the band picked for each
outcome puts the period near the middle of its window at every corner, from the line
bench's tables (delay at 0.70 and 0.55 * vdd by band; the middle of a band's window is
about 1.24 times its fast end): with p the first band whose fast-end delay exceeds T,
the band whose window centre is nearest T is about round(0.81 p - 0.97) at tt, ss_hot
and ff_cold alike. The first probe with lag = 1 picks BAND_0 = band 1 (p = 3), BAND_1 =
band 3 (p = 4 or 5), BAND_2 = band 4 (p = 6 or 7); none picks BAND_NONE = band 6 (p =
8). After the pick the detector is reset for one cycle (S_REL), since the fall in delay
could leave it paired with the wrong input edge, and the loop is released from the
park. If the pick's window still misses the period, vc_lo steps L up by one band.

### Tap search

`late` is 1 on a run of about four adjacent taps (the return edge in the half period
after the input edge, the skew decision's threshold included) and 0 on the others. The
search starts with sel on the tap s0 where it stood (0 after a start-up) for three
cycles, so the first sample is s0's. late(s0) = 0: sel walks up one tap a cycle looking
for the first 1; late(s0) = 1: it walks down looking for the first 0, at k - 1. Each
sample comes back three edges after sel stood on its tap, so sel walks ahead, at most
four taps from s0, and walks to k when the change comes back; locked rises on the edge
that puts sel there. Four taps seen alike in one direction mean a run of five, so k is
then the next one. For runs of 3, 4 or 5 taps and every phase of the tree this takes 5
to 7 edges from the entry to S_TAP (the testbench checks every case).

## Timing

Edges counted from the release of rst_n to locked (edge 1 is the first clk_lg edge after
the release):

- no scan (4.0 GHz): N = ACQ_SETTLE + (5 to 7) <= 12: at most 24 ns after the release
  (edge 1 comes up to one cycle after it), 18.5 to 23.5 ns in the loop bench;
- with a scan started on edge M: the scan ends on M + 3, M + 4 or M + 5 (by the probe
  that answers), then N <= M + 5 + 1 + SCAN_SETTLE + 7 = M + 17; M is 4 to 6 at 2.0 GHz
  (vc_lo rises a few ns after the release, and three samples of it take two cycles), so
  N is about 20 to 23 edges, 75 to 85 ns at 2.0 GHz in the loop bench (M = 6).

ACQ_SETTLE = 5 and SCAN_SETTLE = 4 are set from the loop's measured settling: from the
park at 4.0 GHz the loop is within a few ps of lock 8 to 10 ns after the release at the
corners that ring the most (the loop bench's vctrl), and the first tap sample is taken
on edge ACQ_SETTLE - 1; below 4.0 GHz the loop settles in fewer logic cycles. BLANK = 4
covers the flag path after a drift step (three edges of synchroniser and filter, and
the loop's settling of one cell's step). RST_CYCLES = 2 holds a restart's park two
cycles, against about a nanosecond for the park (cells/cp.sp).

## Registers

| Addr | Name | Bits |
|---|---|---|
| 0x0 | CTRL (rw) | [0] force_band, [1] force_tap, [2] tap_rule, [3] track_dis; write 1: [6] clear lol and band_lim, [7] restart |
| 0x1 | FBAND (rw) | [5:0] forced band code (clamped to 56); L walks to it one cell a cycle, in the search and after lock; while it walks down the main detector is held in reset and re-arms at the end |
| 0x2 | FTAP (rw) | [2:0] forced tap: the search is skipped and sel walks to it by +-1 |
| 0x3 | TACQ (ro) | ACQ_SETTLE |
| 0x4 | TBLANK (ro) | BLANK |
| 0x5 | LSTART (ro) | L_START |
| 0x6 | TDWELL (ro) | DWELL |
| 0x7 | TLIMIT (ro) | LIMIT |
| 0x8 | STATUS (ro) | [0] locked [1] lol [2] tap_none (the change was inferred at the four-tap limit) [3] scanned [4] band_lim [5] lag [6] vc_hi [7] vc_lo (synchronised) |
| 0x9 | STATE (ro) | [2:0] state (0 S_RESET, 1 S_ACQ, 2 S_SCAN, 3 S_REL, 4 S_TAP, 5 S_LOCKED), [6:4] sel |
| 0xA | BAND (ro) | [5:0] L |
| 0xB | TAP (ro) | [2:0] k, [6:4] k-1 |
| 0xC | LATEV (ro) | late seen at each tap in the last search (bit i = tap i; taps not visited read 0) |
| 0xD..0xF | | read 0 |

## Not there yet

- `locked` means that the sequence finished, not that a lock detector saw the error
  within a window; `lol` is sticky and set only at a band limit, and it can be high
  together with locked. With force_tap set at start-up, locked rises while sel still
  walks to the forced tap.
- No harmonic or false-lock detector, and no re-acquisition after a frequency step
  without a restart: a 2.0 to 4.0 GHz step leaves the line at two periods.
- The timing counts are parameters (register read-back only); writes are not decoded.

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

What the testbench checks (rtl/tb/tb_dotap_ctrl.sv; its header gives the line, pump,
window-flag, detector and tree models and the derivation of every expected edge): 159
cases, each against the exact edge that the sequence above gives and against its bound:
start-up at 250 to 500 ps for three corner scalings of the measured tt line tables (no scan
at 4.0 GHz; each scan outcome; a +8 step after a scan; the slow limit), 96 tap phases with
runs of 3, 4 and 5 taps, locks above the window and the tracking steps down that follow,
vc_lo pulses of two and of three samples, comparator glitches, drift tracking, every
register (reserved addresses, the FBAND clamp, forced band walks and taps, tap_rule,
track_dis, clr_lol) and restarts from S_LOCKED, from the middle of a scan and of a tap
search. Monitors on every edge: sel moves by at most one tap a cycle, drift steps change
one cell, cp_rst and locked are never both high, band decodes the code, no X or Z after
the release, the main detector is reset on every move of L down from a slower-than-T
state, scans start only on three vc_lo samples. It takes about 50 s of one core. It is a
design aid, not yet a sign-off bench: the logic bench row stands in signoff/pending.
tests/mutants/ holds 22 deliberate test bugs (patches, each saying so in its first lines;
tests/run_mutants.sh applies each to a copy): the testbench catches all 22.

The wrapper instantiates the controller with its own defaults (the product's settings);
it has no parameters of its own, so the two cannot disagree.

## In ngspice (d_cosim)

`benches/ctrl_cosim.inc` defines

    .subckt ctrl clk_lg rst_n lag late vc_hi vc_lo band0 ... band23 s0 s1 s2 cp_rst pd_rst locked lol vdd vss

with the bridges and the d_cosim instance:

    .model ctrl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
    .model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12
    .model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dotap_ctrl.vvp"] delay=1e-12
    acosim [d_clk_lg d_rst_n ... d_w0] [q_b23 ... q_b0 q_s2 q_s1 q_s0 q_cp q_pd q_lk q_lol] null ctrl_vvp

Inputs are normalised to the supply by B sources and sliced at one half; outputs are
scaled back to vss..vdd by B sources. The register inputs are tied to 0 inside.

Facts met here (ngspice 45, Icarus 13):

- Each vector is listed in the instance line from its most significant bit.
- The default d_cosim and bridge delays are 1 ns: they are set to 1 ps here.
- An adc_bridge with in_low < in_high makes UNKNOWN during an edge; Icarus counts
  0 -> x -> 1 as two rising edges, so in_low = in_high.
- An output vector wider than 32 bits hangs ngspice (the main thread spins in the
  shim's step()) as soon as one of its bits N-32 .. 31 is 1; with 38 bits, bits 6 to
  31 hang and the others work. So reg_rdata is not in the wrapper's output (31 bits).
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
