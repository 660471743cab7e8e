"""The measures of the loop's response to a phase step, edge by edge: one set of functions
for both sides of every comparison (the transistors' edges and the model's edges), with no
fit anywhere.

The data of every measure is per input edge: e_n = D_n - T, the line's delay from its first
tap to its last tap less the input period, for the edge n that entered the line at input
edge n. The time reference is the first shifted edge n0 (the first input edge that the
phase step moved): each edge is labelled u_n = t_n - t_n0, its input edge's time from the
first shifted edge's (u = 0 for the first shifted edge). The baseline is the mean of e over
the `n_base` edges before n0 - 1, and the response is x_n = e_n - baseline for n >= n0, over
a window of `window_ps` from the first shifted edge. Edge n0 - 1 is neither: it is in the
line while the input moves (its last tap's edge comes with the first shifted input edge, and
the detector compares the two), so whatever the step does on the input side during its
flight lands on it; on transistors the skew decisions' half cells, which share the line's
bias, move their charge kicks with clk_in's and fb_in's edges (docs/failures/
agree_floor_edge_in_flight.md).

Settling time (settling_time): the time from the first shifted edge at which |x| comes into
the band for good, the band being SETTLE_SHARE (30 %) of a reference peak: the response's
own peak (the largest |x| in the window), or, for the two sides of a comparison, one shared
reference (bench agreement: the transistors' peak, the same band in ps on both sides), a
band that must be at least FLOOR_FACTOR times the response's
floor (the largest |e - baseline| over the baseline's edges, what the loop does without a
step), or the measure fails. A share of the peak, not of the step: the response's peak is
about g s, and the loop gain g differs threefold between corners, so a band fixed to the
step measures a deep decay where g is high and hardly any where it is low (5 % of a 60 ps
step is 95 % of the transistors' 3.2 ps peak at ss_cold). The crossing: the last edge in the
window whose |x| exceeds the band, k, and the next edge, k + 1, inside it; between the two
the crossing is taken on the straight line through their |x|,
    t_settle = u_k + (u_(k+1) - u_k) (|x_k| - band) / (|x_k| - |x_(k+1)|),
so that the figure is not quantised to whole edges (a quarter of a nanosecond at 4.0 GHz,
about 6 % of a 4 ns settling). 0 when no edge leaves the band. The window must hold at least
`min_tail_ps` of edges after edge k, or the settling is not observed and the measure fails.

The loop's phase transfer (transfer, bandwidth_3db): the line's delay follows the input's
period, D_(n+1) = D_n - g (D_n - T_n) for the equations' loop ("The delay-locked loop's
equations", one update a cycle), so the closed loop from the input's period T_n (the first
difference of its phase) to D_n is H(z) = g z^-1 / (1 - (1 - g) z^-1): a low-pass of unit
gain at f = 0, whose -3 dB point is g f_in / (2 pi) for g << 1. A phase step of size s is
an impulse s in the input's period (the period that ends at the first shifted edge), so
x_n / s, n >= n0, is the loop's impulse response, and H(f) = sum_k x_(n0+k) / s *
exp(-j 2 pi f (k + 1) T). Its magnitude at f = 0 is 1 for any loop that returns to its
vctrl (the pump's net charge over the response is zero, so sum x = s): h0 = sum x / s is
printed as a check of the window and baseline. The -3 dB point is the least f in (0, f_in/2]
with |H(f)| <= 1 / sqrt(2); the peaking is max |H| over [0, f_in/2] (1 for a loop that does
not peak), and f_peak where it lies. For the equations' first-order loop:
    |H|^2 = g^2 / (1 - 2 (1 - g) cos w + (1 - g)^2), w = 2 pi f T, so
    f_3dB = f_in / (2 pi) * arccos((1 + (1 - g)^2 - 2 g^2) / (2 (1 - g))).

Envelope decay (envelope_tau): the time constant of the response's upper envelope, the
largest |x| from each edge to the end of the window, from a least-squares line through its
logarithm between ENV_HI of the response's peak and ENV_LO of it (or twice the response's
floor, whichever is higher): for x_n = A (1 - g)^n it is -T / ln(1 - g) exactly, for a
damped ring A r^n cos(w n + p) -T / ln(r) to within the envelope's steps.
"""
import math

import numpy as np

SETTLE_SHARE = 0.30      # the settling band: 30 % of the response's peak
FLOOR_FACTOR = 2.0       # the band must be at least this many times the response's floor
ENV_HI = 0.8             # the envelope's decay: from 80 % of the peak ...
ENV_LO = 0.05            # ... down to 5 % of it (or twice the response's floor, whichever is higher)


def first_held(locked, word, sel, hold):
    """The rule of the step, one function for both sides of bench agreement (the transistor
    deck's record and the model's per-cycle record): given the samples of locked, the band
    word (or code) and sel, one a logic cycle, a sample i >= 1 is held when locked[i] is 1 and
    word[i] == word[i - 1] and sel[i] == sel[i - 1]; returns the first index at which `hold`
    held samples stand in a row, or None."""
    run = 0
    for i in range(len(locked)):
        held = i >= 1 and bool(locked[i]) and word[i] == word[i - 1] and sel[i] == sel[i - 1]
        run = run + 1 if held else 0
        if run >= hold:
            return i
    return None


class ResponseError(ValueError):
    """A response that cannot be measured (too few edges, a window too short, no -3 dB
    point below the Nyquist frequency): the measure fails, it never returns a figure."""


def step_response(t_ps, e_ps, t_first_ps, n_base, window_ps):
    """The response to a phase step from per-edge data.

    t_ps        each edge's input time (ps), increasing
    e_ps        each edge's D - T (ps)
    t_first_ps  the first shifted edge's input time: the edge whose t is nearest to it is
                the first shifted edge (it must lie within a quarter of a period)
    n_base      edges before the first shifted edge whose mean is the baseline
    window_ps   the window's length from the first shifted edge (edges with u <= window_ps)

    Returns a dict: u_ps (each edge's time from the first shifted edge), x_ps (e less the
    baseline), base_ps, floor_ps (the largest |e - baseline| over the baseline's edges: the
    response's floor, what the loop does without a step), k0 (the first shifted edge's index
    in the input), period_ps (the median spacing of the window's edges)."""
    t = np.asarray(t_ps, float)
    e = np.asarray(e_ps, float)
    if t.ndim != 1 or t.shape != e.shape or len(t) < 3:
        raise ResponseError("step_response: t and e must be equal 1-d series of 3 edges or more")
    if np.any(np.diff(t) <= 0):
        raise ResponseError("step_response: the edges' times do not increase")
    k0 = int(np.argmin(np.abs(t - t_first_ps)))
    per = float(np.median(np.diff(t)))
    if abs(t[k0] - t_first_ps) > 0.25 * per:
        raise ResponseError(f"step_response: no edge within a quarter period of the first shifted "
                            f"edge at {t_first_ps:.3f} ps (nearest {t[k0]:.3f} ps)")
    # the baseline's edges: n_base edges before n0 - 1, the edge in flight at the step
    b0, b1 = k0 - 1 - n_base, k0 - 1
    if n_base and b0 < 0:
        raise ResponseError(f"step_response: {k0} edges before the step, {n_base} wanted for the "
                            f"baseline before the edge in flight")
    base = float(np.mean(e[b0:b1])) if n_base else float(e[k0 - 1]) if k0 else 0.0
    u = t[k0:] - t[k0]
    # the window's edges: u up to window_ps, within a quarter period (the edges' times are
    # interpolated crossings: u of the window's last edge is window_ps only to rounding)
    keep = u <= window_ps + 0.25 * per
    u, x = u[keep], e[k0:][keep] - base
    if u[-1] < window_ps - 0.25 * per:
        raise ResponseError(f"step_response: the edges end {u[-1] / 1000:.3f} ns after the step, "
                            f"the window is {window_ps / 1000:.3f} ns")
    gaps = np.diff(u)
    if len(gaps) and gaps.max() > 1.5 * per:
        raise ResponseError(f"step_response: an edge is missing in the window (a gap of {gaps.max():.1f} ps)")
    floor = float(np.max(np.abs(e[b0:b1] - base))) if n_base else 0.0
    return {"u_ps": u, "x_ps": x, "base_ps": base, "floor_ps": floor, "k0": k0,
            "period_ps": float(np.median(gaps)) if len(gaps) else per}


def settling_time(u_ps, x_ps, band_ps, min_tail_ps):
    """The time at which |x| comes into band_ps for good (the module's header: the last edge
    outside the band and the crossing towards the next edge; 0 when no edge is outside).
    Raises ResponseError when fewer than min_tail_ps of edges follow that edge in the
    window."""
    u = np.asarray(u_ps, float)
    x = np.asarray(x_ps, float)
    if band_ps <= 0:
        raise ResponseError("settling_time: the band must be positive")
    out = np.nonzero(np.abs(x) > band_ps)[0]
    if not len(out):
        return 0.0
    last = int(out[-1])
    if u[-1] - u[last] < min_tail_ps:
        raise ResponseError(f"settling_time: the last edge outside the band ({u[last] / 1000:.3f} ns) "
                            f"lies within {min_tail_ps / 1000:.3f} ns of the window's end "
                            f"({u[-1] / 1000:.3f} ns): the settling is not observed")
    if last == len(x) - 1:
        raise ResponseError("settling_time: the window's last edge lies outside the band: the settling is not observed")
    a, b = abs(x[last]), abs(x[last + 1])
    return float(u[last] + (u[last + 1] - u[last]) * (a - band_ps) / (a - b))


def transfer(x_ps, step_ps, period_ps, f_hz):
    """H(f) of the loop from the response x (one value an input edge from the first shifted
    edge) to a phase step of step_ps (the module's header); f_hz a scalar or an array."""
    x = np.asarray(x_ps, float) / float(step_ps)
    k = np.arange(1, len(x) + 1)
    f = np.atleast_1d(np.asarray(f_hz, float))
    w = 2.0 * math.pi * f * period_ps * 1e-12
    h = np.exp(-1j * np.outer(w, k)) @ x
    return h if np.ndim(f_hz) else complex(h[0])


def bandwidth_3db(x_ps, step_ps, period_ps, nfft=1 << 16):
    """The loop's -3 dB point (Hz), the peaking (max |H| over [0, f_in/2]), f_peak (Hz) and
    h0 = H(0) = sum x / step (the module's header). |H| is taken on the grid of a zero-padded
    FFT of x (nfft points over f_in, at least 8 times the response's length) and the first
    crossing of 1/sqrt(2) refined by bisection on the sum itself. Raises ResponseError when
    |H| stays above 1/sqrt(2) up to f_in / 2."""
    x = np.asarray(x_ps, float) / float(step_ps)
    if abs(np.sum(x)) < 1.0 / math.sqrt(2.0):
        raise ResponseError(f"bandwidth_3db: H(0) = {np.sum(x):.4f}, under 1/sqrt(2): the response does "
                            f"not return the step within the window, so it has no -3 dB point")
    n = max(int(nfft), 1 << int(math.ceil(math.log2(8 * len(x)))))
    mag = np.abs(np.fft.rfft(x, n))
    f = np.arange(len(mag)) * (1e12 / period_ps) / n
    lim = 1.0 / math.sqrt(2.0)
    below = np.nonzero(mag[1:] <= lim)[0]
    if not len(below):
        raise ResponseError("bandwidth_3db: |H| stays above 1/sqrt(2) up to f_in / 2")
    j = int(below[0]) + 1
    lo, hi = f[j - 1], f[j]
    for _ in range(50):
        mid = 0.5 * (lo + hi)
        if abs(transfer(x_ps, step_ps, period_ps, mid)) <= lim:
            hi = mid
        else:
            lo = mid
    ip = int(np.argmax(mag))
    return {"f3db_hz": float(0.5 * (lo + hi)), "peaking": float(mag[ip]), "f_peak_hz": float(f[ip]),
            "h0": float(np.sum(x))}


def envelope_tau(u_ps, x_ps, band_ps=0.0):
    """The decay time constant (ps) of the response's upper envelope (the module's header).
    Raises ResponseError when fewer than 3 edges lie in the envelope's range or it does not
    decay."""
    u = np.asarray(u_ps, float)
    a = np.abs(np.asarray(x_ps, float))
    env = np.maximum.accumulate(a[::-1])[::-1]
    peak = float(env[0])
    if peak <= 0:
        raise ResponseError("envelope_tau: the response is zero")
    lo = max(ENV_LO * peak, band_ps)
    ip = int(np.argmax(a))
    sel = np.nonzero((np.arange(len(a)) >= ip) & (env <= ENV_HI * peak) & (env >= lo))[0]
    if len(sel) < 3:
        raise ResponseError("envelope_tau: fewer than 3 edges in the envelope's range")
    slope = np.polyfit(u[sel], np.log(env[sel]), 1)[0]
    if slope >= 0:
        raise ResponseError("envelope_tau: the envelope does not decay")
    return -1.0 / float(slope)


def first_order_f3db(g, fin_hz):
    """The closed-form -3 dB point of the equations' loop with gain g a cycle (the header)."""
    c = (1.0 + (1.0 - g) ** 2 - 2.0 * g * g) / (2.0 * (1.0 - g))
    if not -1.0 <= c <= 1.0:
        raise ResponseError(f"first_order_f3db: no -3 dB point for g = {g}")
    return fin_hz * math.acos(c) / (2.0 * math.pi)


def figures(u_ps, x_ps, step_ps, period_ps, min_tail_ps, share=SETTLE_SHARE, floor_ps=0.0,
            ref_peak_ps=None):
    """The settling time, peak, envelope decay, loop transfer's -3 dB point and peaking of
    one response, as a dict (times in ns, frequencies in MHz); the settling band is share
    times the reference peak: ref_peak_ps where given (one shared reference for the two sides
    of a comparison, bench agreement's), else the response's own peak (the largest |x|).
    Raises ResponseError when the band is less than FLOOR_FACTOR times floor_ps (the
    response's floor, step_response's): the settling would then be the floor's, not the
    step's."""
    own = float(np.max(np.abs(np.asarray(x_ps, float))))
    if ref_peak_ps is not None and not ref_peak_ps > 0:
        raise ResponseError(f"figures: the reference peak must be positive ({ref_peak_ps})")
    band = share * (own if ref_peak_ps is None else float(ref_peak_ps))
    if band < FLOOR_FACTOR * floor_ps:
        raise ResponseError(f"figures: the band ({band:.3f} ps) is less than {FLOOR_FACTOR:g} times the "
                            f"response's floor before the step ({floor_ps:.3f} ps)")
    ts = settling_time(u_ps, x_ps, band, min_tail_ps)
    x = np.asarray(x_ps, float)
    k = int(np.argmax(np.abs(x)))
    out = {"settle_ns": ts / 1000.0, "band_ps": band, "peak_ps": float(x[k]),
           "peak_at_ns": float(u_ps[k]) / 1000.0, "edges": int(len(x))}
    try:
        out["tau_env_ns"] = envelope_tau(u_ps, x_ps, FLOOR_FACTOR * floor_ps) / 1000.0
    except ResponseError:
        out["tau_env_ns"] = None
    out["h0"] = float(np.sum(x)) / float(step_ps)
    try:
        bw = bandwidth_3db(x_ps, step_ps, period_ps)
    except ResponseError as error:
        # no transfer figures (the caller that needs them fails on the None)
        out.update(f3db_mhz=None, peaking=None, f_peak_mhz=None, transfer_error=str(error))
        return out
    out.update(f3db_mhz=bw["f3db_hz"] / 1e6, peaking=bw["peaking"], f_peak_mhz=bw["f_peak_hz"] / 1e6)
    return out
