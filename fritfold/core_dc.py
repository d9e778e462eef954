"""Static codes of the converter core from its DC transfer (benches/core_dc.sp)."""
import os
import sys
from pathlib import Path

import numpy as np

from fritfold.wrdata import read_columns

LSB_V = 12.5e-3
FULL_SCALE_V = 0.4
COLUMNS = ("x", "u2", "u3", "u4", "u5", "u6")


class CoreDcError(Exception):
    """The waveform can't give the figures: missing, garbled or too coarse."""


def read(path):
    w = read_columns(path, COLUMNS, CoreDcError)
    return {n: w[n] for n in COLUMNS}


def codes(w):
    """Binary code of every row: Gray bits from the signs, decoded MSB first."""
    g = [np.asarray(w["x"]) > 0] + [np.asarray(w[f"u{k}"]) < 0 for k in range(2, 7)]
    b = [g[0]]
    for i in range(1, 6):
        b.append(b[-1] ^ g[i])
    return sum(bi.astype(int) << (5 - i) for i, bi in enumerate(b))


def analyse(w):
    x = np.asarray(w["x"], float)
    if np.any(np.diff(x) <= 0):
        raise CoreDcError("x does not rise through the sweep")
    if x[0] > -FULL_SCALE_V or x[-1] < FULL_SCALE_V:
        raise CoreDcError(f"the sweep {x[0]:.3f}..{x[-1]:.3f} V does not cover +-400 mV")
    step = float(np.max(np.diff(x)))
    if step > LSB_V / 4:
        raise CoreDcError(f"sweep step {step * 1e3:.2f} mV is coarser than a quarter LSB")
    inside = np.abs(x) <= FULL_SCALE_V
    c = codes(w)[inside]
    xs = x[inside]
    present = set(c.tolist())
    missing = sorted(set(range(64)) - present)
    idx = np.nonzero(np.diff(c))[0]
    tx = 0.5 * (xs[idx] + xs[idx + 1])
    nonmono = int(np.sum(np.diff(c) < 0))
    # bin of code n: from the rise into n to the rise out of it (monotonic codes only)
    widths = {}
    for j in range(len(idx) - 1):
        n = int(c[idx[j] + 1])
        widths[n] = widths.get(n, 0.0) + (tx[j + 1] - tx[j])
    dnl = [widths.get(n, 0.0) / LSB_V - 1 for n in range(1, 63)]
    return {
        "static_missing_codes": len(missing),
        "static_dnl_max_lsb": float(np.max(np.abs(dnl))),
        "static_end_low_mv": float(tx[0] * 1e3) if len(tx) else float("nan"),
        "static_end_high_mv": float(tx[-1] * 1e3) if len(tx) else float("nan"),
        "static_nonmonotonic": nonmono,
    }, missing, list(zip(tx.tolist(), c[idx].tolist(), c[idx + 1].tolist()))


def main(argv=None):
    d = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figs, missing, trans = analyse(read(d / "core_dc.dat"))
    except CoreDcError as e:
        print(f"core_dc: {e}", file=sys.stderr)
        return 1
    with open(d / "core_dc_bins.txt", "w") as f:
        f.write("x_mv from to\n")
        for t, a, b in trans:
            f.write(f"{t * 1e3:.2f} {a} {b}\n")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"static missing codes: {' '.join(map(str, missing)) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
