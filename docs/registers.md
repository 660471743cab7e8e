# Dotap controller registers

The register block of `dotap_ctrl` (rtl/dotap_ctrl.sv): 32 addresses of 8 bits on
`reg_addr[4:0]` (0x00 .. 0x10 used, 0x11 .. 0x1F reserved), `reg_wdata[7:0]`, `reg_we`, read on `reg_rdata[7:0]`. Reads are
combinational from `reg_addr`. The host drives `reg_we`, `reg_addr` and `reg_wdata` in the
`clk_lg` domain: `clk_lg` is the input clock divided by 8 (250 to 500 MHz), so its period
moves with the input (it doubles when the input steps from 4.0 to 2.0 GHz, and stops with
the input); a host on another clock must synchronise to it. A write is taken on the rising
edge of `clk_lg` with `reg_we` = 1; a register bit takes the new value on that edge and acts from the next edge
on; the CTRL pulses (clr_lol, restart) act on that edge. Writes are ignored while the
logic is in reset: while `rst_n` is low and on the first two edges after its release (the
logic's reset synchroniser); the first write taken is on edge 3. Every register returns
to its reset value with `rst_n`. Bits not listed read 0 and ignore writes; writes to
read-only registers are ignored.

The timing counts are registers whose reset values are the module's parameters (the
values below are the defaults). A count written outside its range takes the nearest
value in range ("clamp"). The counts are in cycles of `clk_lg` (one synchronised sample a
cycle for the lock detector's counts). A new count applies from the next edge on; a
count that is running (a settle, a dwell) finishes with the value it was loaded with.

## What moved with the band code of 8 bits (issue 14, part 2)

The line's cells have 32 sub-bands (five band bits a cell) in place of 8 bands, and the band
code L runs 0 .. 248 in place of 0 .. 56 ("rtl: the Dotap controller", section Conventions), so every field that
holds a band code is 8 bits wide:

- FBAND (0x01): [5:0] -> [7:0], clamp > 56 -> 56 becomes > 248 -> 248;
- LSTART (0x07): L_START [5:0] -> [7:0], clamp > 248 -> 248, reset 4 -> 16; the whole
  register is the code now;
- BAND (0x0A): [5:0] -> [7:0], reset 4 -> 16;
- RETRY, which shared LSTART as [7:6], moved to its own register RETRY (0x10), bits [1:0],
  with the same reset value (3), clamp (0 -> 1) and meaning. The 16 addresses of 4 bits
  were all in use and the only free bits of a read-write register (CTRL[5], FTAP[3]) are
  one bit each, in two registers: so `reg_addr` grew from 4 to 5 bits (32 addresses,
  0x11 .. 0x1F reserved: they read 0 and ignore writes), which leaves room for the counts
  that are parameters only today.

Every other field keeps its address, bits, reset value and clamp. The addresses below are
written with two hex digits (0x0A is the BAND of the 16-address map's 0xA).

Access: rw read/write, ro read-only, w1p write 1 for a one-edge pulse (reads 0), w1c
sticky, write 1 to clear.

| Addr | Name | Bits | Reset | Access | Clamp | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | [0] force_band | 0 | rw | | the band code walks to FBAND one cell a cycle, in the search and after lock; flags ignored; losses not acted on. A CTRL write with a pulse bit ([6] or [7] set) leaves [4:0] as they were: write the mode bits and the pulses in separate writes |
| | | [1] force_tap | 0 | rw | | the tap search is skipped; sel walks to FTAP by +-1; no tap tracking |
| | | [2] tap_rule | 0 | rw | | choose k - 1 instead of k (the first tap with late = 1); no tap tracking |
| | | [3] track_dis | 0 | rw | | drift tracking (the band) off |
| | | [4] ttrk_dis | 0 | rw | | tap tracking in lock off (rtl/README.md, "Tap tracking") |
| | | [6] clr_lol | 0 | w1p | | clear lol, band_lim and lol_retry (and the count of failed acquisitions); wins over every event of the same edge, a restart written with it included |
| | | [7] restart | 0 | w1p | | the restart sequence (park, L = L_START, release, scan where needed, tap search) |
| 0x01 | FBAND | [7:0] | 0 | rw | > 248 -> 248 | forced band code (0 .. 248) |
| 0x02 | FTAP | [2:0] FTAP | 0 | rw | | forced tap |
| | | [7:4] TRK_CNT | 4 | rw | < 2 -> 2 | tap tracking: successive samples with late = 0 that step sel by +1, or with over = 1 that step it by -1 |
| 0x03 | TSET | [3:0] ACQ_SETTLE | 5 | rw | < 4 -> 4 | edges from a release (rst_n, a restart, a loss) to the tap search when no park scan comes (the start band) |
| | | [7:4] SCAN_SETTLE | 4 | rw | < 3 -> 3 | edges from a +ACQ_STEP step (+32) after a park scan to the tap search at the earliest; from a scan's entry the tap search waits SCAN_SETTLE - 1 edges; in both cases the search then starts on the first edge whose last SRCH_IN (2) lock-detector samples were in the window, SRCH_CAP (12) edges later at the latest (parameters only: rtl/README.md, "Tap search"); after a pick, whose release restarts the lock detector's counts, three edges after the release at the earliest |
| 0x04 | TTRK | [3:0] BLANK | 4 | rw | < 4 -> 4 | cycles the window flags are ignored after a band step; cycles late and over are ignored by tap tracking after a move of sel or of the band code (and after the entry to S_LOCKED) |
| | | [7:4] DWELL | 4 | rw | 0 -> 1 | cycles a filtered vc_hi / vc_lo is held before a drift step |
| 0x05 | TLIM | [3:0] LIMIT | 8 | rw | 0 -> 1 | cycles a flag persists at a band limit (L = 0 or 248) after lock before lol |
| | | [7:4] HARM_CNT | 4 | rw | 0 -> 1 | successive in-window samples with hdet = 0 that are a loss (harmonic) |
| 0x06 | TLOCK | [3:0] LOCK_CNT | 3 | rw | 0 -> 1 | successive in-window samples that set win_ok |
| | | [7:4] LOSS_CNT | 8 | rw | 0 -> 1 | successive out-of-window samples that clear win_ok, and in S_LOCKED are a loss |
| 0x07 | LSTART | [7:0] L_START | 16 | rw | > 248 -> 248 | band code of a restart and a re-acquisition (after rst_n the parameter's value is used) |
| 0x08 | STATUS | [0] locked | 0 | ro | | the `locked` output |
| | | [1] lol | 0 | ro | | the `lol` output (sticky) |
| | | [2] tap_none | 0 | ro | | the last tap search inferred the change at its four-tap limit |
| | | [3] scanned | 0 | ro | | a park scan chose the band since the last start |
| | | [4] band_lim | 0 | ro | | the acquisition met vc_lo at L = 248 (lol set there); cleared by clr_lol |
| | | [5] lag, [6] vc_hi, [7] vc_lo | 0 | ro | | synchronised inputs |
| 0x09 | STATE | [2:0] state | 1 | ro | | 0 S_RESET, 1 S_ACQ, 2 S_SCAN, 3 S_REL, 4 S_TAP, 5 S_LOCKED |
| | | [6:4] sel | 0 | ro | | the `sel` output |
| 0x0A | BAND | [7:0] | 16 | ro | | band code L (0 fastest .. 248) |
| 0x0B | TAP | [2:0] k, [6:4] k - 1 | 0, 7 | ro | | the tap the last search found, moved by each tap tracking step since |
| 0x0C | LATEV | [7:0] | 0 | ro | | late decided at each tap in the last search, on two agreeing samples (bit i = tap i; taps not decided 0) |
| 0x0D | LDET | [0] loss_seen | 0 | w1c | | a loss happened (a loss on the edge of the clearing write wins) |
| | | [1] harm_seen | 0 | w1c | | a loss was harmonic (hdet = 0 in the window) |
| | | [7] share_seen | 0 | w1c | | a loss was by share (the share bucket full; LSHARE) |
| | | [2] lol_retry | 0 | ro | | lol was set by RETRY failed acquisitions; cleared by clr_lol |
| | | [3] win_ok | 0 | ro | | the lock detector's window condition |
| | | [4] hdet, [5] lag_w, [6] lead_w | 0 | ro | | synchronised inputs |
| 0x0E | LOSSN | [7:0] | 0 | ro | | losses counted, saturating at 255; cleared when LDET.loss_seen is written with 1 |
| 0x0F | LSHARE | [3:0] SHARE_WT | 3 | rw | 0 -> 1 | the weight of a bad sample in the share bucket |
| | | [7:4] SHARE_DEPTH | 8 | rw | 0 -> 1 | the bucket's depth B = 4 * SHARE_DEPTH samples |
| 0x10 | RETRY | [1:0] RETRY | 3 | rw | 0 -> 1 | acquisitions in a row that end in a loss before locked rose, then lol (LSTART[7:6] until the band code grew to 8 bits) |
| 0x11 .. 0x1F | | | 0 | | | reserved: read 0, writes ignored |

Loss by share (LSHARE). In S_LOCKED a bucket b (0 .. B, B = 4 * SHARE_DEPTH) runs on each
sample that the lock detector uses (one a cycle, the falling-edge synchroniser's; not
counted while the window flags are blanked after a band step, or while the park or the
detector reset is on and one edge after): a bad sample (lag_w or lead_w set: out of the
window; or in the window with hdet = 0) adds SHARE_WT (saturating at B), a good one takes 1
(floor 0); b = 0 on entering S_LOCKED. When b reaches B it is a loss, as the run rules'
(LOSS_CNT, HARM_CNT, far drift): locked falls on that edge, loss_seen and share_seen are set,
LOSSN counts it, the controller re-acquires (S_RESET), and it counts toward RETRY. A bad
share above 1 / (SHARE_WT + 1) (1/4 with the reset values), held long enough, fills the
bucket whatever the mix; at or below it the bucket fills only when the bad samples come
close together (a run of them adds SHARE_WT each). With every sample bad, locked falls on the
ceil(B / SHARE_WT)-th bad sample (11 with the reset values): since a sample is taken once a
cycle and acted on half a cycle later, and the window flags follow the error within two
input periods, locked falls within ceil(B / SHARE_WT) + 1 cycles of clk_lg after the error
left the window (24 ns at 4.0 GHz, 48 ns at 2.0 GHz with the reset values), or sooner by
the run rules (LOSS_CNT successive out-of-window samples, HARM_CNT in-window ones with
hdet = 0). The run rules stay as the fast path.

The parameters are checked at elaboration ($error) against these ranges (each within its
register field): ACQ_SETTLE 4..15, SCAN_SETTLE 3..15, BLANK 4..15, DWELL 1..15, LIMIT
1..15, LOCK_CNT 1..15, LOSS_CNT 1..15, HARM_CNT 1..15, RETRY 1..3, L_START 0..248,
RST_CYCLES 1..255 (a parameter only), TRK_CNT 2..15, FAR_STEPS 2..31 (a parameter only: no register
holds it; the successive drift steps with the flag never clear that make a far-drift
loss, rtl/README.md "Loss and re-acquisition"), SHARE_WT 1..15, SHARE_DEPTH 1..15, the park
scan's codes ordered 0 <= BAND_FAST <= BAND_LONG < PROBE <= 248 with PROBE above L_START (a
rise in delay from the start band), ACQ_STEP 1..248 (the acquisition's step up after a park
scan on a filtered vc_lo: a parameter only, 32 = one band of every cell), PROBE_READS 2..7, SRCH_IN 1..15 and SRCH_CAP 0..15 (the tap search's start on a settled loop) (parameters only; rtl/tb/elab_checks.sh
builds the controller with out-of-range and unordered sets and expects each to fail).

Tap tracking (CTRL.ttrk_dis, FTAP.TRK_CNT, BLANK). In S_LOCKED with locked high, and
force_tap, tap_rule and ttrk_dis clear, TRK_CNT successive samples with late = 0 step sel
(and the chosen tap, TAP) by +1 mod 8, TRK_CNT successive samples with over = 1 by -1; a
sample in the window, or with late = 0 and over = 1 together, clears both counts; after any
move of sel or of the band code, and on the entry to S_LOCKED, the samples seen on the
next BLANK edges are ignored. locked does not fall on a tracking step. A TRK_CNT or BLANK
written while a count runs applies from the next edge.

The sequence, the lock detector and the timing these counts set: rtl/README.md.
