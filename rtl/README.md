# rtl: the Dotap controller (first cut)

`dotap_ctrl.sv` is the logic of the deskew buffer: start-up against harmonic lock,
band search, tap search, lock, drift tracking and loss of lock, and a small register
block. It runs on clk_lg (the input clock divided by 8: 250 to 500 MHz) with an
asynchronous active-low reset `rst_n`. `dotap_ctrl_cosim.sv` wraps it for ngspice's
d_cosim. `tb/tb_dotap_ctrl.sv` is a self-checking Icarus testbench.

## Conventions

- Band code L = 0..56 (0 = fastest line). With q = L / 8 and r = L % 8, cells
  0..r-1 take band q+1 and the others band q; cell k takes `band[3k+2:3k]`.
  The sum of the eight cells' band codes is L.
- `vc_hi`: vctrl at the fast end of the window (the line wants less delay);
  `vc_lo`: at the slow end (it wants more delay).
- `late` = 1: the tree's return edge came after the input edge.
- `lag`, `late`, `vc_hi`, `vc_lo` each pass a two-flop synchroniser: the logic sees a
  value two clk_lg edges after it was captured.
- `rst_n` is asserted at once and released through a two-flop synchroniser, so all
  of the logic, the register block included, leaves reset on the second clk_lg edge
  after `rst_n` rises (a register write in those two cycles is lost).
- Every output (band, sel, cp_rst, locked, lol) comes straight from a flop.
  `reg_rdata` is combinational from `reg_addr`.

## States

| State | Outputs | Leaves when |
|---|---|---|
| S_RESET | cp_rst = 1, L = 0, sel stepped back to 0 | RST_CYCLES cycles done and sel = 0 |
| S_BAND_WAIT | cp_rst = 0 | BAND_SETTLE cycles done |
| S_BAND_EVAL | | vc_lo: L += 8 (capped at 56), to S_BAND_WAIT; vc_hi: L -= 1, to S_BAND_WAIT; neither for BAND_HOLD cycles: to S_TAP_SCAN |
| S_TAP_SCAN | sel = 0, 1, ... 7, one +1 step a cycle, then 7 | pipelined: `late` for tap j is recorded TAP_SETTLE cycles after sel became j; after tap 7 (7 + TAP_SETTLE cycles) |
| S_TAP_CHOOSE | | one cycle |
| S_TAP_MOVE | sel steps +-1 a cycle, the shorter way | sel = chosen tap |
| S_LOCKED | locked = 1 | restart (register) or reset |

- Tap choice: k is the first tap (from 0) where `late` goes from 0 to 1 as sel rises,
  cyclically (late[k-1] = 0, late[k] = 1): there the return edge lies 0 to T/8 after
  the input edge. k and k-1 are recorded (register TAP); CTRL.tap_rule selects k (0,
  the default) or k-1 (1). More than one 0 -> 1 transition sets status tap_multi and
  takes the first. None: sel = 0, status tap_none, and locked is still set (the line
  is locked; the tap is not known to be right).
- For this to work the skew detector's decision must be 1 over part of the period
  after the input edge and 0 over the rest (for instance re-armed half a period after
  the input edge), so that both values occur among the eight taps.
- Both flags at once counts as neither. A flag that the band cannot follow (vc_hi at
  L = 0, vc_lo at L = 56) for LIMIT cycles ends the band search with status band_lim
  and lol set.
- Drift tracking in S_LOCKED: vc_lo (vc_hi) held for DWELL cycles steps L by +1 (-1),
  one cell a step, then counts afresh; held for LIMIT cycles at a limit, it sets the
  sticky lol (cleared by reset or CTRL[6]; locked stays 1).

## Timing

Counted in clk_lg rising edges from the release of `rst_n` to `locked`:

    N = 2 + R + S_B + H + (n_up + n_dn) * (S_B + 1) + 7 + S_T + 1 + d + 1

R = RST_CYCLES, S_B = BAND_SETTLE, H = BAND_HOLD, S_T = TAP_SETTLE; n_up band steps of
+8, n_dn steps of -1, d = 0..4 steps from tap 7 to the chosen tap. cp_rst falls on
edge 2 + R. The band outputs follow the code one cycle later.

The tap scan is pipelined. Let E0 be the edge that enters S_TAP_SCAN. sel is 0 there
(S_RESET left it at 0 and the band search keeps it), steps +1 on every edge and is j
from edge E0 + j (tap 0 counts as selected on E0), then stays at 7. `late` for tap j
is recorded on edge E0 + j + S_T, so every tap, tap 0 included, has exactly S_T
cycles from its select step to its sample. After tap 7 (edge E0 + 7 + S_T) the scan
ends: 7 + S_T cycles, where the first cut, which held each tap S_T cycles, took 8 * S_T.

With the defaults (R, S_B, H, S_T) = (2, 4, 4, 3): N = 24 + 5 (n_up + n_dn) + d (the
first cut's scan made it 38 + 5 (n_up + n_dn) + d). Worst case (d = 4):

| Band steps n_up | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| cycles | 28 | 33 | 38 | 43 | 48 | 53 | 58 | 63 |
| at 4 GHz (2 ns a cycle), ns | 56 | 66 | 76 | 86 | 96 | 106 | 116 | 126 |
| at 2 GHz (4 ns a cycle), ns | 112 | 132 | 152 | 172 | 192 | 212 | 232 | 252 |

Each -1 step (a window narrower than one band) adds 5 cycles; at most 7 follow an
up step. The analog side must settle within the waits: after a band step the flags
are read S_B edges later and reflect vctrl S_B - 2 edges after the step. After the
step to tap j, `late` is sampled S_T edges later through the two synchroniser flops,
so the value captured on edge S_T - 2 after the step must be that of tap j; since sel
moves on to tap j + 1 one edge after the step, it must also not yet be that of a later
tap. S_T is therefore the exact select-to-sample latency, not a margin.

TAP_SETTLE is 3: `late` must reflect the new tap one clk_lg edge after the select changes
(the value captured on that edge is the one recorded for the tap). The skew decision of
cells/dotap.sp samples clk_in at every return edge, so after a step the mux's retiming (one
input period), the tree (at most 400 ps) and one sample take about five input periods,
within the eight of a logic cycle. Changing TAP_SETTLE does not add settling margin: a
value of 4 or more records tap j from tap j + S_T - 3 unless the detector delays `late` by
exactly S_T - 2 edges (a detector that settles within one edge, as required, then gives
the wrong tap). RST_CYCLES is 2: cp_rst then holds the pump off for
4 ns at 4 GHz, against 1.2 ns for the park to reach 99 % from 0 V (cells/cp.sp).

What the testbench checks (it instantiates dotap_ctrl with its defaults (2, 4, 4, 3,
DWELL 4, LIMIT 8), repeats them in its localparams, and checks them against the
register read-back and the cp_rst length): the lock time of every start-up case
against N exactly (n_up = 0, 1, 2, 7; all eight taps; d = 0 to 4), and within N to
N + H for the case with a -1 step (the behavioural vctrl can restart the hold); the
late recorded at every tap (register LATEV) against its detector model; the tap
chosen. Its detector makes `late` follow sel after 0.9 cycle (a transport delay), near
the slowest that meets the requirement above: the value of tap j then reaches the
synchroniser only on the edge after the step to j, so a scan that records tap j one
cycle early or late (from tap j - 1 or j + 1) fails the LATEV and tap checks.
`benches/ctrl_smoke.sp` (d_cosim with the defaults, n_up = 2, d = 1; run with ngspice -b
as under "In ngspice (d_cosim)") gives lock_cycles = 35 = N; its scan_end_ns (61 ns) is
now the time sel reaches 7, S_T cycles before the scan ends.

## Registers

| Addr | Name | Bits |
|---|---|---|
| 0x0 | CTRL (rw) | [0] force_band, [1] force_tap, [2] tap_rule, [3] track_dis; write 1: [6] clear lol and band_lim, [7] restart |
| 0x1 | FBAND (rw) | [5:0] forced band code (clamped to 56); L walks to it one cell a cycle, in the band search and after lock |
| 0x2 | FTAP (rw) | [2:0] forced tap: the scan is skipped and sel walks to it by +-1 |
| 0x3..0x7 | TBSET, TBHOLD, TTSET, TDWELL, TLIMIT (ro) | the timing parameters (writable later) |
| 0x8 | STATUS (ro) | [0] locked [1] lol [2] tap_none [3] tap_multi [4] band_lim [5] lag [6] vc_hi [7] vc_lo (synchronised) |
| 0x9 | STATE (ro) | [2:0] state, [6:4] sel |
| 0xA | BAND (ro) | [5:0] L |
| 0xB | TAP (ro) | [2:0] k, [6:4] k-1 |
| 0xC | LATEV (ro) | late sampled at each tap (bit i = tap i) |

Releasing force_tap returns sel to the last scanned choice; a restart rescans.

## First cut: what is not there yet

- `lag` is only readable (STATUS[5]); lock detection does not use it.
- No tap tracking after lock, and no re-search after a frequency step: from 4 to
  2 GHz drift tracking walks L one cell per DWELL cycles (about 40 steps, roughly
  0.8 us at 2 GHz), and the tap is not re-chosen. A restart (CTRL[7]) does both.
- The half-tap rule is a register bit choosing k or k-1; it does not yet compare the
  two.
- The timing settings are parameters (register read-back only).
- The band search follows the lead's rule literally: vc_lo after a -1 step gives +8
  again, which could cycle if adjacent bands did not overlap.

## Building and checking

From the project root:

    # d_cosim simulation for ngspice (Icarus, -g2012)
    mkdir -p build/rtl
    iverilog -g2012 -s dotap_ctrl_cosim -o build/rtl/dotap_ctrl.vvp \
        rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv

    # testbench (prints failures = N, exits 1 on a failure)
    iverilog -g2012 -o build/rtl/tb_dotap_ctrl.vvp rtl/tb/tb_dotap_ctrl.sv rtl/dotap_ctrl.sv
    vvp -n build/rtl/tb_dotap_ctrl.vvp

    # lint and synthesis
    verilator --lint-only -Wall rtl/dotap_ctrl.sv
    verilator --lint-only -Wall --top-module dotap_ctrl_cosim rtl/dotap_ctrl_cosim.sv rtl/dotap_ctrl.sv
    yosys -p "read_slang rtl/dotap_ctrl.sv; synth -top dotap_ctrl; stat"

Yosys 0.69 `synth` gives 681 generic cells (91 flops; the first cut's scan gave 666 and
88 with the same Yosys). Mapped on the ASAP7 RVT TT cells, no flow (`synth -top
dotap_ctrl; dfflibmap -liberty SEQ; abc -liberty AO -liberty INVBUF -liberty OA
-liberty SIMPLE -liberty SEQ; stat` with the asap7sc7p5t RVT TT NLDM libraries): 596
cells, 72.0 um2, of which 91 DFFASRHQNx1 (the first cut: 588 cells, 70.9 um2).
Parameters can be set at build time, e.g. `-Pdotap_ctrl_cosim.BAND_SETTLE=6` (see
"Timing" before changing TAP_SETTLE).

## In ngspice (d_cosim)

`benches/ctrl_cosim.inc` defines

    .subckt ctrl clk_lg rst_n lag late vc_hi vc_lo band0 ... band23 s0 s1 s2 cp_rst locked lol vdd vss

with the bridges and the d_cosim instance:

    .model ctrl_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12
    .model ctrl_dac dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=10e-12 t_fall=10e-12
    .model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dotap_ctrl.vvp"] delay=1e-12
    acosim [d_clk_lg d_rst_n ... d_w0] [q_b23 ... q_b0 q_s2 q_s1 q_s0 q_cp q_lk q_lol] null ctrl_vvp

Inputs are normalised to the supply by B sources and sliced at one half; outputs are
scaled back to vss..vdd by B sources. The register inputs are tied to 0 inside.

Facts met here (ngspice 45, Icarus 13):

- Each vector is listed in the instance line from its most significant bit.
- The default d_cosim and bridge delays are 1 ns: they are set to 1 ps here.
- An adc_bridge with in_low < in_high makes UNKNOWN during an edge; Icarus counts
  0 -> x -> 1 as two rising edges, so in_low = in_high.
- An output vector wider than 32 bits hangs ngspice (the main thread spins in the
  shim's step()) as soon as one of its bits N-32 .. 31 is 1; with 38 bits, bits 6 to
  31 hang and the others work. So reg_rdata is not in the wrapper's output (30 bits).
- An output that the logic has not driven yet is UNKNOWN to the dac bridges: band,
  sel, locked and lol then read 0, cp_rst reads 1 (its own dac model, out_undef = 1).
  In the smoke run cp_rst is at vdd from t = 0.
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
    sed "s#\$ROOT#$PWD#g" benches/ctrl_smoke.sp | sed "1a .param vdd=0.7 rscale=1 cscale=1" > RUNDIR/ctrl_smoke.sp
    cd RUNDIR && ngspice -b ctrl_smoke.sp      # .spiceinit: set num_threads=1

`benches/ctrl_smoke.sp` (no transistors) drives the subcircuit with a 500 MHz clk_lg
and a behavioural loop, and prints cp_rst_fall_ns, band8_ns, band16_ns, scan_end_ns,
lock_ns, lock_cycles, band_at_lock, sel_at_lock, band_final, sel_final, lol_final.
