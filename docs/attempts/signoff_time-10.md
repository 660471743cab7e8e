# signoff_time, attempt 10: the power-up bench judged against the settled bias, and the budget's probes

## 1. powerup_bias against the bias's settled value (issue 12, part 4)

**What was tried.** powerup_bias compared vbn with its own value at the release, so it was
at most the release time by construction. The power-up deck (benches/powerup.sp) now holds a
reference copy of the bias with the parked pump on a filter capacitor of its own and a
supply of its own; the run starts from its operating point, taken with the IP's and the
tree's supplies, the input clock and rst_n at 0 V, so that every node of the IP and the tree
is 0 V there (as the `uic` start was) while the reference sits at its settled point. The
post (benches/powerup_post.py) takes the settled value as the reference's mean vbn over the
last input period before the release, checks the reference's own drift (at most 0.5 %), and
gives bias_ns as the time after which the IP's vbn stays within 3 % of it up to and
including the release; a vbn outside the band at the release gives the run's end and
bias_settled = 0. The old figure is printed beside it as bias_rel_ns.

A first version also gave the reference the line in the start band, clocked from the first
input edge (run pu_new_tt1 at tt): its settled value 0.4928 vdd equalled its operating point
before the clock (0.344924 V, 0.4928 vdd) within 0.01 %, so the line's kick-back does not
move the settled value measurably against the 3 % band, and it cost 791 CPU s. It was
replaced by the reference without the line.

**Figures.** Runs `signoff sim signoff/dotap.toml powerup --corner C -j 1 --out
/work/runs/budget/NAME`, CPU as cpu_s (benches/cpu.sh, the ngspice process's rusage), the
machine shared with other runs:

| run | deck | corner | cpu_s | bias_ns | bias_rel_ns | vbn_set/vdd | bias_err_pct | line_ns | first_step_ns |
|---|---|---|---|---|---|---|---|---|---|
| pu_old_tt | before (HEAD 67fbd39) | tt | 555.9 | 5.307 | (the same figure) | | | 4.755 | 18.02 |
| pu_new_tt1 | reference with the line | tt | 791 | 5.391 | 5.307 | 0.4928 | -0.006 | 4.755 | 18.02 |
| pu_old_tt_b | before (HEAD 67fbd39) | tt | 586.0 | 5.307 | (the same figure) | | | 4.755 | 18.02 |
| pu_new_tt_b | reference without the line | tt | 619.9 | 5.391 | 5.307 | 0.4928 | -0.003 | 4.755 | 18.02 |
| pu_new_tt | reference without the line | tt | 498.1 | 5.391 | 5.307 | 0.4928 | -0.003 | 4.755 | 18.02 |
| pu_new_ss_hot | reference without the line | ss_hot | 383.1 | 6.855 | 6.852 | 0.5052 | -0.121 | 5.837 | 20.024 |
| pu_new_ss_cold | reference without the line | ss_cold | 467.2 | 6.581 | 6.581 | 0.5171 | -0.047 | 5.807 | 22.023 |
| pu_new_ff_hot | reference without the line | ff_hot | 490.7 | 4.783 | 4.770 | 0.4715 | -0.001 | 4.220 | 15.518 |
| pu_new_ff_cold | reference without the line | ff_cold | 603.8 | 4.515 | 4.507 | 0.4771 | 0.000 | 4.193 | 18.017 |

A second pair at tt (runs pu_old_tt_b and pu_new_tt_b, side by side): 586.0 CPU s old,
619.9 new, every figure as in the first pair. The two decks differ by less than the
machine's spread from run to run (old 555.9 and 586.0, new 498.1 and 619.9): the reference
adds 34 transistors to the deck's 556 (about 6 % more device evaluations) and 11 time points
to 16131 (0.07 %, the rows of powerup.dat; with the line on the reference, 160 more, 1 %).
The five corners of the new deck took 2443 CPU s in all (first runs). The bench's `minutes`
stays 30, more than twice the longest CPU seen (791 s, the first version).

**The slow-bias case.** tests/faults/powerup_slow_bias.patch (a deliberate test bug: CD2 of
cells/bias.sp 10 fF -> 500 fF) applied to a copy by tests/faults/run_powerup_slow_bias.sh
(run /work/runs/budget/fault_slow_bias at tt, 589.6 CPU s): vbn at the release 0.1036 vdd
against the settled 0.4928 (bias_err_pct -79.7), bias_settled = 0, bias_ns = 51.025 (the
run's end): powerup_bias missed; the old figure, bias_rel_ns, was 9.8 ns and would have met
its 10 ns. powerup_line missed too (28.428 ns), powerup_first_step met (38.02 ns).

**Where it stands.** Taken: every powerup row met at the corners run (table), the figures
other than bias_ns equal to the old deck's at tt but vctrl at the first step (0.2096 vdd
against 0.2095).

## 2. The budget for the benches still to come (issue 12, part 2)

**What was tried.** One short measured run of each kind of deck still to come (the probes
of benches/budget/, whose README says what each measured), in /work/runs/budget: mm_probe
(mismatch, seeds 1 to 3 at every corner), ripple_tt, ripple_ss_hot, ripple_ss_cold,
ripple_ff_hot, ripple_ff_cold and power_tt (the closed loop at 4.0 GHz started near lock,
10 ns each), noise_tt (.noise at four bias points, a 5 ns transient), flow (Yosys and ORFS on
asap7 for rtl/dotap_ctrl.sv to the end), fault_line_tt (the line bench at tt).

**Figures.** CPU a unit: a mismatch read 2.72 (tt) to 3.70 s (ff_cold); the loop at 4.0 GHz
8.91 (tt) to 15.84 (ff_hot) s a ns, 13.42 s a ns at tt without ripple; a .noise point 2.10 s;
the flow 1559.3 s (1295.3 s of wall time); the line bench at tt 131.1 s. Scaled to the rows:
mismatch 8664, ripple 2798, power 524, noise 675, flow 1559, two faults 1311: 15532 CPU s,
which leaves today's benches at most 15325 CPU s on this machine for 90 minutes on 8 cores
on the slower machine (signoff/dotap.toml, "Budget for the benches still to come").

**Where it stands.** A budget, not a bench: the time to `locked` with band and tap forced
(20 ns taken) and the mismatch servo's reads (6 taken) are estimates, stated where used.
