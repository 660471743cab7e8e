# Dotap: a clock deskew buffer on ASAP7

Dotap is a clock deskew buffer for the per-tile clocks of a many-tile accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V +-5 %, 0 to 100 C. It takes the tile's clock from the
global PLL at 2.0 to 4.0 GHz and returns the tile's clock tree aligned to it: a
delay-locked line of eight current-starved cells with switched-capacitor bands spans one
input period, and a tap multiplexer picks the phase that cancels the tree's insertion
delay (the multiplexed-delay-line deskew buffer of "High-Speed Clocking Deskewing
Architecture", D. Li, chapters 4 and 6). Every analog block is transistors; the loop runs
on transistors with the controller's SystemVerilog in d_cosim. The start-up is built for
a short lock: the loop is released with the reset, at 4.0 GHz it needs no band search,
and `locked` rises 16.5 to 29.5 ns after the release; below about 3.7 GHz a park scan picks
the band first (rtl/README.md). `locked` means lock: the main detector's error within a
window of +-9 to +-14 ps (the corner's) for three logic cycles, with the tap chosen. The
tap search takes the nearer tap: the skew decision `late` reads the tree's return edge
against -T/16 (a half cell of the line on the line's own bias), each tap decided on two
agreeing samples, and after a park scan the search waits until the lock detector has seen
the error inside its window twice in a row (12 edges at most), so that it decides the taps
on a settled line; the tap multiplexer gives every tap the same path (its retiming clock
tree hangs on a buffer of its own, so the tap-to-output delays agree within 0.25 ps); in lock a second decision, `over`, reads it against +3T/32, and tap
tracking steps the tap by one when the return edge leaves that window on four samples in a
row, so that the tap follows the tree's delay as the tile's supply and temperature move it.
A loss of lock (the error out of the window, a harmonic lock seen by the harmonic
detector, a share of bad samples above 1/(SHARE_WT + 1), or drift tracking that cannot
follow) makes the controller re-acquire by itself,
so that a 4.0 to 2.0 or 2.0 to 4.0 GHz step is followed without a register write; `lol` is
the sticky flag of a lock that the controller could not regain. The register map:
docs/registers.md. An edge-by-edge model (model/, docs/model.md) with the real controller
through cocotb carries the rows that transistors cannot afford (the 1 ms temperature ramp,
the frequency steps, the bandwidth), with its parameters measured from the transistors at
each corner by the bench that runs it, and its agreement with the transistors measured at
every corner.

## Block diagram

```
 clk_in ──┬─► input stage ─► p0 ─►[c0]─► p1 ─► ... ─►[c7]─► p8        (vcdl: 8 x dly_cell, bands b[2:0] each)
          │                  │ ref                           │ fb
          │                  └──────────► pfd ◄──────────────┘ ◄── pd_rst (logic; retimed on p1 inside)
          │                               │ up/dn ──► lag flop ─► lag ─► logic (park scan)
          │                               │ up/dn ──► lock window (lag_w, lead_w: the error beyond +-tau_w) ─► logic (lock detector)
          │   dd2 dd3 dd6 dd7 (tap dummies) at p8's rise ──► hdet (pattern: 1 at one period only) ─► logic (harmonic guard)
          │                               ▼
          │          cp_rst (logic) ──►  cp ──► vctrl ──┬─► bias ─► vbn/vbp ─► every cell
          │          (park at 0.72 vdd)   ▲ (CF to vss)  └─► vwin ─► vc_hi/vc_lo ─► logic
          │                               └── vbp: pump current = 8 x the bias's reference
          │
          │          p0 ... p7 ─► mux8 (selects s[2:0] from the logic, retimed inside) ─► obuf ─► clk_out (20 fF)
          │                                                                                       │
          │                                                                                tile tree (fixture)
          │                                                                                       │
          ├──────────────► skew decisions on the line's bias: late (clk_in sampled at fb_in + a half cell: ◄─ fb_in
          │                 x > -T/16), over (clk_in + 3/4 cell sampled at fb_in: x > +3T/32)
          │                                   └─► late, over ─► logic (tap search, tap tracking in lock)
          └─► div8 (TSPC) ─► clk_lg (250 to 500 MHz) ─► logic: rtl/dotap_ctrl.sv
                                                         (start-up, park scan, tap search, drift and tap tracking,
                                                          lock detector, loss and re-acquisition, registers)
```

Blocks, one file each: cells/dly_cell.sp, bias.sp, cp.sp, pfd.sp, mux8.sp, div8.sp,
obuf.sp, vwin.sp; the levels above: cells/vcdl.sp (the line) and cells/dotap.sp (the
whole IP, with the filter capacitor, the decision flops and the loop-gain derivation).
Ports and conventions: docs/blocks.md. The controller: rtl/ (rtl/README.md).

## Results

Not a sign-off. The run: `.ci/run` on a fresh clone of commit 654b73f with ../shared beside
it and an empty HOME, that is `make unit` (42 tests) and `signoff run signoff/dotap.toml`:
SIGNOFF OPEN (exit 0: everything that failed is on signoff/pending), 3093 s for the sign-off
and 3099 s for `.ci/run` on 8 cores, with nothing else running. The machine ran faster than
in the fresh-clone run of f0d3f7d (the line and power-up decks, unchanged, took 220 and 1209
CPU s against 474 and 2324 there), so that run's times and this one's are not compared; every
figure but the CPU times equals the fresh-clone run of 648f2d2's (2924 s, 20628 CPU s), the
commit before the model bench measured mux8's switch delay itself. The table is the run's spec/table.md (generated by signoff); the limits are the
locked rows of signoff/dotap.limits.toml, then the project's rows; "met on the schematic"
is signoff's wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| line delay in the fastest band at the fast end of the control window | at most 250 | 216.33 | ps | ss_hot | 133.79 | 216.33 | met on the schematic |
| line delay in the slowest band at the slow end of the control window | at least 500 | 724.72 | ps | ff_hot | 724.72 | 1454.1 | met on the schematic |
| least overlap of adjacent bands, as a share of the narrower band's span, inside the control window | at least 10 | 34.942 | % | ss_hot | 34.942 | 61.775 | met on the schematic |
| line delay after start-up and lock at 2.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.0058 | periods | ss_cold fin_ghz=2.0 | 1.001 | 1.0058 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.0118 | periods | ss_cold fin_ghz=4.0 tree_ps=200 | 0.99935 | 1.0118 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim | at most 8 | 2.9167 | ps | ss_cold fin_ghz=2.0 | 0.4838 | 2.9167 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim | at most 8 | 2.9396 | ps | ss_cold fin_ghz=4.0 tree_ps=200 | 0.0431 | 2.9396 | met on the schematic |
| residual skew of the tree's return edge after tap selection, 4.0 GHz | at most 30 | 21.282 | ps | ff_hot fin_ghz=4.0 tree_ps=200 | 0.7497 | 21.282 | met on the schematic |
| stretch: residual skew after tap selection, 4.0 GHz | at most 22 | 21.282 | ps | ff_hot fin_ghz=4.0 tree_ps=200 | 0.7497 | 21.282 | met on the schematic (stretch) |
| residual skew after tap selection at 2.0 GHz, reported (a tap is 62.5 ps here) | no limit | 28.777 | ps | tt fin_ghz=2.0 | 15.719 | 29.923 | measured on the schematic (stretch) |
| worst adjacent tap spacing error against T/8 at 4.0 GHz over the fixed seeds | at most 20 |  | % |  |  |  | not measured |
| peak-to-peak jitter of the output clock against the input edges, with supply ripple | at most 15 |  | ps |  |  |  | not measured |
| random jitter 1 MHz to 2 GHz at the output, an estimate from .noise sensitivities, no limit | no limit |  | fs |  |  |  | not measured (stretch) |
| power at 4.0 GHz, logic included | at most 1 |  | mW |  |  |  | not measured |
| peak phase error during a 0 to 100 C ramp over 1 ms, 4.0 GHz | at most 20 | 7.8515 | ps | ss_hot | 3.8832 | 7.8515 | met on the schematic |
| band steps that the same ramp forces | at least 1 | 1 | steps | tt | 1 | 2 | met on the schematic |
| time to lock within +-15 ps after a 4.0 to 2.0 GHz step | at most 1000 | 247.09 | ns | ss_hot | 126.64 | 247.09 | met on the schematic |
| time to lock within +-15 ps after a 2.0 to 4.0 GHz step | at most 1000 | 55.241 | ns | ff_hot | 47.341 | 55.241 | met on the schematic |
| loop bandwidth at 2.0 GHz (50 MHz +-25 %) | at least 37.5, at most 62.5 | 242.21 | MHz | ff_cold | 101 | 242.21 | missed on the schematic (stretch) |
| loop bandwidth at 4.0 GHz (100 MHz +-25 %) | at least 75, at most 125 | 235.58 | MHz | ff_cold | 66.776 | 235.58 | missed on the schematic (stretch) |
| settling time of a phase step, model against the corner's whole transistor deck | at most 20 |  | % |  |  |  | not measured |
| failing cases of the logic bench | at most 0 | 5 | tests | tt | 5 | 5 | missed |
| setup slack of the routed logic at the slow corner | at least 0 |  | ps |  |  |  | not measured |
| hold slack of the routed logic at the fast corner | at least 0 |  | ps |  |  |  | not measured |
| detailed-route and DRC violations of the routed logic | at most 0 |  | markers |  |  |  | not measured |
| line delay after start-up and lock at 2.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0041 | periods | tt fin_ghz=2.0 | 1.0041 | 1.0041 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0075 | periods | tt fin_ghz=4.0 tree_ps=100 | 1.0061 | 1.0075 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim, typical corner | at most 8 | 2.0453 | ps | tt fin_ghz=2.0 | 2.0453 | 2.0453 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim, typical corner | at most 8 | 1.8793 | ps | tt fin_ghz=4.0 tree_ps=100 | 1.5331 | 1.8793 | met on the schematic |
| residual skew after tap selection at 4.0 GHz over the four trees, typical corner | at most 30 | 12.028 | ps | tt fin_ghz=4.0 tree_ps=300 | 0.7497 | 12.028 | met on the schematic |
| power-up from 0 V with a 2 ns supply ramp: vbn within 3 % of the bias's settled value (a reference copy at its operating point) | at most 10 | 7.51 | ns | ss_hot fin_ghz=2.0 | 5.019 | 7.51 | met on the schematic |
| power-up from 0 V: p8's first regular toggling at 2.0 GHz | at most 10 | 6.333 | ns | ss_hot fin_ghz=2.0 | 4.211 | 6.333 | met on the schematic |
| power-up: release of reset to the first band code change, 2.0 GHz | at most 40 | 22.023 | ns | ss_cold fin_ghz=2.0 | 14.017 | 22.023 | met on the schematic |
| residual skew after tap selection at 4.0 GHz within T/16 plus the decision's stated error | at most 17.875 | 21.282 | ps | ff_hot fin_ghz=4.0 tree_ps=200 | 0.7497 | 21.282 | missed on the schematic |
| residual skew after tap selection at 2.0 GHz within T/16 plus the decision's stated error | at most 33.5 | 29.923 | ps | ff_hot fin_ghz=2.0 | 15.719 | 29.923 | met on the schematic |
| residual skew after tap selection at 3.0 GHz within T/16 plus the decision's stated error, tree 200 ps | at most 23.083 | 22.64 | ps | ss_hot fin_ghz=3.0 | 0.3442 | 22.64 | met on the schematic |
| largest residual skew while the tree's delay ramps by 60 ps over 1 us and back, 4.0 GHz (model) | at most 26.1 | 24.239 | ps | ss_cold | 22.054 | 24.239 | met on the schematic |
| tap steps that the same tree ramp forces (model) | at least 2 | 2 | steps | ss_hot | 2 | 4 | met on the schematic |
| the most a pulse of clk_out is shortened beyond its switch's tap step while the tree ramps, 4.0 GHz (model, select retimed as in mux8) | at most 0 | 0 | ps | tt | -15.165 | 0 | met on the schematic |

The rows by corner (worst over the points at each corner), the lock time from the
release of reset (`tlock_ns`) and the CPU time of each run (`cpu_s`, the process's rusage),
from the same run's spec/values.csv and run folders, printed by `python3
scripts/results_by_corner.py build/signoff/dotap/spec/values.csv`; the last table is each
bench's CPU seconds in that run (the sum of its runs' cpu_s: the ngspice process's rusage
for decks, the command's own and its children's for commands):

| corner | lock 4.0 GHz (periods) | spe 4.0 GHz (ps) | skew 4.0 GHz (ps) | lock 2.0 GHz (periods) | spe 2.0 GHz (ps) | skew 2.0 GHz (ps, no limit) |
|---|---|---|---|---|---|---|
| tt | 1.0075 | 1.88 | 12.03 | 1.0041 | 2.05 | 28.78 |
| ss_hot | 1.0096 | 2.40 | 19.10 | 1.0010 | 0.48 | 27.15 |
| ss_cold | 1.0118 | 2.94 | 18.95 | 1.0058 | 2.92 | 15.72 |
| ff_hot | 1.0022 | 0.55 | 21.28 | 1.0011 | 0.58 | 29.92 |
| ff_cold | 1.0073 | 1.83 | 13.87 | 1.0038 | 1.90 | 21.84 |

| corner | tlock 4.0 GHz (ns) | tlock 2.0 GHz (ns) | CPU 4.0 GHz (s) | CPU 2.0 GHz (s) |
|---|---|---|---|---|
| tt | 16.5 to 24.5 | 63.0 | 289.7 to 449.2 | 699.7 |
| ss_hot | 16.5 to 28.5 | 67.0 | 255.5 to 366.6 | 583.0 |
| ss_cold | 16.5 to 24.5 | 69.0 | 268.4 to 338.5 | 655.0 |
| ff_hot | 16.5 to 28.5 | 77.0 | 314.4 to 452.7 | 866.9 |
| ff_cold | 17.5 to 29.5 | 84.0 | 353.6 to 515.1 | 1037.6 |

| corner | ramp peak err (ps) | ramp band steps | lock 4->2 (ns) | lock 2->4 (ns) | bw 2.0 GHz (MHz) | bw 4.0 GHz (MHz) | agreement (%) | power-up bias (ns) | power-up line (ns) | power-up first step (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.87 | 1 | 207.1 | 53.3 | 169.1 | 160.9 | not measured | 6.02 | 5.25 | 18.02 |
| ss_hot | 7.85 | 2 | 247.1 | 47.3 | 101.0 | 66.8 | not measured | 7.51 | 6.33 | 20.02 |
| ss_cold | 7.32 | 2 | 227.1 | 49.4 | 114.4 | 103.5 | not measured | 7.14 | 6.30 | 22.02 |
| ff_hot | 4.44 | 1 | 126.6 | 55.2 | 208.2 | 204.2 | not measured | 5.50 | 4.24 | 15.52 |
| ff_cold | 3.88 | 1 | 134.6 | 49.2 | 242.2 | 235.6 | not measured | 5.02 | 4.21 | 14.02 |

| corner | CPU model (s) | CPU agreement (s) | CPU power-up (s) |
|---|---|---|---|
| tt | 616 | 693 | 237 |
| ss_hot | 542 | 507 | 197 |
| ss_cold | 548 | 614 | 252 |
| ff_hot | 527 | 671 | 263 |
| ff_cold | 526 | 689 | 260 |

| bench | runs | CPU s (sum) | longest run (s) | runs without cpu_s |
|---|---|---|---|---|
| line | 5 | 220 | 46 | 0 |
| loop | 30 | 13896 | 1038 | 0 |
| powerup | 5 | 1209 | 263 | 0 |
| model | 5 | 2758 | 616 | 0 |
| agreement | 5 | 3174 | 693 | 0 |
| logic | 1 | 807 | 807 | 0 |
| all | | 22065 | | |

The nearer tap at 3.0 GHz (row near_skew_3g, tree 200 ps, the same run's loop folders):

| corner | skew 3.0 GHz (ps) | tlock 3.0 GHz (ns) | CPU (s) |
|---|---|---|---|
| tt | 18.50 | 58.0 | 632.7 |
| ss_hot | 22.64 | 38.0 | 350.1 |
| ss_cold | 14.60 | 38.0 | 406.6 |
| ff_hot | 0.34 | 45.4 | 563.2 |
| ff_cold | 13.17 | 44.0 | 619.7 |

Margins: every line, loop and power-up row is met at every corner (the tables above); the
skew at 4.0 GHz is 21.28 ps at worst (ff_hot, 200 ps tree; limit 30, stretch 22: 0.72 ps of
margin). The nearer tap (issue 13): near_skew_2g (T/16 + 2.25 = 33.5 ps) is met at every
corner, 15.72 to 29.92 ps, with the tap search on a settled loop after a park scan and the
mux's equal paths; near_skew_3g (23.083 ps) is met at every corner, 0.34 to 22.64 ps (0.44 ps
of margin at ss_hot); near_skew_4g (17.875 ps) is missed at four of the twenty points, 18.95
to 21.28 ps (ss_hot 300 ps, ss_cold 200 ps, ff_hot 200 and 400 ps), where the taps are unequal
at the lock code 4 (cells 0 to 3 one band slower than 4 to 7: cell steps up to 36 ps against
T/8 = 31.25); its three attempts are recorded, the third an experiment with the band forced at
codes with every cell in one band, 0.93 to 10.93 ps (docs/attempts/near_skew_4g-3.md): equal
taps at the lock code are issue 14's (signoff/pending). The 2.0 GHz lock from the release, 63.0
(tt) to 84.0 ns (ff_cold), is 12 to 24 ns longer than before, the price of the settled tap
search (signoff/pending, acquisition_2g; the specification sets no acquisition time). The
model: the tree's delay ramped by 60 ps over 1 us and back at 4.0 GHz is followed by 2 to 4
tap steps with the skew at most 24.24 ps (rows track_skew_4g, 26.1 ps, and track_steps_4g,
met at every corner), and with the model's clk_out retimed as mux8 retimes it no pulse is
shortened by more than the tap step of its switch (row track_pulse_4g, 0 at tt and ff_cold,
-15.17 to -0.22 ps elsewhere); the least pulse, 91.96 ps at ff_cold, is under T/2 - T/8 where a
-1 step crosses a 35.8 ps cell (signoff/pending, track_hysteresis). The agreement is 0.94 to
9.61 % at tt, ss_cold, ff_hot and ff_cold (each corner's command.log in that run: signoff
prints the row as not measured, since one corner gave no value) and missed at ss_hot, where
the two sides settle in different band codes (the model's code-4 lock point 12 to 13 mV above
the transistors'; signoff/pending, model_agreement, attempt 6); the bandwidth rows (stretch)
are missed as before (signoff/pending, loop_bandwidth). The logic bench: 5 failing cases of
226 (each with its cause in signoff/pending, logic_bench) and 70 of 73 deliberate test bugs
caught (the Icarus testbench, `make mutants`, catches all 73).

CPU: 22065 CPU s in this run on the faster machine (32129 in the fresh-clone run of f0d3f7d);
each bench's sum is in the last table. The sign-off took 3093 s, within 60 minutes on this
run's machine; the benches' CPU is not shown at 0.6 of issue 12's reference run
(signoff/pending, signoff_time).

Plots, each drawn by a committed script and each title naming its run:
docs/plots/lock_4g_tt.png (the lock transient at tt, 4.0 GHz, 200 ps tree, from the
fresh-clone run of a44f9ff; scripts/plot_lock.py --dat on that run's loop.dat; reset is
released at 2 ns), docs/plots/ramp_4g_tt.png and docs/plots/phase_step_tt.png (the model's
0 to 100 C ramp, and a 60 ps phase step in the transistors and in the model, both at tt,
drawn by scripts/plot_model.py from the fresh-clone run of 7e95ae2: the ramp is the model
run again on that run's tt parameters, the step both sides' per-edge records through the
bench's one response function) and docs/plots/line_tuning_tt.png (the
line's delay against vctrl for each band at tt, from `signoff sim signoff/dotap.toml line
--corner tt` at 718a0cf; drawn by scripts/plot_tuning.py, which runs it), and docs/plots/step_up_ff_cold.png (the 2.0 to 4.0 GHz step at ff_cold on transistors against the model, runs /work/runs/step/up1 and cmp_up1, drawn by scripts/plot_step.py: docs/attempts/step_up-1.md).

## Set-up and the two commands

The project needs, on PATH: `signoff` (the project's sign-off command; it judges the
benches against the locked limits), ngspice 45 with the kit's BSIM-CMG OSDI model,
Icarus Verilog, and Python 3 with the packages of requirements.txt (numpy, scipy,
matplotlib, cocotb 2.1.0; `make setup` installs them from PyPI).
The kit is found under $PDK_ROOT (asap7). Only a last line of `SIGNOFF PASS` from
`signoff run signoff/dotap.toml` is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, and is not a sign-off.

    make          # the locked loop at typical, 4.0 GHz, 200 ps tree: prints its figures
                  # and draws docs/plots/lock_4g_tt.png
    make test     # what CI runs (.ci/run): the unit tests (make unit), then the whole
                  # signoff run, then signoff/pending

Both install the Python packages first (`make setup`) and build the controller for
d_cosim (`make rtl`). Other targets: `make unit` (tests/unit/: the response measures of
model/response.py, the model's tree ramps and skew thresholds and its mux retiming against
closed forms, 42 tests, no simulator), `make tb` (the controller's Icarus testbench, 204
cases), `make mutants` (that testbench against the 73 deliberate test bugs of tests/mutants/),
`make logic` (the cocotb logic bench, as signoff runs it: 226 cases, then the deliberate test
bugs), `make plots` (the four plots; the model's two run the model and
agreement benches at tt), `make behav` (the loop on behavioural stand-ins, a design aid),
`make clean`.

## Where things are

- cells/: the blocks (hand-written SPICE; each header gives topology, the reason for each
  size, and measured figures with the run that made them), with two hand-written leaf cells
  of the IP's decision outputs and the detector's enable flop (cells/inv.sp, cells/dffn.sp:
  no kit cell remains in the IP).
- benches/line.sp, benches/loop.sp (+ loop_post.py), benches/powerup.sp (+ powerup_post.py):
  the sign-off decks; model/bench.py: the command of the benches model and agreement
  (benches/model/: its decks); tests/logic/run.py: the command of the logic bench;
  benches/tree.sp: the tile-tree fixture; benches/blocks/: design benches of the blocks
  (`signoff sim benches/blocks/blocks.toml NAME --corner C`); benches/behav/: behavioural
  stand-ins (design aid only); benches/budget/: the probes that measured the CPU of the
  benches still to come (their README; the budget in signoff/dotap.toml's comments);
  benches/cpu.sh: the decks' CPU time (the ngspice process's rusage).
- rtl/: the controller and its Icarus testbench (rtl/README.md: the sequence, its timing,
  the lock detector, loss and re-acquisition; docs/registers.md: the register map);
  tests/mutants/: deliberate test bugs of the controller, each a patch applied to a copy
  (by tests/run_mutants.sh for the Icarus testbench, by tests/logic/run.py for the logic
  bench).
- model/: the edge-by-edge model (core.py: the analog part; loop.py and tb_loop.py: the
  closed loop with the RTL through cocotb; measure.py: its parameters from the transistors;
  response.py: the measures of a phase step's per-edge response, one function for both
  sides; bench.py: the two benches); docs/model.md: its equations and how each parameter is
  measured. tests/cases/: the logic bench's case list and the nominal parameters at tt
  (generated, each saying by what); tests/unit/: the unit tests of model/response.py;
  tests/faults/: a deliberate slow bias and the script that shows the power-up row fail on
  it (not a signoff fault).
- scripts/: plot_lock.py, plot_tuning.py and plot_model.py (the plots), results_by_corner.py
  (the README's tables by corner, from a run's spec/values.csv and its run folders),
  behav_loop.py (make behav).
- signoff/dotap.toml: the sign-off configuration (includes the locked limits,
  signoff/dotap.limits.toml); signoff/pending: what is not met yet.
- docs/failures/: design failures met (what failed, cause, fix); docs/attempts/: each
  attempt at a row (what was tried, the figure, the run); docs/plots/: plots.
