#!/usr/bin/env python3
"""Figures of the power-up bench, from the waveforms that benches/powerup.sp wrote.

Reads $SIGNOFF_DIR/powerup.dat (ngspice wrdata, one time column, names in the first line)
and prints, as `name = number` (times from the start of the supply ramp unless named):

  rel_ns         the release of rst_n (its rising edge at half the supply): the bench's trel
  vbn_set_frac   the bias's settled value over vdd: the mean of the reference copy's vbn
                 (vbnr, benches/powerup.sp: the bias with the parked pump on a filter
                 capacitor of its own, at its operating point on a supply of its own from
                 time 0) over the last input period before the release
  ref_drift_pct  the reference's own settling: its mean vbn over that period against its
                 mean over the period four periods earlier, in % of the settled value; above
                 REF_TOL the reference is not settled, there is no settled value, and the
                 post exits non-zero (the row then has no value and fails)
  vbn_rel_frac   the IP's vbn / vdd at the release
  bias_err_pct   the IP's mean vbn over the last input period before the release against
                 the settled value, in %
  bias_ns        the time after which the IP's vbn stays within 3 % of the settled value, up
                 to and including the release (the bias has come up with the supply and the
                 park). When vbn is outside that band at the release, the bias has not
                 settled before it: bias_ns is then the run's end (past the release and the
                 row's limit) and bias_settled = 0
  bias_settled   1 when vbn is inside the band at the release, else 0
  bias_rel_ns    the figure that this bench gave before the reference copy, for comparison
                 only: the time after which vbn stays within 3 % of its own value at the
                 release (at most the release time by construction)
  line_ns        p8's first regular toggling: the first rising edge of p8 (at half the
                 supply of that instant) from which the next 8 rising edges each follow the
                 one before by one input period +-5 %
  line_flush_ns  the same for p0 (the input stage), for comparison
  lg_first_ns    the first rising edge of clk_lg (the divider clocking the logic)
  band_rel       the band code L at the release (the controller's reset value, L_START)
  first_step_ns  the first change of the band code after the release, from the release
  band_step      the band code just after that change
  vctrl_step_frac  vctrl / vdd at the first step
  cpu_s          ngspice's CPU time for the run (its rusage line in the log)
  cf_ip_f, cf_ref_f  the IP's filter capacitor (its Cf, cf*cscale) and the reference's (Cfr,
                 set to the IP's in the deck's .control), as the run used them (the columns
                 cf_ip_run and cf_ref_run of powerup.dat); unless both are there and equal,
                 the reference is not the IP's bias and the post exits non-zero

It exits non-zero when a figure cannot be found (no regular p8, no band step before the
run's end, no CPU time), after printing the figures it found, so that the rows fail as not
measured and never pass silently.
"""
import os
import sys

import numpy as np

from loop_post import ngspice_cpu  # the same rusage line as the loop bench's (benches/)
from waves import period_mean, rises, wrdata  # the shared waveform measures (benches/waves.py)

RUN_EDGES = 8
PER_TOL = 0.05
BIAS_TOL = 0.03
REF_TOL = 0.005  # a sixth of BIAS_TOL


def regular_start(edges, period):
    """The first edge from which RUN_EDGES periods follow, each within PER_TOL."""
    if len(edges) <= RUN_EDGES:
        return None
    per = np.diff(edges)
    ok = np.abs(per - period) <= PER_TOL * period
    for i in range(len(per) - RUN_EDGES + 1):
        if ok[i:i + RUN_EDGES].all():
            return edges[i]
    return None


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    col = wrdata(os.path.join(folder, "powerup.dat"))
    t = col["time"]
    vdd = col["vdd"]
    half = 0.5 * vdd
    missing = []

    # the input period from the clock's own edges (after the ramp)
    ck = rises(t, col["clk_in"], half)
    ck = ck[ck > t[np.argmax(vdd >= 0.99 * vdd[-1])]]
    period = float(np.median(np.diff(ck)))

    rel = rises(t, col["rst_n"], half)
    if len(rel) == 0:
        sys.exit("powerup_post: rst_n never rose")
    trel = rel[0]
    print(f"rel_ns = {trel * 1e9:.3f}")
    print(f"period_ps = {period * 1e12:.3f}")

    # the reference's filter capacitor: the IP's own, as the run used them (powerup.dat)
    if "cf_ip_run" in col and "cf_ref_run" in col:
        cf_ip, cf_ref = col["cf_ip_run"], col["cf_ref_run"]
        print(f"cf_ip_f = {cf_ip[-1]:.6e}")
        print(f"cf_ref_f = {cf_ref[-1]:.6e}")
        if not cf_ip[-1] > 0 or np.ptp(cf_ip) > 0 or np.abs(cf_ref - cf_ip).max() > 1e-9 * cf_ip[-1]:
            missing.append("cf_ref_f (the reference's filter capacitor is not the IP's)")
    else:
        missing.append("cf_ip_f, cf_ref_f (no columns cf_ip_run, cf_ref_run in powerup.dat)")

    # bias: the IP's vbn within BIAS_TOL of the settled value (the reference copy's mean
    # over the last input period before the release)
    k_rel = np.searchsorted(t, trel)
    vbn = col["xip.vbn"]
    vbnr = col["vbnr"]
    vbn_set = period_mean(t, vbnr, trel - period, trel)
    vbn_set_early = period_mean(t, vbnr, trel - 5 * period, trel - 4 * period)
    ref_drift = abs(vbn_set - vbn_set_early) / abs(vbn_set)
    print(f"vbn_set_frac = {vbn_set / vdd[k_rel]:.4f}")
    print(f"ref_drift_pct = {100 * ref_drift:.3f}")
    vbn_rel = vbn[k_rel]
    print(f"vbn_rel_frac = {vbn_rel / vdd[k_rel]:.4f}")
    vbn_mean = period_mean(t, vbn, trel - period, trel)
    print(f"bias_err_pct = {100 * (vbn_mean - vbn_set) / vbn_set:.3f}")
    if ref_drift > REF_TOL:
        missing.append("vbn_set (the reference copy has not settled)")
    else:
        out = np.nonzero(np.abs(vbn[:k_rel + 1] - vbn_set) > BIAS_TOL * abs(vbn_set))[0]
        settled = not (len(out) and out[-1] == k_rel)
        if not settled:
            t_bias = t[-1]
        else:
            t_bias = t[out[-1] + 1] if len(out) else t[0]
        print(f"bias_settled = {int(settled)}")
        print(f"bias_ns = {t_bias * 1e9:.3f}")
    out = np.nonzero(np.abs(vbn[:k_rel] - vbn_rel) > BIAS_TOL * abs(vbn_rel))[0]
    t_bias_rel = t[out[-1] + 1] if len(out) else t[0]
    print(f"bias_rel_ns = {t_bias_rel * 1e9:.3f}")

    # the line: p0 and p8 toggling at the input's rate
    for name, tap in (("line_flush_ns", "xip.p0"), ("line_ns", "xip.p8")):
        start = regular_start(rises(t, col[tap], half), period)
        if start is None:
            missing.append(name)
        else:
            print(f"{name} = {start * 1e9:.3f}")

    lg = rises(t, col["clk_lg"], half)
    if len(lg):
        print(f"lg_first_ns = {lg[0] * 1e9:.3f}")
    else:
        missing.append("lg_first_ns")

    # the band code and its first change after the release
    lc = np.rint(col["lc"]).astype(int)
    band_rel = lc[k_rel]
    print(f"band_rel = {band_rel}")
    after = np.nonzero(lc[k_rel:] != band_rel)[0]
    if len(after):
        k = k_rel + after[0]
        print(f"first_step_ns = {(t[k] - trel) * 1e9:.3f}")
        k2 = min(k + 20, len(t) - 1)
        print(f"band_step = {lc[k2]}")
        print(f"vctrl_step_frac = {col['xip.vctrl'][k] / vdd[k]:.4f}")
    else:
        missing.append("first_step_ns")

    # cpu_s is printed by the deck itself (benches/cpu.sh); a run without it fails
    if ngspice_cpu(folder) is None:
        missing.append("cpu_s")
    print(f"end_ns = {t[-1] * 1e9:.3f}")
    if missing:
        sys.exit("powerup_post: not found: " + ", ".join(missing))


if __name__ == "__main__":
    main()
