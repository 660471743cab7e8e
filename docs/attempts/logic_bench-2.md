# logic_bench, attempt 2: monitors, issue 13's cases, a second parameter set

**What was tried.** Issue 13 ("Dotap is locked when it says so"), part 7: the logic bench
(`python3 tests/logic/run.py`, signoff bench `logic`) written to the specification and to
the register interface of the controller's loss by share (LSHARE at 0xF: [3:0] SHARE_WT,
reset 3; [7:4] SHARE_DEPTH, reset 8, bucket depth B = 4 * SHARE_DEPTH; LDET[7] share_seen;
a CTRL write with clr_lol or restart keeps CTRL[3:0]), not to the controller of main
(3a81730), which has neither: the cases that need the new controller fail on main's and
stay in.

1. Monitors on every case (tests/logic/test_logic.py, BenchSession), from the release on:
   - window: `locked` with every input edge of a cycle beyond the lock window (the model's
     D - T against win.tau_w_lag_ps and tau_w_lead_ps, the window as the flags see it, 0.5
     ps of slack) for more than ceil(B / SHARE_WT) cycles plus 3 of latency (and BLANK
     for each band step in the run; LOSS_CNT or HARM_CNT, the larger, while force_band is
     set) is a breach: a false lock is caught where it happens, not by a time-out;
   - state: `locked` implies STATE = S_LOCKED (the STATE register, read each cycle), and sel
     still while `locked` stays high (unless CTRL.force_tap, tap_rule or FTAP asks for
     another tap);
   - lol: `lol` falls only on the edge that takes a CTRL write with clr_lol, or with rst_n.
   Each breach fails its case with its cycle and time.
2. Cases (tests/logic/cases.py; 190 cases and the coverage check, 128 before):
   - loss by share: locked at 4.0 GHz, then n falling-edge samples of the window flags
     forced to a repeated pattern (out of the window; in it with hdet = 0; good): the
     review's pattern (seven out, three in with hdet = 0), 7 out and 1 good, 1 in 3, 6 out
     and 15 good, 2 in 7 mixed (shares above 1/(SHARE_WT + 1)), 1 in 4 (at it), 1 in 5 and
     6 out and 25 good (below), and with LSHARE written (SHARE_WT 1, B 8: 2 in 3 and 1 in 2;
     SHARE_WT 15, B 60: 1 in 14; LSHARE = 0, clamped to SHARE_WT 1 and B 4; LOSS_CNT 15
     with the reset LSHARE, where the share fires first). Each checks that `locked` falls
     on the sample that the specification's rules make a loss (a reference of the rules in
     the bench, loss_ref: the bucket and the two run rules), within 2 cycles of latency,
     or holds, and LDET's loss_seen, share_seen (set by a loss by share only; cleared by a
     write of 1), harm_seen and LOSSN, then the relock;
   - loss and harmonic latency at LOSS_CNT's and HARM_CNT's least and greatest values (1
     and 15; the bucket made slow by LSHARE = 0xF1): every sample out of the window, or in
     it with hdet = 0;
   - lol after RETRY (1 and 3) failed acquisitions (every sample out of the window): RETRY
     re-acquisitions, then lol and LDET.lol_retry; lol holds 400 ns once the samples are
     clean with no re-acquisition; clr_lol clears it and lol_retry, and locked comes back;
   - drift ramps that step the band up (the lock point at the window's slow end, the line
     faster at the ramp's end: drift_lo_up_4g, 0 to 100 C in 20 us, and drift_lo_up_2g, in
     10 us, the edge reached at 80 % of the ramp);
   - far drift (the comparator's flags forced, never clear): up from code 4 and down from
     code 12 the FAR_STEPS-th step is a loss (three steps, then loss_seen, not harm_seen);
     down from L_START no loss (the walk ends at code 0 and lol at the limit); with two
     clear samples after each step's blanking, six tracking steps and no loss;
   - single-sample glitches: on lag at each of the park scan's samples E + 3/2, 5/2, 7/2 (2.0
     GHz, the probe faster and slower than the period), and on late at each rising-edge
     sample of a tap search (4.0 and 2.0 GHz): the pick must equal that of the run without
     the glitch, same seeds;
   - noise in lock: the loss rules' reference over the samples that the glitches make says
     whether locked must fall or hold (at a glitch rate of 0.15 a flag a third or more of the
     samples are bad, a loss by share); two cases at a rate of 0.05, where it holds;
   - CTRL[3:0] kept by writes with clr_lol or restart (ctrl_keep_low_bits);
   - the registers: LSHARE's reset value, read-back and clamps (0xF is no longer reserved).
3. A second parameter set, tests/cases/analog_ff_cold.json, written by model/measure.py
   (scope full) inside the ff_cold command bench environment by scripts/gen_analog_params.sh
   (the header and cells netlist of `signoff sim signoff/dotap.toml model --corner ff_cold`);
   the start-up and step cases (31) run on it too (names ending in _ff_cold).
4. A deliberate test bug whose patch does not apply, whose RTL does not build, or whose run
   crashes the bench is an error of the bench (a FAIL line, `mutant_errors = N`, exit 1),
   never a catch.
5. tests/logic/regmap.py and cases.py read the scan's codes from rtl/dotap_ctrl.sv's
   parameters through model/measure.py's scan_codes (no literals).

**Figures.** FIGURES

**Where it stands.** STANDS
