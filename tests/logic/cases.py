"""The logic bench's cases (fixed seeds). `cases()` is the full list; cases with "mutant":
True form the shorter list that each deliberate test bug runs (tests/logic/run.py). A
case's "params" names its parameter set (tt, tests/cases/analog_tt.json, when absent;
ff_cold: tests/cases/analog_ff_cold.json).

    python3 tests/logic/cases.py      writes tests/cases/logic_cases.json (the list as data)
"""
import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.measure import ctrl_code, scan_codes  # noqa: E402  (the one reader of the RTL's codes)

R_PROBE = scan_codes(ROOT / "rtl" / "dotap_ctrl.sv")[0]
L_START = ctrl_code("L_START", ROOT / "rtl" / "dotap_ctrl.sv")
FAR_STEPS = ctrl_code("FAR_STEPS", ROOT / "rtl" / "dotap_ctrl.sv")
L_MAX = 248   # the band limit: every cell at sub-band 31 (tests/logic/regmap.py)
# The start codes of the case start_code<L>: every fourth code from 0 to the limit (the codes
# 4c, each every cell at one of today's bands' quarter points: 0, 4, ..., 248, 63 codes, in
# place of every code 0 .. 56 of the band code of six bits), and the codes 8s + r with r
# odd next to the start code and the limit (17: cell 0 one sub-band above the others; 247:
# cells 0..6 at the limit's sub-band 31, cell 7 at 30).
START_CODES = sorted(set(range(0, L_MAX + 1, 4)) | {L_START + 1, L_MAX - 1})
# Their deliberate-test-bug subset: the limits, and the codes of today's 13 and 30 times four
START_MUTANT = (0, 52, 120, L_MAX)


def cases():
    out = []
    rng = random.Random(5)
    # the seeds of cases added with the band code of 8 bits (start codes beyond the 57 of
    # the band code of six bits, force_band_limit): their own draws, so that every case of
    # before keeps its seed and tree
    rng_new = random.Random(14)

    def add(name, kind, mutant=False, **kw):
        if "seed" not in kw:     # (a seed given draws nothing from rng)
            kw["seed"] = rng.randint(1, 10 ** 6)
        out.append(dict(name=name, kind=kind, mutant=mutant, **kw))

    # Start-up from rst_n at the nominal line and at other line speeds (scale), trees at
    # random phases: the controller's own path (park scan, band steps, drift tracking).
    for fin in (4.0, 3.0, 2.0):
        for scale in (0.55, 0.7, 0.85, 1.0, 1.15, 1.3, 1.45):
            add("start_%gg_s%.2f" % (fin, scale), "start", mutant=(scale == 1.0),
                fin=fin, scale=scale, tree_ps=round(rng.uniform(100, 400), 1),
                temp=rng.choice([0, 25, 100]), max_lock_ns=(33 if fin == 4.0 else 100) if scale == 1.0 else 3000)
    # Start-up in the band codes START_CODES (L_START written, then a restart; the line's
    # speed puts the period in the middle of that code's window), each tap as the target of
    # the tree, the three frequencies and temperatures in turn (by the code's index).
    for i, code in enumerate(START_CODES):
        fin = (4.0, 3.0, 2.0)[i % 3]
        add("start_code%03d" % code, "start_code", mutant=code in START_MUTANT,
            fin=fin, code=code, tap=i % 8, temp=(0, 25, 100)[(i // 3) % 3],
            **({} if i < 57 else {"seed": rng_new.randint(1, 10 ** 6)}))
    # The period just above the parked delay of the scan's first probe (the park must have
    # settled when that probe is read).
    add("start_4g_scan_edge", "start", mutant=True, fin=4.0, t_over_park0=1.03, tree_ps=230.0,
        max_lock_ns=3000)
    add("start_3g_scan_edge", "start", fin=3.0, t_over_park0=1.03, tree_ps=180.0, max_lock_ns=3000)
    add("start_4g_scan_margin", "start", mutant=True, fin=4.0, t_over_park0=1.10, tree_ps=310.0,
        max_lock_ns=3000)
    add("start_3g_scan_margin", "start", mutant=True, fin=3.0, t_over_park0=1.10, tree_ps=140.0,
        max_lock_ns=3000)
    # vc_lo pulses of two and three samples in the tap search (three start a scan).
    add("vc_lo_2_samples", "vc_lo_pulse", mutant=True, fin=4.0, n=2)
    add("vc_lo_3_samples", "vc_lo_pulse", mutant=True, fin=4.0, n=3)
    # Flags forced in the settle after a park scan (its release from the park after a PROBE
    # pick, or from S_REL): one sample of vc_lo; two of vc_lo with vc_hi (neither is a
    # filtered vc_lo; each case's control run, two of vc_lo alone, steps +ACQ_STEP, +32).
    add("vc_lo_1_sample_after_scan", "pulse_after_scan", mutant=True, fin=2.0, pulses={"VC_LO": 1})
    add("both_flags_after_scan", "pulse_after_scan", mutant=True, fin=2.0, pulses={"VC_LO": 2, "VC_HI": 2})
    # Harmonic start: released at once from a control voltage that puts the line at two
    # periods.
    for fin in (4.0, 3.0):
        add("harmonic_%gg" % fin, "harmonic", mutant=(fin == 4.0), fin=fin, tree_ps=200.0)
    # Both frequency steps, at three phases each.
    for f0, f1 in ((4.0, 2.0), (2.0, 4.0)):
        for ph in (0.0, 0.37, 0.71):
            add("step_%g_to_%g_ph%.2f" % (f0, f1, ph), "step", mutant=(ph == 0.0),
                f0=f0, f1=f1, phase=ph, tree_ps=round(rng.uniform(100, 400), 1))
    # Drift ramps that force band steps, both ways; and one with tracking off.
    add("drift_up_4g", "drift", mutant=True, fin=4.0, temp0=0.0, temp1=100.0, dur_us=20.0)
    add("drift_down_4g", "drift", fin=4.0, temp0=100.0, temp1=0.0, dur_us=20.0)
    add("drift_up_2g", "drift", fin=2.0, temp0=0.0, temp1=100.0, dur_us=20.0)
    add("drift_track_dis", "drift", mutant=True, fin=4.0, temp0=0.0, temp1=100.0, dur_us=10.0,
        track_dis=True)
    # Noisy window flags (single-sample glitches), locked and during acquisition; in lock the
    # loss rules' reference over the samples seen says whether locked must fall or hold.
    add("noise_locked_4g", "noise", mutant=True, fin=4.0, rate=0.15, phase="locked")
    add("noise_locked_2g", "noise", fin=2.0, rate=0.15, phase="locked")
    add("noise_acq_2g", "noise", mutant=True, fin=2.0, rate=0.05, phase="acq")
    add("noise_acq_4g", "noise", fin=4.0, rate=0.05, phase="acq")
    # Registers.
    add("reg_reset_values", "reg_reset_values", mutant=True, fin=4.0)
    add("reg_read_write", "reg_read_write", mutant=True, fin=4.0)
    add("reg_reserved", "reg_reserved", mutant=True, fin=4.0)
    add("reg_write_in_reset", "reg_write_in_reset", mutant=True, fin=4.0)
    add("reg_status", "reg_status", mutant=True, fin=2.0)
    # (S_REL follows a band pick only: the probe slower than the period, a line 1.3 times the
    # tt tables at 2.0 GHz; at 1.0 the scan picks PROBE and releases from the park)
    for st, fin, scale in (("S_ACQ", 4.0, 1.0), ("S_TAP", 4.0, 1.0), ("S_LOCKED", 4.0, 1.0), ("S_RESET", 4.0, 1.0),
                           ("S_SCAN", 2.0, 1.0), ("S_REL", 2.0, 1.3)):
        add("restart_in_%s" % st, "restart", mutant=True, fin=fin, state=st, **({"scale": scale} if scale != 1.0 else {}))
    add("clr_lol", "clr_lol", mutant=True, fin=2.0)
    # (the codes of the band code of six bits times four: 12, 3 and 40 -> 48, 12 and 160; and
    # the limit, 248, from the 2.0 GHz lock)
    add("force_band", "force_band", mutant=True, fin=4.0, code=48)
    add("force_band_down", "force_band", mutant=True, fin=2.0, code=12)
    add("force_band_slow", "force_band", mutant=True, fin=4.0, code=160)
    add("force_band_limit", "force_band", mutant=True, fin=2.0, code=L_MAX,
        seed=rng_new.randint(1, 10 ** 6))
    add("force_tap", "force_tap", mutant=True, fin=4.0)
    add("tap_rule", "tap_rule", mutant=True, fin=4.0, tree_ps=250.0)
    add("tap_rule_2g", "tap_rule", fin=2.0, tree_ps=170.0)
    add("loss_registers", "ldet", mutant=True)
    add("repeated_losses", "repeated_losses", mutant=True, tree_ps=260.0)
    add("limit_lol", "limit_lol", mutant=True, fin=4.0, over_ps=5.0)
    # (cleared after 40 cycles of the walk: 40 cells of one sub-band, the share of the walk
    # that 10 cells of one band were on the band code of six bits)
    add("force_band_cleared_mid_walk", "force_mid", mutant=True, fin=2.0, code=12, walk=40)
    add("timing_lock_cnt", "lock_cnt", mutant=True, fin=4.0, lock_cnt=15)
    add("timing_acq_settle", "timing", mutant=True, fin=4.0, reg=3, value=0x4F, shift=10)
    add("timing_scan_settle", "timing", mutant=True, fin=2.0, reg=3, value=0xF5, shift=11)

    # Issue 13, part 7. Loss by share: locked at 4.0 GHz, then the window flags of n
    # falling-edge samples forced to a repeated pattern ("o" out of the window, "h" in it
    # with hdet = 0, "g" good), with the registers of regs written first: locked falls on
    # the sample that the specification's rules make a loss, or holds (shares above and
    # below 1/(SHARE_WT+1); the review's pattern of seven out of the window and three in it
    # with hdet = 0).
    LS, TL, TM = str(15), str(6), str(5)  # LSHARE, TLOCK, TLIM (JSON keys)
    for name, pat, n, regs, mut in (
            ("share_review_7out_3harm", "o" * 7 + "h" * 3, 200, {}, True),
            ("share_7out_1good", "o" * 7 + "g", 200, {}, False),
            ("share_1in3_out", "ogg", 300, {}, True),
            ("share_1in4_out_holds", "oggg", 300, {}, True),
            ("share_1in5_harm_holds", "hgggg", 300, {}, False),
            ("share_6out_15good", "o" * 6 + "g" * 15, 300, {}, False),
            ("share_6out_25good_holds", "o" * 6 + "g" * 25, 300, {}, False),
            ("share_2in7_mixed", "ohggggg", 400, {}, False),
            ("share_wt1_b8_2in3", "oog", 100, {LS: 0x21}, False),
            ("share_wt1_b8_1in2_holds", "og", 200, {LS: 0x21}, False),
            ("share_wt15_b60_1in14", "o" + "g" * 13, 500, {LS: 0xFF}, False),
            ("share_clamp0_b4", "o", 30, {LS: 0x00}, True),
            ("share_first_loss_cnt15", "o", 40, {TL: 0xF3}, False),
            # loss and harmonic latency at LOSS_CNT's and HARM_CNT's least and greatest
            # values (the bucket made slow: SHARE_WT 1, B 60)
            ("loss_latency_cnt1", "o", 40, {TL: 0x13, LS: 0xF1}, True),
            ("loss_latency_cnt15", "o", 60, {TL: 0xF3, LS: 0xF1}, False),
            ("harm_latency_cnt1", "h", 40, {TM: 0x18, LS: 0xF1}, True),
            ("harm_latency_cnt15", "h", 60, {TM: 0xF8, LS: 0xF1}, False)):
        add(name, "share", mutant=mut, fin=4.0, pattern=pat, n=n, regs=regs)
    # lol after RETRY failed acquisitions (every sample out of the window), its stickiness
    # once the samples are clean, and clr_lol.
    for retry in (1, 3):
        add("retry_lol_%d" % retry, "retry_lol", mutant=(retry == 3), fin=4.0, retry=retry)
    # Drift ramps that step the band up (the lock point at the window's slow end, the line
    # faster at the end of the ramp).
    add("drift_lo_up_4g", "drift", fin=4.0, temp0=0.0, temp1=100.0, dur_us=20.0, edge="lo")
    add("drift_lo_up_2g", "drift", fin=2.0, temp0=0.0, temp1=100.0, dur_us=10.0, edge="lo", cross=0.8)
    # Far drift (the comparator's flags forced): up, down from above L_START, down at
    # L_START (no loss: the walk ends at code 0 with lol), and tracking steps with clear
    # samples between them (no loss): FAR_STEPS + 2 of them, so that a controller that
    # ignored the clear samples would make a far loss within the walk (6 with FAR_STEPS = 4;
    # with FAR_STEPS = 16 a walk of 6 no longer shows it: run /work/runs/s7/C1b/logic, m41).
    add("far_up", "far", mutant=True, fin=4.0, code=L_START, dir="up")
    add("far_down_above_lstart", "far", mutant=True, fin=4.0, code=3 * L_START, dir="down")
    add("far_down_at_lstart", "far", mutant=True, fin=4.0, code=L_START, dir="down")
    add("far_clear_tracking", "far", mutant=True, fin=4.0, code=L_START, dir="up", clear=FAR_STEPS + 2)
    # Single-sample glitches on lag during a park scan and on late during a tap search: the
    # pick must not change.
    add("glitch_lag_scan_2g", "glitch", fin=2.0, flag="lag")
    add("glitch_lag_scan_2g_slow", "glitch", mutant=True, fin=2.0, flag="lag", scale=1.3)
    add("glitch_late_tap_4g", "glitch", mutant=True, fin=4.0, flag="late", code=L_START, tap=3)
    add("glitch_late_tap_2g", "glitch", fin=2.0, flag="late", code=R_PROBE, tap=6)
    # Noisy flags in lock at a rate whose share of bad samples stays well below
    # 1/(SHARE_WT+1) (at 0.15 the glitches make a third of the samples bad, a loss by share)
    add("noise_locked_4g_r0.05", "noise", mutant=True, fin=4.0, rate=0.05, phase="locked")
    add("noise_locked_2g_r0.05", "noise", fin=2.0, rate=0.05, phase="locked")
    # A CTRL write with clr_lol or restart leaves CTRL[4:0].
    add("ctrl_keep_low_bits", "ctrl_keep", mutant=True, fin=4.0)
    # LSHARE (0xF): its reset value, read-back and clamps (the other registers' cases above).
    add("reg_lshare_reset", "reg_reset_values", mutant=True, fin=4.0, addrs=[15])
    add("reg_lshare_read_write", "reg_read_write", mutant=True, fin=4.0, addrs=[15])
    # Tap tracking in lock (issue 13, part 3): the tree's delay ramped later and earlier by
    # more than a tap (31.25 ps at 4.0 GHz, 62.5 ps at 2.0 GHz), the model row's profile
    # (+60 ps over 1 us and back), and the same ramps with tap tracking off (CTRL.ttrk_dis) or
    # the tap forced: no step.
    for name, fin, ramps, mode, mut in (
            ("track_later_4g", 4.0, [(2.0, 80.0)], None, True),
            ("track_earlier_4g", 4.0, [(2.0, -80.0)], None, True),
            ("track_later_2g", 2.0, [(3.0, 150.0)], None, False),
            ("track_earlier_2g", 2.0, [(3.0, -150.0)], None, True),
            ("track_there_and_back_4g", 4.0, [(1.0, 60.0), (1.0, -60.0)], None, False),
            ("track_off_4g", 4.0, [(2.0, 80.0)], "ttrk_dis", True),
            ("track_force_tap_4g", 4.0, [(2.0, -80.0)], "force_tap", True)):
        add(name, "track", mutant=mut, fin=fin, ramps=[[sp * 1000.0, sz] for sp, sz in ramps],
            mode=mode)
    # Tap tracking's rule on forced samples of late and over in lock ("e" early: late = 0;
    # "o" over = 1; "b" both; "w" in the window): one glitch, TRK_CNT - 1 and TRK_CNT
    # samples, runs broken by a sample in the window or by both flags, TRK_CNT written (6, and
    # the clamp to 2 from 1 and from 0), runs past a step (the blanking).
    FT, TT = str(2), str(4)  # FTAP, TTRK (JSON keys)
    for name, pat, regs, fin, mut in (
            ("trk_glitch_over_4g", "o", {}, 4.0, True),
            ("trk_glitch_late_4g", "e", {}, 4.0, True),
            ("trk_over_3_4g", "ooo", {}, 4.0, True),
            ("trk_over_4_4g", "oooo", {}, 4.0, True),
            ("trk_late_3_4g", "eee", {}, 4.0, True),
            ("trk_late_4_4g", "eeee", {}, 4.0, True),
            ("trk_late_4_2g", "eeee", {}, 2.0, False),
            ("trk_both_clears_4g", "ooobooo", {}, 4.0, True),
            ("trk_window_clears_4g", "eeeweee", {}, 4.0, True),
            ("trk_mixed_4g", "eeoeeoo", {}, 4.0, False),
            ("trk_cnt6_5_4g", "ooooo", {FT: 0x60}, 4.0, True),
            ("trk_cnt6_6_4g", "oooooo", {FT: 0x60}, 4.0, True),
            ("trk_cnt_clamp1_4g", "ee", {FT: 0x10}, 4.0, True),
            ("trk_cnt_clamp0_4g", "oo", {FT: 0x00}, 4.0, False),
            # runs longer than TRK_CNT: BLANK samples ignored after each step (BLANK 4, and 6)
            ("trk_blank_11_4g", "o" * 11, {}, 4.0, True),
            ("trk_blank_12_4g", "o" * 12, {}, 4.0, True),
            ("trk_blank6_14_4g", "e" * 14, {TT: 0x46}, 4.0, True),
            ("trk_blank6_13_4g", "e" * 13, {TT: 0x46}, 4.0, False)):
        add(name, "trk_pattern", mutant=mut, fin=fin, pattern=pat, regs=regs)
    # The early rule's reach: vc_lo forced on the first sample after the release (a scan on
    # edge 3) or on the third alone (none), and vc_lo with lead_w in one later sample (none),
    # at 4.0 GHz.
    add("early_rule_first_sample", "early_sample", mutant=True, fin=4.0, sample=1)
    add("early_rule_third_sample", "early_sample", mutant=True, fin=4.0, sample=3)
    add("vc_lo_lead_w_one_sample", "early_sample", mutant=True, fin=4.0, neg_sample=3, flags={"LEAD_W": 1})
    # The share bucket from 0 in the re-acquisition's S_LOCKED; force_tap at start-up: the
    # drift counts loaded on its entry to S_LOCKED.
    add("share_cleared_after_loss", "share_clear", mutant=True, fin=4.0, n_bad=3)
    add("force_tap_start_dwell", "force_tap_start", mutant=True, fin=4.0, tap=5)
    # vc_lo in S_LOCKED before locked has risen (locked held off by lag_w): +ACQ_STEP after a scan.
    add("vc_lo_locked_pending_2g", "acq_lo", mutant=True, fin=2.0)
    # Single-sample glitches on late and over too, in lock (tap tracking's two flags, sampled on
    # rising edges): at 0.05 no loss is due and no tap step may follow (TRK_CNT successive
    # samples), and over's glitches must reach rising-edge samples.
    add("noise_locked_skew_4g", "noise", mutant=True, fin=4.0, rate=0.05, phase="locked", skew=True)
    add("noise_locked_skew_2g", "noise", fin=2.0, rate=0.05, phase="locked", skew=True)
    # The start-up and step cases on the second parameter set (ff_cold), with the same
    # seeds and trees.
    for c in [c for c in out if c["kind"] in ("start", "step")]:
        out.append(dict(c, name=c["name"] + "_ff_cold", mutant=False, params="ff_cold"))
    return out


if __name__ == "__main__":
    dst = ROOT / "tests" / "cases" / "logic_cases.json"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(json.dumps({"note": "generated by tests/logic/cases.py; the logic bench's cases",
                               "cases": cases()}, indent=1))
    print(dst, len(cases()))
