"""Kick error at each comparator's strobe on the loaded core (benches/core_kick.sp)."""
import os
import sys
from pathlib import Path

import numpy as np

from fritfold.wrdata import read_columns

FULL_SCALE_V = 0.4
COLUMNS = ("time", "clk", "x", "s1", "s2", "s3", "s4", "s5", "s6", "u2", "u3", "u4", "u5", "u6",
           *[f"mk{side}{k}" for k in range(1, 7) for side in "ab"])
PRE_EDGE_S = 1e-9    # u is read this long before the clock edge, before any decision
HELD_V = 1e-6        # a cycle counts only when x was held this close since the previous edge
MK_WINDOW_S = (-0.5e-9, 5e-9)   # the cascodes' drain-source voltage is read over this span of a strobe


class CoreKickError(Exception):
    """The waveform can't give the figures: missing, garbled or undecided."""


def read(path):
    w = read_columns(path, COLUMNS, CoreKickError)
    if np.any(np.diff(w["time"]) <= 0):
        raise CoreKickError(f"{path}: time does not increase")
    return {n: w[n] for n in COLUMNS}


def rises(t, v, level):
    """Times where v rises through level (linear interpolation)."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falls(t, v, level):
    i = np.nonzero((v[:-1] >= level) & (v[1:] < level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def analyse(w):
    t = np.asarray(w["time"], float)
    vdd = float(np.max(w["clk"]))
    if vdd < 1.0:
        raise CoreKickError("the clock never rises above 1 V")
    half = vdd / 2
    edges = rises(t, w["clk"], half)
    fall = falls(t, w["clk"], half)
    per_k = {k: [] for k in range(2, 7)}
    used = 0
    mk_min = np.inf
    x = np.asarray(w["x"], float)
    for j in range(1, len(edges)):
        tc, tp = edges[j], edges[j - 1]
        if tp - PRE_EDGE_S < t[0]:
            continue
        if abs(np.interp(tc - PRE_EDGE_S, t, x) - np.interp(tp - PRE_EDGE_S, t, x)) > HELD_V:
            continue                        # the input moved during the previous cycle
        nxt = fall[fall > tc]
        if not len(nxt):
            continue                        # the record ends inside this cycle's high phase
        t_end = nxt[0]
        row = {}
        for k in range(1, 7):
            s = rises(t, w[f"s{k}"], half)
            s = s[(s > tc) & (s < t_end)]
            if not len(s):
                raise CoreKickError(f"no strobe {k} in the cycle at {tc * 1e9:.1f} ns")
            span = (t >= s[0] + MK_WINDOW_S[0]) & (t <= s[0] + MK_WINDOW_S[1])
            for side in "ab":
                mk_min = min(mk_min, float(np.min(np.asarray(w[f"mk{side}{k}"], float)[span])))
            if k == 1:
                continue
            u = np.asarray(w[f"u{k}"], float)
            row[k] = np.interp(s[0], t, u) - np.interp(tc - PRE_EDGE_S, t, u)
        for k, e in row.items():
            per_k[k].append(e)
        used += 1
    if used == 0:
        raise CoreKickError("no complete clock cycle with the input held in the record")
    figs = {}
    worst_u = 0.0
    worst_x = 0.0
    for k in range(2, 7):
        e = np.abs(np.array(per_k[k]))
        # referred to x through the chain's gain, 2^(k-1) / 400 mV
        ex = e.max() * FULL_SCALE_V * 1e3 / 2 ** (k - 1)
        figs[f"kick_err_x_mv_k{k}"] = float(ex)
        worst_u = max(worst_u, float(e.max()))
        worst_x = max(worst_x, float(ex))
    figs["kick_err_x_mv_max"] = worst_x
    figs["kick_err_u_max"] = worst_u
    figs["kick_cycles"] = used
    figs["mk_vds_min_v"] = mk_min
    return figs


def main(argv=None):
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs = analyse(read(d / "core_kick.dat"))
    except CoreKickError as e:
        print(f"core_kick: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
