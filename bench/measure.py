"""Measurements on simulated waveforms: crossings, periods, gains, edge gaps.

Every function raises MeasureError when its input can't give an honest figure (too few edges, a
time axis that does not increase, a value that is not a number, a grid too coarse at a crossing),
so a bench never prints a figure from a broken run.
"""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def _clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("waveform: time and value must be equal-length vectors of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform: time does not increase")
    return t, v


def read_columns(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names in the first line) by name."""
    try:
        with open(path) as fh:
            head = fh.readline().split()
            rows = [line.split() for line in fh if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(head):
        raise MeasureError(f"{path}: {len(head)} names but rows of another width")
    out = {}
    for name in ["time"] + list(names):
        if name not in head:
            raise MeasureError(f"{path}: no column {name}")
        out[name] = data[:, head.index(name)]
    _clean(out["time"], out["time"])
    return out


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level upward (rise) or downward (fall), each interpolated linearly
    between the two points around it."""
    t, v = _clean(t, v)
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0), t1 - t0


def period(t, v, level, settle=8, count=20, grid=200):
    """Mean period of v after `settle` rising crossings, over `count` periods: the slope of a line
    through count + 1 crossing times. Each used crossing must lie between points no further apart
    than period/grid (5% allowed), else the interpolation error would swamp a fine step."""
    tc, dt = crossings(t, v, level, "rise")
    if len(tc) < settle + count + 1:
        raise MeasureError(f"{len(tc)} rising crossings, {settle + count + 1} needed")
    tc, dt = tc[settle:settle + count + 1], dt[settle:settle + count + 1]
    k = np.arange(len(tc))
    slope = np.polyfit(k, tc, 1)[0]
    if slope <= 0:
        raise MeasureError("crossings do not advance")
    if np.max(dt) > 1.05 * slope / grid:
        raise MeasureError(f"time step {np.max(dt):.3g} s at a crossing, above period/{grid} ({slope / grid:.3g} s)")
    return float(slope)


def level_period(t, v, level, t0, t1, count=20, grid=200):
    """Mean period of v over the first `count` periods whose rising crossings lie in [t0, t1]: one
    level of a staircase, where the controls change between windows in one run. The same line fit and
    grid check as period()."""
    if not t1 > t0:
        raise MeasureError(f"level window {t0:.4g}..{t1:.4g} s is empty")
    tc, dt = crossings(t, v, level, "rise")
    inside = (tc >= t0) & (tc <= t1)
    tc, dt = tc[inside], dt[inside]
    if len(tc) < count + 1:
        raise MeasureError(f"{len(tc)} rising crossings in {t0:.4g}..{t1:.4g} s, {count + 1} needed")
    tc, dt = tc[:count + 1], dt[:count + 1]
    per = float(np.polyfit(np.arange(len(tc)), tc, 1)[0])
    if per <= 0:
        raise MeasureError("crossings do not advance")
    if np.max(dt) > 1.05 * per / grid:
        raise MeasureError(f"time step {np.max(dt):.3g} s at a crossing, above period/{grid} ({per / grid:.3g} s)")
    return per, float(tc[0]), float(tc[-1])


def slope(x, y, min_points=5):
    """Least-squares slope dy/dx over at least min_points distinct x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("slope: unequal or non-finite inputs")
    if len(np.unique(x)) < min_points:
        raise MeasureError(f"slope: {len(np.unique(x))} distinct points, {min_points} needed")
    return float(np.polyfit(x, y, 1)[0])


def kvp(offsets_v, freqs_hz):
    """Gain of the ring's proportional input in Hz/V: the least-squares slope of frequency against
    vp - vrep over at least five offsets within 25..100 mV of vrep, on both sides."""
    off = np.asarray(offsets_v, dtype=float)
    use = (np.abs(off) >= 0.025 - 1e-9) & (np.abs(off) <= 0.1 + 1e-9)
    if np.sum(use) < 5 or not (np.any(off[use] > 0) and np.any(off[use] < 0)):
        raise MeasureError("K_vp needs five offsets or more of 25..100 mV, on both sides of vrep")
    return slope(off[use], np.asarray(freqs_hz, dtype=float)[use], min_points=5)


def edge_gaps(t_ref, t_fb, t_ref_period):
    """For each reference edge, (t_ref, t_fb - t_ref) with the feedback edge nearest to it, which
    must lie within half a reference period."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if len(t_ref) == 0 or len(t_fb) == 0:
        raise MeasureError("no reference or no feedback edge")
    out = []
    for r in t_ref:
        j = int(np.argmin(np.abs(t_fb - r)))
        gap = t_fb[j] - r
        if abs(gap) > 0.5 * t_ref_period:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {r:.4e} s")
        out.append((r, gap))
    return np.array(out)


def lock_error(gaps, window=10):
    """Largest |t_fb - t_ref| over the last `window` reference edges."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.ndim != 2 or len(gaps) < window:
        raise MeasureError(f"{len(gaps)} edge gaps, {window} needed")
    return float(np.max(np.abs(gaps[-window:, 1])))


def trend(gaps, window=10):
    """Least-squares drift of t_fb - t_ref per reference cycle over the last `window` edges."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.ndim != 2 or len(gaps) < window:
        raise MeasureError(f"{len(gaps)} edge gaps, {window} needed")
    return slope(np.arange(window), gaps[-window:, 1], min_points=window)


def level_at_end(t, v, level, hold):
    """1 if v stays at or above level over the last `hold` seconds of the run, else 0."""
    t, v = _clean(t, v)
    if t[-1] - t[0] < hold:
        raise MeasureError("run shorter than the hold time")
    return int(bool(np.all(v[t >= t[-1] - hold] >= level)))


def first_time_above(t, v, level):
    """Time at which v first rises through level, or nan if it never does."""
    tc, _ = crossings(t, v, level, "rise")
    return float(tc[0]) if len(tc) else math.nan


def mean_between(t, x, t0, t1):
    """Time average of x over [t0, t1] (trapezoids on the simulator's own points), e.g. a supply
    current over whole periods; the window must lie inside the waveform and hold two points or more."""
    t, x = _clean(t, x)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"mean: window {t0:.4g}..{t1:.4g} s is not inside the waveform {t[0]:.4g}..{t[-1]:.4g} s")
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("mean: fewer than two points in the window")
    ts, xs = t[sel], x[sel]
    return float(np.sum(0.5 * (xs[1:] + xs[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))


def rms_error(gaps, window=32):
    """Root mean square of t_fb - t_ref over the last `window` reference edges (its mean included)."""
    gaps = np.asarray(gaps, dtype=float)
    if gaps.ndim != 2 or len(gaps) < window:
        raise MeasureError(f"{len(gaps)} edge gaps, {window} needed")
    last = gaps[-window:, 1]
    if not np.all(np.isfinite(last)):
        raise MeasureError("an edge gap that is not a finite number")
    return float(np.sqrt(np.mean(last ** 2)))


def spur_dbc(edges, f_spur, least=100):
    """An oscillator's frequency and its spur at f_spur (dBc) from its rising edges. A line through the
    edge times gives the period; what is left holds a sinusoid of amplitude A (s) at f_spur, a phase
    modulation of 2 pi f A, whose sidebands stand 20 log10(pi f A) below the carrier."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasureError(f"{len(edges)} edges, {least} needed")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times that are not finite or do not increase")
    index = np.arange(len(edges))
    line = np.polyfit(index, edges, 1)
    rest = edges - np.polyval(line, index)
    w = 2 * np.pi * f_spur * edges
    basis = np.column_stack([np.ones_like(edges), edges - edges.mean(), np.cos(w), np.sin(w)])
    c, *_ = np.linalg.lstsq(basis, rest, rcond=None)
    f = 1.0 / line[0]
    return float(f), 20 * math.log10(max(math.pi * f * math.hypot(c[2], c[3]), 1e-12))
