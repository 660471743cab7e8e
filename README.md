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

Not a sign-off. The run: `.ci/run` on a fresh clone of commit f0d3f7d with ../shared beside
it and an empty HOME, that is `make unit` (30 tests) and `signoff run signoff/dotap.toml`:
SIGNOFF OPEN (exit 0: everything that failed is on signoff/pending), 4215 s for the sign-off on 8 cores (over the 60 minutes asked: signoff/pending,
signoff_time), with nothing else running. The table is the run's spec/table.md (generated by signoff); the limits are the
locked rows of signoff/dotap.limits.toml, then the project's rows; "met on the schematic"
is signoff's wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| line delay in the fastest band at the fast end of the control window | at most 250 | 216.33 | ps | ss_hot | 133.79 | 216.33 | met on the schematic |
| line delay in the slowest band at the slow end of the control window | at least 500 | 724.72 | ps | ff_hot | 724.72 | 1454.1 | met on the schematic |
| least overlap of adjacent bands, as a share of the narrower band's span, inside the control window | at least 10 | 34.942 | % | ss_hot | 34.942 | 61.775 | met on the schematic |
| line delay after start-up and lock at 2.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.0064 | periods | ss_cold fin_ghz=2.0 | 1.0014 | 1.0064 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.013 | periods | ss_cold fin_ghz=4.0 tree_ps=200 | 0.99928 | 1.013 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim | at most 8 | 3.2039 | ps | ss_cold fin_ghz=2.0 | 0.7189 | 3.2039 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim | at most 8 | 3.2587 | ps | ss_cold fin_ghz=4.0 tree_ps=200 | 0.1383 | 3.2587 | met on the schematic |
| residual skew of the tree's return edge after tap selection, 4.0 GHz | at most 30 | 21.412 | ps | ff_hot fin_ghz=4.0 tree_ps=400 | 1.6571 | 21.412 | met on the schematic |
| stretch: residual skew after tap selection, 4.0 GHz | at most 22 | 21.412 | ps | ff_hot fin_ghz=4.0 tree_ps=400 | 1.6571 | 21.412 | met on the schematic (stretch) |
| residual skew after tap selection at 2.0 GHz, reported (a tap is 62.5 ps here) | no limit | 27.659 | ps | tt fin_ghz=2.0 | 13.311 | 39.134 | measured on the schematic (stretch) |
| worst adjacent tap spacing error against T/8 at 4.0 GHz over the fixed seeds | at most 20 |  | % |  |  |  | not measured |
| peak-to-peak jitter of the output clock against the input edges, with supply ripple | at most 15 |  | ps |  |  |  | not measured |
| random jitter 1 MHz to 2 GHz at the output, an estimate from .noise sensitivities, no limit | no limit |  | fs |  |  |  | not measured (stretch) |
| power at 4.0 GHz, logic included | at most 1 |  | mW |  |  |  | not measured |
| peak phase error during a 0 to 100 C ramp over 1 ms, 4.0 GHz | at most 20 | 7.8515 | ps | ss_hot | 3.8832 | 7.8515 | met on the schematic |
| band steps that the same ramp forces | at least 1 | 1 | steps | tt | 1 | 2 | met on the schematic |
| time to lock within +-15 ps after a 4.0 to 2.0 GHz step | at most 1000 | 235.09 | ns | ss_hot | 106.64 | 235.09 | met on the schematic |
| time to lock within +-15 ps after a 2.0 to 4.0 GHz step | at most 1000 | 53.306 | ns | tt | 47.341 | 53.306 | met on the schematic |
| loop bandwidth at 2.0 GHz (50 MHz +-25 %) | at least 37.5, at most 62.5 | 242.21 | MHz | ff_cold | 101 | 242.21 | missed on the schematic (stretch) |
| loop bandwidth at 4.0 GHz (100 MHz +-25 %) | at least 75, at most 125 | 235.58 | MHz | ff_cold | 66.776 | 235.58 | missed on the schematic (stretch) |
| settling time of a phase step, model against the corner's whole transistor deck | at most 20 |  | % |  |  |  | not measured |
| failing cases of the logic bench | at most 0 | 4 | tests | tt | 4 | 4 | missed |
| setup slack of the routed logic at the slow corner | at least 0 |  | ps |  |  |  | not measured |
| hold slack of the routed logic at the fast corner | at least 0 |  | ps |  |  |  | not measured |
| detailed-route and DRC violations of the routed logic | at most 0 |  | markers |  |  |  | not measured |
| line delay after start-up and lock at 2.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0045 | periods | tt fin_ghz=2.0 | 1.0045 | 1.0045 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0084 | periods | tt fin_ghz=4.0 tree_ps=100 | 1.0063 | 1.0084 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim, typical corner | at most 8 | 2.2591 | ps | tt fin_ghz=2.0 | 2.2591 | 2.2591 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim, typical corner | at most 8 | 2.0935 | ps | tt fin_ghz=4.0 tree_ps=100 | 1.586 | 2.0935 | met on the schematic |
| residual skew after tap selection at 4.0 GHz over the four trees, typical corner | at most 30 | 12.248 | ps | tt fin_ghz=4.0 tree_ps=100 | 1.9194 | 12.248 | met on the schematic |
| power-up from 0 V with a 2 ns supply ramp: vbn within 3 % of the bias's settled value (a reference copy at its operating point) | at most 10 | 7.51 | ns | ss_hot fin_ghz=2.0 | 5.019 | 7.51 | met on the schematic |
| power-up from 0 V: p8's first regular toggling at 2.0 GHz | at most 10 | 6.333 | ns | ss_hot fin_ghz=2.0 | 4.211 | 6.333 | met on the schematic |
| power-up: release of reset to the first band code change, 2.0 GHz | at most 40 | 22.022 | ns | ss_cold fin_ghz=2.0 | 14.017 | 22.022 | met on the schematic |
| residual skew after tap selection at 4.0 GHz within T/16 plus the decision's stated error | at most 17.875 | 21.412 | ps | ff_hot fin_ghz=4.0 tree_ps=400 | 1.6571 | 21.412 | missed on the schematic |
| residual skew after tap selection at 2.0 GHz within T/16 plus the decision's stated error | at most 33.5 | 39.134 | ps | ss_hot fin_ghz=2.0 | 13.311 | 39.134 | missed on the schematic |
| largest residual skew while the tree's delay ramps by 60 ps over 1 us and back, 4.0 GHz (model) | at most 26.1 | 24.26 | ps | ss_cold | 22.086 | 24.26 | met on the schematic |
| tap steps that the same tree ramp forces (model) | at least 2 | 2 | steps | ss_hot | 2 | 4 | met on the schematic |

The rows by corner (worst over the points at each corner), the lock time from the
release of reset (`tlock_ns`) and the CPU time of each run (`cpu_s`, the process's rusage),
from the same run's spec/values.csv and run folders, printed by `python3
scripts/results_by_corner.py build/signoff/dotap/spec/values.csv`; the last table is each
bench's CPU seconds in that run (the sum of its runs' cpu_s: the ngspice process's rusage
for decks, the command's own and its children's for commands):

| corner | lock 4.0 GHz (periods) | spe 4.0 GHz (ps) | skew 4.0 GHz (ps) | lock 2.0 GHz (periods) | spe 2.0 GHz (ps) | skew 2.0 GHz (ps, no limit) |
|---|---|---|---|---|---|---|
| tt | 1.0084 | 2.09 | 12.25 | 1.0045 | 2.26 | 27.66 |
| ss_hot | 1.0104 | 2.61 | 16.22 | 1.0018 | 0.91 | 39.13 |
| ss_cold | 1.0130 | 3.26 | 17.73 | 1.0064 | 3.20 | 13.31 |
| ff_hot | 1.0027 | 0.68 | 21.41 | 1.0014 | 0.72 | 36.94 |
| ff_cold | 1.0083 | 2.07 | 13.09 | 1.0038 | 1.90 | 24.31 |

| corner | tlock 4.0 GHz (ns) | tlock 2.0 GHz (ns) | CPU 4.0 GHz (s) | CPU 2.0 GHz (s) |
|---|---|---|---|---|
| tt | 16.5 to 24.5 | 47.0 | 503.7 to 651.6 | 956.7 |
| ss_hot | 16.5 to 28.5 | 55.0 | 466.8 to 632.4 | 797.1 |
| ss_cold | 16.5 to 24.5 | 57.0 | 473.4 to 600.6 | 891.2 |
| ff_hot | 16.5 to 28.5 | 61.0 | 552.9 to 845.7 | 1188.8 |
| ff_cold | 17.5 to 29.5 | 72.0 | 649.2 to 953.2 | 1481.8 |

| corner | ramp peak err (ps) | ramp band steps | lock 4->2 (ns) | lock 2->4 (ns) | bw 2.0 GHz (MHz) | bw 4.0 GHz (MHz) | agreement (%) | power-up bias (ns) | power-up line (ns) | power-up first step (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.87 | 1 | 191.1 | 53.3 | 169.1 | 160.9 | not measured | 6.02 | 5.25 | 18.02 |
| ss_hot | 7.85 | 2 | 235.1 | 47.3 | 101.0 | 66.8 | not measured | 7.51 | 6.33 | 20.02 |
| ss_cold | 7.32 | 2 | 207.1 | 49.4 | 114.4 | 103.5 | not measured | 7.14 | 6.30 | 22.02 |
| ff_hot | 4.44 | 1 | 106.6 | 49.2 | 208.2 | 204.2 | not measured | 5.50 | 4.24 | 15.52 |
| ff_cold | 3.88 | 1 | 122.6 | 49.2 | 242.2 | 235.6 | not measured | 5.02 | 4.21 | 14.02 |

| corner | CPU model (s) | CPU agreement (s) | CPU power-up (s) |
|---|---|---|---|
| tt | 912 | 1282 | 470 |
| ss_hot | 819 | 940 | 379 |
| ss_cold | 833 | 1133 | 458 |
| ff_hot | 748 | 1218 | 499 |
| ff_cold | 741 | 1287 | 518 |

| bench | runs | CPU s (sum) | longest run (s) | runs without cpu_s |
|---|---|---|---|---|
| line | 5 | 474 | 100 | 0 |
| loop | 25 | 18271 | 1482 | 0 |
| powerup | 5 | 2324 | 518 | 0 |
| model | 5 | 4053 | 912 | 0 |
| agreement | 5 | 5860 | 1287 | 0 |
| logic | 1 | 1147 | 1147 | 0 |
| all | | 32129 | | |

Margins: every line, loop and power-up row is met at every corner (the tables above); the
skew at 4.0 GHz is 21.41 ps at worst (ff_hot, 400 ps tree; limit 30, stretch 22: 0.59 ps of
margin). The nearer tap (the skew decision at -T/16, issue 13): the project rows near_skew_4g
(T/16 + 2.25 ps = 17.875 ps) and near_skew_2g (33.5 ps) are missed where the taps are unequal
(ff_hot, 400 ps tree: a 37.8 ps tap step, issue 14) and where the tap search runs while vctrl
still slews (2.0 GHz, ss_hot 39.13 ps and ff_hot 36.94 ps; signoff/pending). In a static lock
no run stepped its tap (`over` read 1 on 1 of the window's 50 reads at ff_hot, 400 ps, where the return
edge sits on its threshold). The 2.0 GHz lock from the release, 47.0 (tt) to 72.0 ns
(ff_cold), misses the 50 ns goal at every corner but tt (signoff/pending, acquisition_2g): the
tap search on two agreeing samples adds up to four logic cycles (4 ns each). The model: the tree's delay ramped by 60 ps over 1 us
and back at 4.0 GHz is followed by 2 to 4 tap steps with the skew at most 24.26 ps (rows
track_skew_4g, 26.1 ps, and track_steps_4g, at least 2, met at every corner); the
agreement is 0.10 to 9.72 % at tt, ss_cold, ff_hot and ff_cold (each corner's command.log in
that run: signoff prints the row as not measured, since one corner gave no value) and missed at ss_hot, where the
two sides' band codes at the step differ (signoff/pending, model_agreement); the bandwidth
rows (stretch) are missed as before (signoff/pending, loop_bandwidth). The logic bench: 4
failing cases of 224 (each with its cause in signoff/pending, logic_bench) and all 70
deliberate test bugs caught (the Icarus testbench, `make mutants`, also catches 70).

CPU: 32129 CPU s in this run (35296 in the fresh-clone run of 4d401d4); each bench's sum
is in the last table. The sign-off is not within 60 minutes and the benches are not at 0.6
of the CPU of issue 12's reference run (signoff/pending, signoff_time).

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
model/response.py and the model's tree ramps and skew thresholds against closed forms, 30
tests, no simulator), `make tb` (the controller's Icarus testbench, 203 cases), `make
mutants` (that testbench against the 70 deliberate test bugs of tests/mutants/), `make
logic` (the cocotb logic bench, as signoff runs it: 224 cases, then the deliberate test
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
