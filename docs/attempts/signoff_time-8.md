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

**Figures** (`signoff sim signoff/dotap.toml model --corner tt -j 1`, the bench's own
`cpu_s`, the children's rusage; both on this machine, 2026-12-20, the machine loaded by
other runs):

| | old (run /work/runs/mmeas/base_model, 67fbd39) | new (run /work/runs/mmeas/new_model, e9e2f3d) |
|---|---|---|
| cpu_s | 1159.4 | 855.5 (0.74) |
| the decks (ngspice, each process's rusage) | about 750 (not printed: the total less the model runs' part, taken as the new run's 377 s and the ramp's 28.5 s more) | 478.7: line 25 C 192.9, 0 C 59.8, 100 C 58.5, blocks 81.3, flags 21.9, vwin 18.6, path 16.8, pfd 16.8, vwin_delay 5.2, pump 3.8, cap 3.2 |
| the ramp's model run (its own process time) | 285.8 | 257.3 |
| ramp_err_ps | 5.865 | 5.871 |
| ramp_band_steps | 1 | 1 |
| lock_4to2_ns | 219.09 | 219.09 |
| lock_2to4_ns | 49.40 | 49.34 |
| bw_2g_mhz (tau_2g_ns) | 44.94 (3.542) | 49.68 (3.203) |
| bw_4g_mhz (tau_4g_ns) | 60.44 (2.633) | 59.31 (2.683) |
| g_2g, g_4g | 0.342, 0.141 | 0.307, 0.148 |
| k_2g, k_4g (ps/V) | -1383.7, -616.3 (a table segment's slope) | -1433.9, -739.4 (PCHIP's slope) |
| tau_held in the step runs (4 -> 2, 2 -> 4 GHz), bw_2g | 1655 to 1666, 186, 186 | 0, 0, 0 (0 in every run) |

The line at 25 C is now measured there, and the falling edge follows half a line behind:
at the old points the new table's p0 -> p8 delay is 0.5 to 1.9 ps lower in the control
window (0.4 to 0.7 vdd) and up to 20 ps lower (1.3 %) near vctrl = 0 in band 7. The line's
gain K no longer jumps at table points: across a table point (v -+ 2 mV, 0.30 to 0.80 vdd,
every code) K changes by up to 41.3 % on the old linear interpolant and 4.8 % on PCHIP; PCHIP
through every second point (0.1 vdd apart) reads the left-out points within 0.56 % (D) and
8.9 % (K) over 0.35 to 0.75 vdd (run new_model's table; /work/runs/mmeas/kcheck.py).
The capacitance that the pump's charge meets is 126.8 fF at tt (cells/dotap.sp's Cf of
112 fF, its 0.15 fF of cnet, and 14.7 fF of the pump's, the bias's and the window
comparator's devices), 13 % above the 112 fF the model took before: g falls by that, and
the bandwidth figures move with it and with K at the lock points.

**Where it stands.** 0.74 of the old CPU at tt, short of the issue's 0.6: what is left is
the ramp's model run (257 s, a third of the bench: 4 million input edges through the
controller's cocotb loop; not a measurement) and the line at the corner's temperature
(193 s). Every model row figure is within 0.07 ns and 0.01 ps of the old at tt but the
bandwidths (+4.7 and -1.1 MHz), which the mended K and CF move; bandwidth_4g stays missed
(59.3 MHz, at least 75).
