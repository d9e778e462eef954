"""Each stage's time constant in the loaded core, from small steps of x at set distances from that
stage's fold (benches/stage_tau.sp)."""
import os
import sys
from pathlib import Path

import numpy as np

from fritfold.wrdata import read_columns

LSB_V = 0.0125
V_R = 0.15                      # a stage output of u = 1 is 0.15 V differential
FOLDS_V = {1: 0.0, 2: 0.2, 3: 0.1, 4: 0.05, 5: 0.025}
# stage 4's folds lie 8 LSB apart and stage 5's 4, and half-way between them lies a fold of a
# stage before, whose |.| would take the step away: there they go to 3 and 1.5 LSB
DISTANCES_LSB = {1: (0.5, 1, 2, 5), 2: (0.5, 1, 2, 5), 3: (0.5, 1, 2, 5), 4: (0.5, 1, 2, 3),
                 5: (0.5, 1, 1.5)}
SIDES = (-1, 1)
STEP_LSB = 0.25
T_FIRST_S = 100e-9
SLOT_S = 200e-9
STEP_AT_S = 100e-9
EDGE_S = 0.5e-9
X_TOL_V = 50e-6
SETTLED = 0.05                  # the last 20 ns of a slot may move at most this share of the step
COLUMNS = ("time", "x", "d1", "d2", "d3", "d4", "d5", "d6")


class StageTauError(Exception):
    """The waveform can't give the figures: missing, garbled, off the schedule or unsettled."""


def schedule():
    """(stage, distance in LSB, side, x before the step, x after it), in the order of the slots:
    by x, so that the chain moves little between one slot and the next."""
    rows = []
    for k, dists in DISTANCES_LSB.items():
        for d in dists:
            for side in SIDES:
                before = FOLDS_V[k] + side * (d - STEP_LSB / 2) * LSB_V
                after = FOLDS_V[k] + side * (d + STEP_LSB / 2) * LSB_V
                rows.append((k, d, side, before, after))
    return sorted(rows, key=lambda r: r[3])


def pwl_points():
    """The input's corner points, as benches/stage_tau.sp writes them."""
    rows = schedule()
    pts = [(0.0, rows[0][3])]
    prev = rows[0][3]
    for i, (_, _, _, before, after) in enumerate(rows):
        t0 = T_FIRST_S + i * SLOT_S
        pts += [(t0, prev), (t0 + EDGE_S, before), (t0 + STEP_AT_S, before),
                (t0 + STEP_AT_S + EDGE_S, after)]
        prev = after
    return pts


def label(d, side):
    return f"{str(d).replace('.', 'p')}{'L' if side < 0 else 'R'}"


def read(path):
    w = read_columns(path, COLUMNS, StageTauError)
    if np.any(np.diff(w["time"]) <= 0):
        raise StageTauError(f"{path}: time does not increase")
    return {n: np.asarray(w[n], float) for n in COLUMNS}


def centroid(t, v, start, end):
    """Area between the settled value and the response, over the step's size, from start."""
    before = float(np.interp(start, t, v))
    after = float(np.interp(end, t, v))
    size = after - before
    if abs(size) < 1e-5:
        raise StageTauError(f"a node did not move with the step at {start * 1e9:.1f} ns")
    late = float(np.interp(end - 20e-9, t, v))
    if abs(after - late) > SETTLED * abs(size):
        raise StageTauError(f"a node had not settled by {end * 1e9:.1f} ns")
    sel = (t > start) & (t < end)
    tt = np.concatenate(([start], t[sel], [end]))
    vv = np.concatenate(([before], v[sel], [after]))
    return float(np.trapezoid((after - vv) / size, tt))


def analyse(w):
    t = w["time"]
    rows = schedule()
    t_end = T_FIRST_S + len(rows) * SLOT_S
    if t[-1] < t_end - 1e-9:
        raise StageTauError(f"the record ends at {t[-1] * 1e9:.1f} ns, before {t_end * 1e9:.1f} ns")
    figs = {}
    worst = {k: 0.0 for k in DISTANCES_LSB}
    for i, (k, d, side, before, after) in enumerate(rows):
        t0 = T_FIRST_S + i * SLOT_S
        start, end = t0 + STEP_AT_S, t0 + SLOT_S - EDGE_S
        for when, want in ((start - 1e-9, before), (end, after)):
            got = float(np.interp(when, t, w["x"]))
            if abs(got - want) > X_TOL_V:
                raise StageTauError(f"x reads {got:.6f} V at {when * 1e9:.1f} ns, the schedule "
                                    f"{want:.6f} V")
        name = label(d, side)
        try:
            tau = (centroid(t, w[f"d{k + 1}"], start, end)
                   - centroid(t, w[f"d{k}"], start, end)) * 1e9
        except StageTauError as e:
            raise StageTauError(f"stage {k}, {name}: {e}") from None
        figs[f"stage{k}_tau_ns_{name}"] = tau
        if k > 1:
            mid = (np.interp(start, t, w[f"d{k}"]) + np.interp(end, t, w[f"d{k}"])) / 2
            figs[f"stage{k}_at_lsb_{name}"] = float(mid / V_R * 0.4 / 2 ** (k - 1) / LSB_V)
        worst[k] = max(worst[k], tau)
    for k, v in worst.items():
        figs[f"stage{k}_tau_ns_max"] = v
    figs["stage_tau_ns_max"] = max(worst.values())
    return figs


def main(argv=None):
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs = analyse(read(d / "stage_tau.dat"))
    except StageTauError as e:
        print(f"stage_tau: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
