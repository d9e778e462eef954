"""Reader of ngspice wrdata files written with wr_singlescale and wr_vecnames."""
from pathlib import Path

import numpy as np


def read_columns(path, columns, error):
    """-> dict of every column in the file, name -> array. Raises `error` (an Exception class) on
    a missing file, too few lines, a missing column in `columns`, an unparsed or short row, or a
    non-finite value."""
    p = Path(path)
    if not p.is_file():
        raise error(f"no waveform file {p}")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise error(f"{p}: too few lines")
    names = lines[0].split()
    missing = [c for c in columns if c not in names]
    if missing:
        raise error(f"{p}: missing columns {missing}")
    try:
        data = np.array([[float(v) for v in ln.split()] for ln in lines[1:] if ln.strip()])
    except ValueError as e:
        raise error(f"{p}: unparsed line: {e}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise error(f"{p}: rows do not match the header's {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise error(f"{p}: non-finite values")
    return {n: data[:, i] for i, n in enumerate(names)}


def logic_level(value, vdd, what, error):
    """1 above 0.8 vdd, 0 below 0.2 vdd; raises `error` (an Exception class) in between."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    raise error(f"{what} at {value:.3f} V, neither low nor high")
