"""Fold-point fit of a slow sweep across one fold of an absolute-value stage."""
from dataclasses import dataclass

import numpy as np

MIN_ARM = 4


@dataclass(frozen=True)
class FoldFit:
    """Volts. fold_error is the measured d at x_fold (mean of the legs) less d_line, sign kept, and
    hysteresis the largest |d_up - d_down| at equal x, None for a one-way sweep."""
    x_fold: float
    d_line: float
    fold_error: float
    hysteresis: float | None
    slope_left: float
    slope_right: float
    n_left: int
    n_right: int


def _legs(x):
    """Split indices into strictly monotonic legs: one, or two meeting at one turning point."""
    dx = np.diff(x)
    if np.any(dx == 0):
        raise ValueError("sweep repeats an input value inside a leg")
    sign = np.sign(dx)
    turns = np.flatnonzero(sign[1:] != sign[:-1])
    if len(turns) == 0:
        return [np.arange(len(x))]
    if len(turns) > 1:
        raise ValueError(f"sweep is not monotonic nor one up-down triangle ({len(turns)} turns)")
    k = turns[0] + 1                      # index of the turning point, shared by both legs
    return [np.arange(0, k + 1), np.arange(k, len(x))]


def _interp(xq, xl, yl):
    """Linear interpolation on one strictly monotonic leg."""
    if xl[0] > xl[-1]:
        xl, yl = xl[::-1], yl[::-1]
    return np.interp(xq, xl, yl)


def fold_fit(x, d, window=0.05, x0=0.0, reach=None):
    """Fit a line to each arm (x < x0, x > x0) over both legs of a monotonic or one-triangle sweep,
    leaving out |x - x0| <= window and |x - x0| > reach; x_fold is where the lines cross."""
    if x is None or d is None:
        raise ValueError("missing sweep")
    try:
        x = np.asarray(x, dtype=float)
        d = np.asarray(d, dtype=float)
    except (TypeError, ValueError) as e:
        raise ValueError(f"garbled sweep: {e}") from None
    if x.ndim != 1 or d.ndim != 1 or x.shape != d.shape:
        raise ValueError(f"x and d must be equal-length 1-D arrays, got {x.shape} and {d.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise ValueError("sweep holds non-finite values")
    if window < 0 or (reach is not None and reach <= window):
        raise ValueError("need 0 <= window < reach")
    if len(x) < 2 * MIN_ARM + 1:
        raise ValueError(f"sweep too short: {len(x)} points")
    legs = _legs(x)

    far = np.abs(x - x0) > window
    if reach is not None:
        far &= np.abs(x - x0) <= reach
    left, right = far & (x < x0), far & (x > x0)
    nl, nr = int(left.sum()), int(right.sum())
    if nl < MIN_ARM or nr < MIN_ARM:
        raise ValueError(f"too few points on an arm: {nl} left, {nr} right (need {MIN_ARM})")
    sl, bl = np.polyfit(x[left], d[left], 1)
    sr, br = np.polyfit(x[right], d[right], 1)
    if not sl * sr < 0:
        raise ValueError(f"arms do not form a fold (slopes {sl:g} and {sr:g}; parallel or same sign)")
    xf = (br - bl) / (sl - sr)
    if not (x.min() <= xf <= x.max()):
        raise ValueError(f"arms cross at {xf:g}, outside the swept range")
    yf = sl * xf + bl

    measured = np.mean([_interp(xf, x[i], d[i]) for i in legs])
    hyst = None
    if len(legs) == 2:
        a, b = legs
        lo = max(x[a].min(), x[b].min())
        hi = min(x[a].max(), x[b].max())
        xa = x[a][(x[a] >= lo) & (x[a] <= hi)]
        if len(xa) < 2:
            raise ValueError("the two legs do not overlap")
        diff = _interp(xa, x[a], d[a]) - _interp(xa, x[b], d[b])
        hyst = float(np.max(np.abs(diff)))
    return FoldFit(float(xf), float(yf), float(measured - yf), hyst, float(sl), float(sr), nl, nr)
