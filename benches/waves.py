"""Waveform measures shared by the loop bench's post (benches/loop_post.py), the power-up
bench's post (benches/powerup_post.py) and the model's block measurements (model/measure.py):
one copy of the ngspice wrdata reader, of the crossing measure and of the time-weighted mean.

  wrdata(path)                      the columns of an ngspice wrdata file (one time column,
                                    names in the first line, set wr_singlescale and
                                    wr_vecnames), as {name: array}; v(name) is read as name,
                                    in lower case
  crossings(t, v, ref, rising=True) the times at which v crosses ref (a level, or an array
                                    of one value a sample), rising or falling, linearly
                                    interpolated between the two samples around each
  rises(t, v, ref)                  crossings(t, v, ref, rising=True)
  period_mean(t, v, t0, t1)         the time-weighted mean of v over [t0, t1]: trapezoids on
                                    the solver's own time points, the two ends interpolated

A crossing is counted where one sample lies at or below ref and the next above it (rising),
or one above and the next at or below it (falling).
"""
import numpy as np


class WaveError(Exception):
    """A waveform file that cannot be read as ngspice wrdata."""


def wrdata(path):
    """The columns of an ngspice wrdata file, {name: array}; v(name) becomes name, lower case."""
    with open(path) as handle:
        names = handle.readline().split()
    if not names:
        raise WaveError(f"{path}: no column names in the first line")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names and {data.shape[1]} columns")
    cols = {}
    for i, name in enumerate(names):
        key = name.lower()
        key = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        cols[key] = data[:, i]
    return cols


def crossings(t, v, ref, rising=True):
    """Times of the crossings of ref by v (ref a level or an array of one value a sample)."""
    d = np.asarray(v, float) - ref
    above = d > 0
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])


def rises(t, v, ref):
    """Times of the rising crossings of ref, linearly interpolated."""
    return crossings(t, v, ref, rising=True)


def period_mean(t, v, t0, t1):
    """Time-weighted mean of the samples v(t) over [t0, t1] (trapezoids on the solver's
    own time points, the two ends interpolated)."""
    k = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[k], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[k], [np.interp(t1, t, v)]))
    return float(np.trapezoid(vv, tt) / (t1 - t0))
