# Budget probes: the CPU of the benches still to come

Issue 12, part 2: one short measured run of each kind of deck that the specification still
asks for, on this machine, its CPU printed as rusage, scaled to the rows' spans. The budget
itself, with its sum, is the comment block "Budget for the benches still to come" at the
end of signoff/dotap.toml. These are probes of cost, not benches: no row reads them, and
their figures other than CPU (a tap error, a slack) are not results of the design.

Every probe ran in /work/runs/budget/NAME (named below) on 2026-12-20, on a machine shared
with other helpers' runs (8 cores, often 9 or more processes running): CPU time is the
process's own (user + system), which sharing inflates less than wall time, but the same
deck's CPU still moved by up to 1.5 times between runs here (the loop-span probe at tt: 8.91
CPU s a nanosecond with ripple, 13.42 without, run while the flow's detailed route shared
the machine). Where two figures of one kind exist, the budget takes the larger.

**Since issue 14.** The mismatch bench is built (benches/mismatch/run.py, the [[bench]]
"mismatch" of signoff/dotap.toml): its probe, mismatch_probe.py, is removed (it is in the
history at 0570d0c), and the "mismatch" figures below are the probe's record, not the bench's
(the bench's measured CPU: 629.1 to 772.8 s a corner, 3359 s over the five corners on the
line of three band bits a cell, runs /work/runs/s7/M/main_C). The line now has five band bits
a cell (band0 .. band39, cells/vcdl.sp): noise_probe.py and loop_span.sp hold the new line's
start code 16 (every cell at sub-band 2); their figures below were measured on the line of
three bits at band code 4 and are not re-measured.

## Probes and what each measured

| probe | script / deck | run folders | what it measured |
|---|---|---|---|
| mismatch | mismatch_probe.py | mm_probe (`mm_probe.txt`) | seeds 1 to 3 at each of the five corners |
| ripple | loop_span.sp, run by loop_span.py | ripple_tt, ripple_ss_hot, ripple_ss_cold, ripple_ff_hot, ripple_ff_cold | 10 ns of the closed loop at 4.0 GHz with 20 mV pp at 400 MHz on the supply |
| power | loop_span.sp (ripple 0), run by loop_span.py | power_tt | the same at tt without ripple, and the IP's mean supply current |
| noise | noise_probe.py | noise_tt | .noise at four bias points and a 5 ns transient of the line |
| flow | flow_probe.sh, flow/config.mk, flow/constraint.sdc | flow | Yosys and ORFS on asap7 for rtl/dotap_ctrl.sv, to the end |
| faults | bench_cost.py | fault_line_tt | one run of the line bench at tt through `signoff sim` |

probe_common.py holds what they share: the corners of the limits file, the deck header as
signoff writes it for a corner, the start-up file (one thread, the kit's OSDI model), and
the run of a deck, which goes through the model measurement's deck runner (model/measure.py,
run_deck): it fails on a non-zero exit or an error in the log, reads the log's `name =
number` figures (the last of each name, so a deck prints one name a figure: the ripple,
power and noise decks print their CPU readings as cpu_at_2ns_s, cpu_point1_s and so on),
and gives the ngspice process's own CPU time (its rusage). Run through it at tt on
2026-12-21 (run folders /work/runs/tidy/mm_probe, noise_tt, power_tt): mismatch seed 1,
delay 249.34 ps and worst spacing error 24.28 %, the figures of mm_probe above, 10.30 CPU s;
noise 1.95 CPU s a point and 24.2 CPU s for the 5 ns transient; power (ripple 0) 12.5 CPU s
to 2 ns and 9.81 CPU s a ns, mean supply current 310 uA (6 to 10 ns) with the cells of
main at b3bf83a, which have changed since power_tt above. The power probe of main at b3bf83a
(its own run_ngspice) and this one, started together on those cells (power_tt_main and
power_tt_b): the same mean supply current (-3.103410e-04 A) and vctrl at 2, 6 and 10 ns
(0.3849658, 0.4002511, 0.3490288 V), 62.6 and 63.3 CPU s. The noise probe likewise
(noise_tt_main and noise_tt_b): the same onoise_total and inoise_total at the four points,
1.98 and 2.02 CPU s a point, 27.9 and 28.5 CPU s for the transient.

### mismatch (row tap_spacing, issue 14 part 1)

The line (cells/vcdl.sp: ten cells, the dummy and the tap loads) and the bias, written out
one copy a cell so that each of their 160 transistors draws its own DELVTRAND from a normal
law seeded with the seed, sigma = avt / sqrt(nfin 70.5 nm L); vctrl an ideal source, band
code 4 (the code of lock at 4.0 GHz). The servo that holds the line at one period is a
secant on vctrl in the deck's .control, four single-edge reads a seed (each a 0.6 ns
transient of one rising edge, the nine tap crossings measured).

| corner | CPU a seed (4 reads), s | a read, s | line delay after the 4th read, ps (seeds 1, 2, 3) |
|---|---|---|---|
| tt | 10.88 | 2.72 | 249.3, 244.8, 231.3 |
| ss_hot | 12.71 | 3.18 | 250.1, 250.3, 249.5 |
| ss_cold | 11.66 | 2.92 | 250.1, 250.5, 247.9 |
| ff_hot | 14.15 | 3.54 | 228.1, 220.0, 256.5 |
| ff_cold | 14.78 | 3.70 | 232.1, 217.9, 277.7 |

Four reads from a cold start (0.50 and 0.60 vdd) leave the fast corners up to 32 ps from
250 ps: the bench needs more reads or a start from the previous seed's vctrl. The budget
takes six reads a seed and code. The probe's worst spacing error was 22 to 35 % (the band
code 4 line, issue 14's finding; not a result of this probe).

### ripple and power (rows ripple_jitter, every corner; power, tt)

benches/budget/loop_span.sp: benches/loop.sp's IP, tree, clock, solver settings and step,
started near lock with the loop closed; band code 4 and sel 0 held by ideal sources in place
of the register block's force_band and force_tap (the co-simulation wrapper ties the
register block off; d_cosim with Icarus is 0.3 % of a loop run's CPU, known-here's profile);
the ngspice process's CPU printed at 2, 6 and 10 ns.

| run | corner | ripple | CPU to 2 ns, s | CPU a ns from 2 to 10 ns, s | notes |
|---|---|---|---|---|---|
| ripple_tt | tt | 20 mV pp | 10.4 | 8.91 | mean supply current 314 uA (6 to 10 ns) |
| ripple_ss_hot | ss_hot | 20 mV pp | 13.3 | 9.68 | |
| ripple_ss_cold | ss_cold | 20 mV pp | 13.4 | 10.59 | |
| ripple_ff_hot | ff_hot | 20 mV pp | 22.9 | 15.84 | |
| ripple_ff_cold | ff_cold | 20 mV pp | 19.4 | 12.18 | |
| power_tt | tt | none | 13.7 | 13.42 | 316 uA; vctrl 0.385, 0.400, 0.349 V at 2, 6, 10 ns |

Scaled to the rows' spans: the register writes start on the logic's third edge and the lock
flag needs LOCK_CNT samples, so the budget gives each run 20 ns to `locked` (not measured
with the register block; the loop bench locks in 18.5 to 23.5 ns at 4.0 GHz with the band
and tap searches that forcing skips), then ten ripple periods (25 ns) and 1 ns for ripple
(46 ns), 20 ns of averaging for power (40 ns): CPU = CPU to 2 ns + (span - 2 ns) x the rate.

### noise (row random_jitter, every corner, a stretch row)

The line in band code 4 and its bias, vctrl 0.55 vdd, the input at a DC level: `.noise
v(p8)` from 1 MHz to 2 GHz, 20 points a decade, `.options sparse`, at four bias points (the
input at 0.3 to 0.6 vdd): 2.10 CPU s a point at tt. The transient that gives the impulse
sensitivity (the same line clocked at 4.0 GHz, 1 ps step cap), a second deck: 29.0 CPU s for
5 ns. Scaled: 20 bias points and a 12.5 ns transient (50 kicks, one a cycle) a corner, the
corners in the ratio of the mismatch probe's reads (the same deck kind: sum over the five
corners 5.90 times tt's).

### flow (rows logic_setup, logic_hold, logic_drc)

rtl/dotap_ctrl.sv through Yosys (slang front end) and ORFS on asap7 to 6_final, synthesis at
WC, CORNERS wc and bc, the clock clk_lg at 2000 ps (500 MHz), NUM_CORES = 8 (nproc), in
/work/runs/budget/flow with its own copy of flow/config.mk and flow/constraint.sdc: 1559.3
CPU s (the children's rusage), 1295.3 s of wall time, of which the detailed route took 840 s
of wall time and 1089 CPU s (1.3 cores on average, the machine shared). 1641 cells after
synthesis, 2020 instances placed; the flow's own final report: setup worst slack 600.02 ps,
hold worst slack 18.61 ps, 0 detailed-route violations. These are the probe's flow figures,
not signoff's.

### faults (planted faults aimed at short rows)

A [[fault]] reruns its row at every corner. The shortest transistor bench is the line bench:
`signoff sim signoff/dotap.toml line --corner tt -j 1`, 131.1 CPU s with signoff and the
post (the deck's own cpu_s 128.7); at ff_cold 131.3 CPU s (run fault_line_ff_cold). The
budget takes five times the tt figure a fault.

## The scaled budget (CPU s; signoff/dotap.toml's block states the same)

| bench to come | rows | CPU s | from |
|---|---|---|---|
| mismatch | tap_spacing | 8664 | mismatch: 6 reads x 30 seeds x 3 codes x 5 corners (2888 for the lock code alone) |
| ripple | ripple_jitter | 2798 | ripple: 46 ns a corner |
| power | power | 524 | power: 40 ns at tt |
| noise | random_jitter | 675 | noise: 20 points and a 12.5 ns transient a corner |
| flow | logic_setup, logic_hold, logic_drc | 1559 | flow, as measured |
| faults | two planted faults on the line bench | 1311 | faults: 5 x 131.1 a fault |
| sum | | 15532 | |

Against 90 minutes on 8 cores on the slower machine (43200 core-s there, 30857 CPU s at
today's CPU times x 1.4), today's benches may take at most 15325 CPU s measured on this
machine. Not probed: the mismatch bench's detector-and-pump part (spe_mismatch, issue 14),
the time to `locked` with band and tap forced through the register block (taken as 20 ns),
and levers such as 0.4 ns reads or a servo started from the previous seed's vctrl.
