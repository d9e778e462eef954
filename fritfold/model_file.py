"""Parameter files of the real-number model (rtl/model/fritfold_model.sv): one line a value,
`name k i value`, k the stage, comparator or trim and i the coefficient or knot (0 where
there is none)."""
import math
from pathlib import Path

V_R = 0.15
FULL_SCALE = 0.4
STAGES = 5
COMPARATORS = 6
TRIMS = 3
KNOTS_MV = (-48, -36, -24, -16, -12, -8, -4, 0, 4, 8, 12, 16, 24, 36, 48)
PER_STAGE = ("fold", "prefold_gain", "tau_ns", "t_min", "t_max")
PER_COMPARATOR = ("offset", "kick", "tap_ns", "tau_preamp_ns")
PER_TRIM = ("trim_low", "trim_high", "trim_half")
SINGLE = ("det_offset", "det_tap_ns")


class ModelFileError(Exception):
    pass


def ideal(tau_ns=3.0, preamp_ns=0.5, taps_ns=None, steps=(2e-3, -3.4e-3, -4.2e-3)):
    """An ideal chain: u(k+1) = 2|u(k)| - 1 at V_R, no offsets, rounding or kicks; strobe taps
    at the stage sums; trim k moves its stage by steps[k-1] a code with the half step half a
    step against growth."""
    p = {}
    for k in range(1, STAGES + 1):
        slope = 2 * V_R / FULL_SCALE if k == 1 else 2.0
        span = 0.45 if k == 1 else 0.2
        p[("fold", k, 0)] = 0.0
        p[("prefold_gain", k, 0)] = 1.0
        p[("tau_ns", k, 0)] = tau_ns
        p[("t_min", k, 0)] = -span
        p[("t_max", k, 0)] = span
        for i, c in enumerate((-V_R, -slope, 0.0, 0.0)):
            p[("left", k, i)] = c
        for i, c in enumerate((-V_R, slope, 0.0, 0.0)):
            p[("right", k, i)] = c
        for i in range(len(KNOTS_MV)):
            p[("rounding", k, i)] = 0.0
    taps_ns = taps_ns or [1.0 + (k - 1) * tau_ns for k in range(1, COMPARATORS + 1)]
    for k in range(1, COMPARATORS + 1):
        p[("offset", k, 0)] = 0.0
        p[("kick", k, 0)] = 0.0
        p[("tap_ns", k, 0)] = taps_ns[k - 1]
        p[("tau_preamp_ns", k, 0)] = preamp_ns
    p[("det_offset", 0, 0)] = 0.0
    p[("det_tap_ns", 0, 0)] = 1.0
    for k, step in enumerate(steps, 1):
        p[("trim_low", k, 0)] = step
        p[("trim_high", k, 0)] = step
        p[("trim_half", k, 0)] = -step / 2
    return p


def check(p):
    """Every value the model reads is there, finite, and the time constants positive."""
    need = [(n, k, 0) for n in PER_STAGE for k in range(1, STAGES + 1)]
    need += [(n, k, i) for n in ("left", "right") for k in range(1, STAGES + 1) for i in range(4)]
    need += [("rounding", k, i) for k in range(1, STAGES + 1) for i in range(len(KNOTS_MV))]
    need += [(n, k, 0) for n in PER_COMPARATOR for k in range(1, COMPARATORS + 1)]
    need += [(n, k, 0) for n in PER_TRIM for k in range(1, TRIMS + 1)]
    need += [(n, 0, 0) for n in SINGLE]
    missing = [key for key in need if key not in p]
    if missing:
        raise ModelFileError(f"missing model parameters: {missing[:5]}")
    extra = [key for key in p if key not in set(need)]
    if extra:
        raise ModelFileError(f"unknown model parameters: {extra[:5]}")
    bad = [key for key in need if not math.isfinite(p[key])]
    if bad:
        raise ModelFileError(f"non-finite model parameters: {bad[:5]}")
    slow = [key for key in need if key[0] in ("tau_ns", "tau_preamp_ns") and p[key] <= 0]
    if slow:
        raise ModelFileError(f"time constants must be positive: {slow}")


def write(path, p):
    check(p)
    lines = [f"{n} {k} {i} {v:.9g}" for (n, k, i), v in sorted(p.items())]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    p = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if len(parts) != 4:
            raise ModelFileError(f"{path}:{number}: not 'name k i value'")
        try:
            p[(parts[0], int(parts[1]), int(parts[2]))] = float(parts[3])
        except ValueError:
            raise ModelFileError(f"{path}:{number}: not 'name k i value'") from None
    check(p)
    return p
