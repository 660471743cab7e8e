# signoff_time, attempt 8: the model bench measures only what its rows use

Issue 12, part 1 (the model bench's lever) with part 3's mended measurement (one line table
for both benches, the bias's poles over 0.1 to 0.9 vdd, every constant measured).

**What was tried.** model/measure.py and the decks of benches/model/:

- The line's table: 17 vctrl points (0, 0.1, 0.2 to 0.8 by 0.05, 0.9, 1.0 vdd) in place of
  11 (bench model) and 14 (bench agreement), read through PCHIP; every band at the corner's
  temperature (the frequency steps and the bandwidths run there), and at 0 and 100 C (the
  ramp) only the bands of the codes whose 4.0 GHz lock point lies in 0.30 to 0.80 vdd, one
  code to spare each side, and L_START's: bands 0 to 2 at tt. Before: all eight bands at 0,
  50 and 100 C, none at the corner's own temperature (25 C at tt was read between 0 and
  50 C).
- Each line point stops at its last edge (ngspice `stop when` p8 has risen and p4b has
  risen again) in place of a fixed 1.4 times the expected delay plus 120 ps; the pulse's
  falling edge follows half a line behind (as at lock), which gives the falling tables
  (hdet) in the same run: the extra end-of-deck transient for hdet is gone.
- The window comparators' delay test is its own deck (benches/model/vwin_delay.sp), after
  the ramp: the ramp's transient (151 ns) no longer carries the four idle delay-test
  comparators.
- Added: the bias's poles at 14 levels (0.1 to 0.9 vdd; before 9 from 0.35 to 0.75), the
  capacitance on vctrl (benches/model/cap.sp), the tree fixture (in path.sp).

**Figures.** `signoff sim signoff/dotap.toml model --corner tt -j 1`, the bench's own
`cpu_s` (the children's rusage), on this machine, 2026-12-20. The CPU time of one and the
same deck moved by 1.6 times with the machine's load (line at 25 C: 192.9 CPU s in run
new_model, 315.5 in run new_model2, the same deck and 29433 time points in both), so the
old and new benches were run side by side (runs ab_old of 67fbd39 and ab_new of this
change, started together, DOTAP_JOBS=1 each, two processes in all):

| | old (run /work/runs/mmeas/ab_old, 67fbd39) | new (run /work/runs/mmeas/ab_new, this change) |
|---|---|---|
| cpu_s (the whole bench) | 1218.7 | 1281.0 (1.05) |
| the decks (ngspice, each process's rusage) | about 710 (not printed: the total less the model runs' 346 s and the new run's 161 s of start-ups and Python) | 712.5: line 25 C 288.7, 0 C 92.1, 100 C 85.4; blocks 125.7, flags 35.6, pfd 28.3, path 26.4, vwin 14.4, vwin_delay 8.6, pump 5.8, cap 1.6 |
| the model runs (their own process time) | 346.3, the ramp 338.0 | 407.1, the ramp 397.1 |
| runs made apart, 2 decks at once (base_model; new_model, new_model2) | 1159.4 | 855.5, 1245.0 (every figure of new_model2 and ab_new equal) |

The line decks' time points, which the load does not move: 67694 old (22700, 22400 and
22594 at 0, 50 and 100 C, eight bands each) and 45368 new (29433 at 25 C, eight bands;
8035 and 7900 at 0 and 100 C, bands 0 to 2): 0.67.

The rows' figures at tt (runs /work/runs/mmeas/base_model, old, and new_model2, new: the
change as committed; run new_model differs from it only in the capacitance test, which
there started at 0.9 vdd and read 126.8 fF):

| | old | new |
|---|---|---|
| ramp_err_ps | 5.865 | 5.871 |
| ramp_band_steps | 1 | 1 |
| lock_4to2_ns | 219.09 | 219.09 |
| lock_2to4_ns | 49.40 | 49.40 |
| bw_2g_mhz (tau_2g_ns) | 44.94 (3.542) | 43.25 (3.680) |
| bw_4g_mhz (tau_4g_ns) | 60.44 (2.633) | 57.36 (2.775) |
| g_2g, g_4g | 0.342, 0.141 | 0.341, 0.164 |
| k_2g, k_4g (ps/V) | -1383.7, -616.3 (a table segment's slope) | -1433.9, -739.4 (PCHIP's slope) |
| cf_ff (fF) | 112 (the netlist's literal) | 114.2 (measured: 112 of Cf, 0.15 of cnet, 2.1 of devices) |
| tau_held: steps 4 -> 2 GHz, 2 -> 4 GHz, bw_2g | 1655 to 1666, 186, 186 | 0, 0, 0 (0 in every run) |

The line at 25 C is now measured there, and the falling edge follows half a line behind:
at the old points the new table's p0 -> p8 delay is 0.5 to 1.9 ps lower in the control
window (0.4 to 0.7 vdd) and up to 20 ps lower (1.3 %) near vctrl = 0 in band 7. The line's
gain K no longer jumps at table points: across a table point (v -+ 2 mV, 0.30 to 0.80 vdd,
every code) K changes by up to 41.3 % on the old linear interpolant and 4.8 % on PCHIP; PCHIP
through every second point (0.1 vdd apart) reads the left-out points within 0.56 % (D) and
8.9 % (K) over 0.35 to 0.75 vdd (the table of run new_model; /work/runs/mmeas/kcheck.py).

**Where it stands.** No saving: side by side the new bench takes 1.05 times the old one's CPU (1281.0
against 1218.7 s). The line's decks do a third less simulated work (time points 0.67) but
cost about as much as before (466 against about 520 CPU s, estimated): every point now
carries two edges (the falling edge for hdet) and a point's fixed cost (its operating
point) is paid 187 times against 264; the bias's 14 levels (two of them twice as long) add
about 55 s, and the ramp's model run is 59 s slower (the hdet tables read at every edge).
A first comparison of runs made apart (1159.4 old, 855.5 new) was the machine's load, not
the change. Not taken as a CPU lever: the change stands for what it mends (part 3), and the
CPU is left to a next attempt: the falling edge measured at the lock points only (a few
points a band) and the rising edge alone elsewhere, fewer points below 0.2 vdd (the delay
is flat there), the bias's levels where the rows go (their tau_held counts), and the hdet
lookups per band word instead of per edge. Every row figure at tt is within 0.01 ps and 0.01 ns of
the old but the bandwidths (-1.7 and -3.1 MHz), which the mended K and CF move;
bandwidth_4g stays missed (57.4 MHz, at least 75). What is left of the bench's CPU is the
ramp's model run (a third of it: 4 million input edges through the controller's cocotb
loop, not a measurement) and the line at the corner's temperature.
