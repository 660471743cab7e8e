# Dotap: a clock deskew buffer on ASAP7

Dotap is a clock deskew buffer for the per-tile clocks of a many-tile accelerator, on the
ASAP7 predictive FinFET kit at 0.7 V +-5 %, 0 to 100 C. It takes the tile's clock from the
global PLL at 2.0 to 4.0 GHz and returns the tile's clock tree aligned to it: a
delay-locked line of eight current-starved cells with switched-capacitor bands spans one
input period (each cell with five band bits: two varactor bits and three capacitor bits,
so that one cell's step is a quarter of a band), and a tap multiplexer picks the phase that cancels the tree's insertion
delay (the multiplexed-delay-line deskew buffer of "High-Speed Clocking Deskewing
Architecture", D. Li, chapters 4 and 6). Every analog block is transistors; the loop runs
on transistors with the controller's SystemVerilog in d_cosim. The start-up is built for
a short lock: the loop is released with the reset, at 4.0 GHz it needs no band search,
and `locked` rises 16.5 to 29.5 ns after the release; below about 3.7 GHz a park scan picks
the band first (rtl/README.md). `locked` means lock: the main detector's error within a
window of +-9 to +-14 ps (the corner's) for three logic cycles, with the tap chosen. The
tap search takes the nearer tap, for a return edge at fb_in as fast as the tree fixture's
(what fb_in needs: below the block diagram): the skew decision `late` reads the tree's
return edge against -T/16 (a half cell of the line on the line's own bias), each tap decided on two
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

What fb_in needs: a rising return edge as fast as the tree fixture's (benches/tree.sp's last
stage, 28 n + 32 p slvt fins into the 20 fF: 9.7 to 9.9 ps 20-80 % at tt, 15.7 to 16.0 ps at
ss_hot). Every loop skew bound and figure on this page is for that edge; the model's tracking
figures (track_skew) use thresholds measured with ideal 15 ps edges (docs/model.md, skew).
The skew decisions read
fb_in through an inverter, so a slower return edge moves their thresholds earlier and the
chosen tap's return edge with them: with a standard-cell leaf driver into the 20 fF the bound
fails, and at the slow corner the residual skew can exceed the specification's 30 ps (issue
29; docs/blocks.md, Conventions, fb_in).

## Results

Not a sign-off. The run: `.ci/run` on a fresh clone of commit a0b0588 with ../shared beside
it and an empty HOME, that is `make unit` (52 tests) and `signoff run signoff/dotap.toml`,
4258 s on 8 cores with nothing else running, 30296 CPU s. Its verdict was SIGNOFF FAIL:
the model bench stopped at ss_cold (its line table deck at 0 C, sub-band 2, "Timestep too
small" on the cell of five band bits), so seven model rows had no value there and were not
on signoff/pending; they are now, with the cause. After the run: pending and docs, and
e8c435c, which makes the mismatch bench and loop_post take the band decode from model/core.py
(the same band lines at every code, the same loop_post figures on three of the run's loops);
the fresh-clone run of e8c435c is not finished at this writing. The table is the run's spec/table.md (generated by signoff); the
limits are the locked rows of signoff/dotap.limits.toml, then the project's rows; "met on
the schematic" is signoff's wording.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| line delay in the fastest band at the fast end of the control window | at most 250 | 231.55 | ps | ss_hot | 143.07 | 231.55 | met on the schematic |
| line delay in the slowest band at the slow end of the control window | at least 500 | 738.99 | ps | ff_hot | 738.99 | 1480.3 | met on the schematic |
| least overlap of adjacent bands, as a share of the narrower band's span, inside the control window | at least 10 | 39.514 | % | ss_hot | 39.514 | 64.438 | met on the schematic |
| line delay after start-up and lock at 2.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.0029 | periods | ff_cold fin_ghz=2.0 | 0.99887 | 1.0029 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, in input periods | at least 0.95, at most 1.05 | 1.0053 | periods | ss_cold fin_ghz=4.0 tree_ps=400 | 1.0002 | 1.0053 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim | at most 8 | 1.4287 | ps | ff_cold fin_ghz=2.0 | 0.3512 | 1.4287 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim | at most 8 | 1.3358 | ps | ss_cold fin_ghz=4.0 tree_ps=400 | 0.0405 | 1.3358 | met on the schematic |
| residual skew of the tree's return edge after tap selection, 4.0 GHz | at most 30 | 15.241 | ps | ss_hot fin_ghz=4.0 tree_ps=100 | 1.1338 | 15.241 | met on the schematic |
| stretch: residual skew after tap selection, 4.0 GHz | at most 22 | 15.241 | ps | ss_hot fin_ghz=4.0 tree_ps=100 | 1.1338 | 15.241 | met on the schematic (stretch) |
| residual skew after tap selection at 2.0 GHz, reported (a tap is 62.5 ps here) | no limit | 21.085 | ps | tt fin_ghz=2.0 | 1.6037 | 33.074 | measured on the schematic (stretch) |
| worst adjacent tap spacing error against T/8 at 4.0 GHz over the fixed seeds | at most 20 |  | % |  |  |  | not measured |
| peak-to-peak jitter of the output clock against the input edges, with supply ripple | at most 15 |  | ps |  |  |  | not measured |
| random jitter 1 MHz to 2 GHz at the output, an estimate from .noise sensitivities, no limit | no limit |  | fs |  |  |  | not measured (stretch) |
| power at 4.0 GHz, logic included | at most 1 |  | mW |  |  |  | not measured |
| peak phase error during a 0 to 100 C ramp over 1 ms, 4.0 GHz | at most 20 |  | ps |  |  |  | not measured |
| band steps that the same ramp forces | at least 1 |  | steps |  |  |  | not measured |
| time to lock within +-15 ps after a 4.0 to 2.0 GHz step | at most 1000 |  | ns |  |  |  | not measured |
| time to lock within +-15 ps after a 2.0 to 4.0 GHz step | at most 1000 |  | ns |  |  |  | not measured |
| loop bandwidth at 2.0 GHz (50 MHz +-25 %) | at least 37.5, at most 62.5 |  | MHz |  |  |  | not measured (stretch) |
| loop bandwidth at 4.0 GHz (100 MHz +-25 %) | at least 75, at most 125 |  | MHz |  |  |  | not measured (stretch) |
| settling time of a phase step, model against the corner's whole transistor deck | at most 20 |  | % |  |  |  | not measured |
| failing cases of the logic bench | at most 0 | 4 | tests | tt | 4 | 4 | missed |
| setup slack of the routed logic at the slow corner | at least 0 |  | ps |  |  |  | not measured |
| hold slack of the routed logic at the fast corner | at least 0 |  | ps |  |  |  | not measured |
| detailed-route and DRC violations of the routed logic | at most 0 |  | markers |  |  |  | not measured |
| worst static phase error of the detector and pump over the seeds, vctrl at each seed's 4.0 GHz lock point (zero net charge a cycle) | at most 8 |  | ps |  |  |  | not measured |
| line delay after start-up and lock at 2.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0028 | periods | tt fin_ghz=2.0 | 1.0028 | 1.0028 | met on the schematic |
| line delay after start-up and lock at 4.0 GHz, typical corner | at least 0.95, at most 1.05 | 1.0041 | periods | tt fin_ghz=4.0 tree_ps=100 | 1.0029 | 1.0041 | met on the schematic |
| static phase error at 2.0 GHz, no pump trim, typical corner | at most 8 | 1.3801 | ps | tt fin_ghz=2.0 | 1.3801 | 1.3801 | met on the schematic |
| static phase error at 4.0 GHz, no pump trim, typical corner | at most 8 | 1.0154 | ps | tt fin_ghz=4.0 tree_ps=100 | 0.7284 | 1.0154 | met on the schematic |
| residual skew after tap selection at 4.0 GHz over the four trees, typical corner | at most 30 | 12.374 | ps | tt fin_ghz=4.0 tree_ps=200 | 1.5714 | 12.374 | met on the schematic |
| power-up from 0 V with a 2 ns supply ramp: vbn within 3 % of the bias's settled value (a reference copy at its operating point) | at most 10 | 7.507 | ns | ss_hot fin_ghz=2.0 | 5.03 | 7.507 | met on the schematic |
| power-up from 0 V: p8's first regular toggling at 2.0 GHz | at most 10 | 6.331 | ns | ss_hot fin_ghz=2.0 | 4.221 | 6.331 | met on the schematic |
| power-up: release of reset to the first band code change, 2.0 GHz | at most 40 | 22.023 | ns | ss_cold fin_ghz=2.0 | 14.016 | 22.023 | met on the schematic |
| residual skew after tap selection at 4.0 GHz within T/16 plus the decision's stated error | at most 17.875 | 15.241 | ps | ss_hot fin_ghz=4.0 tree_ps=100 | 1.1338 | 15.241 | met on the schematic |
| residual skew after tap selection at 2.0 GHz within T/16 plus the decision's stated error | at most 33.5 | 33.074 | ps | ss_hot fin_ghz=2.0 | 1.6037 | 33.074 | met on the schematic |
| residual skew after tap selection at 3.0 GHz within T/16 plus the decision's stated error, tree 200 ps | at most 23.083 | 20.438 | ps | ff_cold fin_ghz=3.0 | 3.3866 | 20.438 | met on the schematic |
| largest residual skew while the tree's delay ramps by 60 ps over 1 us and back, 4.0 GHz (model) | at most 26.1 |  | ps |  |  |  | not measured |
| tap steps that the same tree ramp forces (model) | at least 2 |  | steps |  |  |  | not measured |
| the most a pulse of clk_out is shortened beyond its switch's tap step while the tree ramps, 4.0 GHz (model, select retimed as in mux8) | at most 0 |  | ps |  |  |  | not measured |
| clk_out's least high or low pulse over a whole loop run from the release, over the period, 4.0 GHz | at least 0.4 | 0.3375 | periods | ff_cold fin_ghz=4.0 tree_ps=300 | 0.3375 | 0.4874 | missed on the schematic |
| clk_out's least high or low pulse over a whole loop run from the release, over the period, 3.0 GHz, tree 200 ps | at least 0.4 | 0.3432 | periods | ss_cold fin_ghz=3.0 | 0.3432 | 0.4866 | missed on the schematic |
| clk_out's least high or low pulse over a whole loop run from the release, over the period, 2.0 GHz | at least 0.4 | 0.3696 | periods | ss_hot fin_ghz=2.0 | 0.3696 | 0.4767 | missed on the schematic |

The rows by corner (worst over the points at each corner), the lock time from the release
of reset (`tlock_ns`) and the CPU time of each run (`cpu_s`, the process's rusage), from the
same run's spec/values.csv and run folders, printed by `python3
scripts/results_by_corner.py build/signoff/dotap/spec/values.csv` (the model's columns read
"not measured" because its rows have no value at ss_cold; the model's figures at the other
corners are below and in signoff/pending); the last table is each bench's CPU seconds in
that run:

| corner | lock 4.0 GHz (periods) | spe 4.0 GHz (ps) | skew 4.0 GHz (ps) | lock 2.0 GHz (periods) | spe 2.0 GHz (ps) | skew 2.0 GHz (ps, no limit) |
|---|---|---|---|---|---|---|
| tt | 1.0041 | 1.02 | 12.37 | 1.0028 | 1.38 | 21.08 |
| ss_hot | 1.0051 | 1.28 | 15.24 | 0.9989 | 0.56 | 33.07 |
| ss_cold | 1.0053 | 1.34 | 12.44 | 1.0027 | 1.35 | 3.08 |
| ff_hot | 1.0010 | 0.24 | 13.36 | 1.0007 | 0.35 | 14.19 |
| ff_cold | 1.0050 | 1.24 | 5.07 | 1.0029 | 1.43 | 1.60 |

| corner | tlock 4.0 GHz (ns) | tlock 2.0 GHz (ns) | CPU 4.0 GHz (s) | CPU 2.0 GHz (s) |
|---|---|---|---|---|
| tt | 16.5 to 24.5 | 71.0 | 354.5 to 432.0 | 745.7 |
| ss_hot | 16.5 to 28.5 | 67.0 | 310.2 to 444.3 | 549.4 |
| ss_cold | 16.5 to 24.5 | 69.0 | 357.1 to 388.7 | 610.5 |
| ff_hot | 16.5 to 28.5 | 85.0 | 367.0 to 557.8 | 981.4 |
| ff_cold | 17.5 to 29.5 | 84.0 | 379.9 to 593.5 | 1067.4 |

| corner | ramp peak err (ps) | ramp band steps | lock 4->2 (ns) | lock 2->4 (ns) | bw 2.0 GHz (MHz) | bw 4.0 GHz (MHz) | agreement (%) | power-up bias (ns) | power-up line (ns) | power-up first step (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | not measured | not measured | not measured | not measured | not measured | not measured | not measured | 5.98 | 5.25 | 18.02 |
| ss_hot | not measured | not measured | not measured | not measured | not measured | not measured | not measured | 7.51 | 6.33 | 20.02 |
| ss_cold | not measured | not measured | not measured | not measured | not measured | not measured | not measured | 7.16 | 6.30 | 22.02 |
| ff_hot | not measured | not measured | not measured | not measured | not measured | not measured | not measured | 5.38 | 4.25 | 15.52 |
| ff_cold | not measured | not measured | not measured | not measured | not measured | not measured | not measured | 5.03 | 4.22 | 14.02 |

| corner | CPU model (s) | CPU agreement (s) | CPU power-up (s) |
|---|---|---|---|
| tt | 1004 | 842 | 304 |
| ss_hot | 803 | 1121 | 254 |
| ss_cold | 625 | 730 | 269 |
| ff_hot | 871 | 815 | 296 |
| ff_cold | 848 | 850 | 311 |

| bench | runs | CPU s (sum) | longest run (s) | runs without cpu_s |
|---|---|---|---|---|
| line | 5 | 615 | 136 | 0 |
| loop | 30 | 15042 | 1067 | 0 |
| powerup | 5 | 1435 | 311 | 0 |
| model | 5 | 4151 | 1004 | 0 |
| agreement | 5 | 4358 | 1121 | 0 |
| logic | 1 | 834 | 834 | 0 |
| all | | 26434 | | |

The mismatch bench (benches/mismatch/run.py, 30 seeds, each seed at the band code that drift
tracking walks it to and one code either way; the detector and pump under the same seeds),
from the same run's command.log of each corner:

| corner | tap_err_pct (limit 20) | spe_mm_ps (limit 8) | lock codes | CPU (s) |
|---|---|---|---|---|
| tt | 17.77 | 7.68 | 16 to 19 | 731.6 |
| ss_hot | 16.56 | 10.91 | 0 to 16 | 838.4 |
| ss_cold | 15.14, void (below) | 10.83, void | 0 to 16 | 733.2 |
| ff_hot | 18.43 | 6.22 | 16 to 36 | 758.4 |
| ff_cold | 20.52 | 5.79 | 16 to 46 | 800.4 |

At ss_cold one read (seed 26, vctrl 0.397 V) found no operating point; the bench reads again
1 mV aside and prints the failed read, and signoff gives the run no value (signoff/pending).

The model bench at the four corners where it ran (the same run's command.log): ramp peak
error 1.29 to 1.85 ps with 3 to 13 band steps (the finer bands step more often), from a
start band that the ramp must leave (docs/model.md); from L_START the 4.0 GHz lock point
stays inside the window over the ramp at tt and the fast corners; 4.0 to
2.0 GHz relock 126.6 to 627.1 ns (591.1 at tt; FAR_STEPS 16 lengthens the walk before a far
loss), 2.0 to 4.0 GHz 49.2 to 49.3 ns, track skew 23.08 to 24.25 ps with 4 tap steps, no
pulse shortened beyond its step (track_pulse_4g 0 to -7.75 ps). The agreement: tt 4.43,
ss_cold 9.41, ff_hot 9.00, ff_cold 8.73 %; at ss_hot the deck's cap came before the
window's end.

Margins and what moved (issue 14): the line has five band bits a cell (two pmos varactor
bits of one and two units, the three capacitor bits of before), so one cell's step is a
quarter of a band (4.9 to 7.2 % of a cell's delay at the 4.0 GHz lock point, line bench) and
the loop starts and locks at 4.0 GHz at code 16, every cell at sub-band 2: the taps lie
within 1.95 to 3.85 % of T/8 after lock (helper runs /work/runs/s7/L/loop*_4g200), against
+13 / -12 % at code 4 before. So near_skew_4g (17.875 ps) is now met at all twenty points,
1.13 to 15.24 ps, and skew_4g's stretch limit of 22 ps with 6.8 ps of margin; near_skew_2g is
met with 0.43 ps of margin at ss_hot (33.07 ps), near_skew_3g at most 20.44 ps; each bound
and figure with the tree fixture's return edge at fb_in (what fb_in needs, above). tap_spacing
is met at three corners and missed at ff_cold (20.52 %, seed 27); spe_mismatch is missed at
ss_hot (10.91 ps, the detector's and pump's own mismatch). clk_out's least pulse over a whole
loop run (new rows clk_out_pulse) is 0.3375 to 0.4874 of the period: the product's mux8
switches in one step, so a -1 tap step narrows a pulse to 3T/8; the two-step mux8 that meets
the rows and the retiming margin at twice the wire load costs 1.38 times the loop's CPU and
is not in the product (docs/attempts/clk_out_pulse-1.md, -2.md). The 2.0 GHz lock is 67.0 to
85.0 ns (acquisition_2g). The logic bench: 4 failing cases of 235, 71 of 73 deliberate test
bugs caught (the Icarus testbench catches all 73).

Plots, each drawn by a committed script and each title naming its run:
docs/plots/lock_4g_tt.png (the lock transient at tt, 4.0 GHz, 200 ps tree, from the
fresh-clone run of a44f9ff; scripts/plot_lock.py --dat on that run's loop.dat; reset is
released at 2 ns), docs/plots/ramp_4g_tt.png and docs/plots/phase_step_tt.png (the model's
0 to 100 C ramp, and a 60 ps phase step in the transistors and in the model, both at tt,
drawn by scripts/plot_model.py from the fresh-clone run of 7e95ae2: the ramp is the model
run again on that run's tt parameters, the step both sides' per-edge records through the
bench's one response function) and docs/plots/line_tuning_tt.png (the
line's delay against vctrl for each band c at tt, band c being sub-band 4c of the cell of five
band bits, from `signoff sim signoff/dotap.toml line --corner tt` at 4944389; drawn by
scripts/plot_tuning.py, which runs it), and docs/plots/step_up_ff_cold.png (the 2.0 to 4.0 GHz step at ff_cold on transistors against the model, runs /work/runs/step/up1 and cmp_up1, drawn by scripts/plot_step.py: docs/attempts/step_up-1.md).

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
model/response.py, the model's tree ramps and skew thresholds, its mux retiming and the band
decode against closed forms, 52 tests, no simulator), `make tb` (the controller's Icarus testbench, 204
cases), `make mutants` (that testbench against the 73 deliberate test bugs of tests/mutants/),
`make logic` (the cocotb logic bench, as signoff runs it: 235 cases, then the deliberate test
bugs), `make plots` (the four plots; the model's two run the model and
agreement benches at tt), `make behav` (the loop on behavioural stand-ins, a design aid),
`make clean`.

## Where things are

- cells/: the blocks (hand-written SPICE; each header gives topology, the reason for each
  size, and measured figures with the run that made them), with two hand-written leaf cells
  of the IP's decision outputs and the detector's enable flop (cells/inv.sp, cells/dffn.sp:
  no kit cell remains in the IP).
- benches/line.sp, benches/loop.sp (+ loop_post.py), benches/powerup.sp (+ powerup_post.py):
  the sign-off decks; benches/mismatch/run.py: the command of the mismatch bench; model/bench.py: the command of the benches model and agreement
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
