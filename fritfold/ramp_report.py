"""Ramp measurements of the whole converter: calibration cycles, codes, errors."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from fritfold.wrdata import read_columns

LSB_V = 12.5e-3
FULL_SCALE_V = 0.4
NCODES = 64
LATENCY = 2          # rising edges from a strobe to the edge where its code is read
RAMPS = {
    # name: (conversions, step in LSB, first input in LSB from -full scale)
    "coarse": (64, 1.0, 0.5),
    "fine": (128, 0.5, 0.25),
    "quarter": (256, 0.25, 0.125),
}
COLUMNS = ("time", "clk", "rstn", "x", "cal_done", "valid", "c0", "c1", "c2", "c3", "c4", "c5")


class RampError(Exception):
    """The waveform can't give the figure: missing, garbled or undecided."""


def ideal_code(x):
    """Ideal output code of input x (V): floor((x + 400 mV) / 12.5 mV), clipped to 0..63."""
    c = np.floor((np.asarray(x, dtype=float) + FULL_SCALE_V) / LSB_V)
    return np.clip(c, 0, NCODES - 1).astype(int)


def read_wrdata(path):
    """-> dict of column name -> array. Fails on a missing file, a missing column or a bad row."""
    w = read_columns(path, COLUMNS, RampError)
    if np.any(np.diff(w["time"]) <= 0):
        raise RampError(f"{path}: time does not increase")
    return w


def crossings(t, v, level, rising=True):
    """Times where v crosses level (linear interpolation), rising or falling."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    f = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def logic_level(v, name):
    """0/1 from a bridged line at 0 / 1 V; a level between 0.2 and 0.8 is undecided."""
    v = np.asarray(v, float)
    bad = (v > 0.2) & (v < 0.8)
    if np.any(bad):
        raise RampError(f"{name}: undecided logic level {v[bad][0]:.3f} V")
    return (v >= 0.5).astype(int)


def sample(w, name, times):
    return np.interp(times, w["time"], w[name])


def analyse(w, ramp, start_cycle, latency=LATENCY):
    """-> dict of figures from the waveform columns w. The ramp's conversions are the strobes
    that start start_cycle rising edges after reset release, each read `latency` edges later."""
    if ramp not in RAMPS:
        raise RampError(f"unknown ramp {ramp}")
    count, step_lsb, first_lsb = RAMPS[ramp]
    t = w["time"]
    vclk_hi = float(np.max(w["clk"]))
    if vclk_hi < 1.0:
        raise RampError("the clock never rises above 1 V")
    edges = crossings(t, w["clk"], vclk_hi / 2, rising=True)
    rst = crossings(t, w["rstn"], float(np.max(w["rstn"])) / 2, rising=True)
    if len(rst) != 1:
        raise RampError(f"reset is released {len(rst)} times; expected once")
    done = crossings(t, w["cal_done"], 0.5, rising=True)
    if len(done) < 1:
        raise RampError("cal_done never rises")
    # clock cycles from reset release to done: rising edges after the release, up to done
    cal_cycles = int(np.count_nonzero((edges > rst[0]) & (edges <= done[0])))
    after = edges[edges > rst[0]]
    first = start_cycle - 1
    last = first + count - 1 + latency
    if last >= len(after):
        raise RampError(f"the run ends after {len(after)} cycles; the ramp needs {last + 1}")
    strobes = after[first:first + count]
    if np.any(strobes <= done[0]):
        raise RampError("the ramp starts before calibration is done")
    period = float(np.median(np.diff(after)))
    x, codes = read_codes(w, strobes, after[first + latency:first + latency + count], period)
    r = figures(x, codes, step_lsb, first_lsb)
    r["cal_cycles"] = cal_cycles
    return r


def read_codes(w, strobes, reads, period):
    """(input at each strobe, code read for it) from the bridged code bits at the read edges."""
    # a quarter period before the read edge the code is stable (it changes on falling edges)
    read_t = np.asarray(reads) - 0.25 * period
    x = sample(w, "x", strobes)
    if np.any(logic_level(sample(w, "valid", read_t), "valid") != 1):
        raise RampError("valid is low at a ramp conversion")
    bits = [logic_level(sample(w, f"c{i}", read_t), f"c{i}") for i in range(6)]
    return x, sum(b << i for i, b in enumerate(bits))


def figures(x, codes, step_lsb, first_lsb):
    """The ramp's figures from its inputs and codes; the inputs must step as the ramp asks."""
    x = np.asarray(x, float)
    codes = np.asarray(codes, int)
    steps = np.diff(x) / LSB_V
    if not np.allclose(steps, step_lsb, atol=0.02):
        raise RampError(f"the input does not step by {step_lsb} LSB at the strobes "
                        f"(steps from {steps.min():.3f} to {steps.max():.3f} LSB): wrong start or count")
    if abs((x[0] + FULL_SCALE_V) / LSB_V - first_lsb) > 0.02:
        raise RampError(f"the ramp starts at {(x[0] + FULL_SCALE_V) / LSB_V:.3f} LSB, not {first_lsb}")
    ideal = ideal_code(x)
    return {
        "missing_codes": int(NCODES - len(set(codes.tolist()))),
        "nonmonotonic_steps": int(np.count_nonzero(np.diff(codes) < 0)),
        "max_code_error_lsb": int(np.max(np.abs(codes - ideal))),
        "codes": codes,
        "ideal": ideal,
        "x": x,
    }


def write_codes(folder, r):
    """ramp_codes.txt: input, code and ideal code of each conversion."""
    Path(folder, "ramp_codes.txt").write_text(
        "x_mv code ideal\n" + "".join(f"{x * 1e3:.3f} {c} {i}\n" for x, c, i in
                                      zip(r["x"], r["codes"], r["ideal"])))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ramp", required=True, choices=sorted(RAMPS))
    ap.add_argument("--start-cycle", type=int, default=30,
                    help="rising edges after reset release to the ramp's first strobe")
    ap.add_argument("--file", default=None, help="waveform file (default $SIGNOFF_DIR/ramp.dat)")
    a = ap.parse_args(argv)
    path = a.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.dat")
    try:
        r = analyse(read_wrdata(path), a.ramp, a.start_cycle)
    except RampError as e:
        print(f"ramp_report: {e}", file=sys.stderr)
        return 1
    for k in ("cal_cycles", "missing_codes", "nonmonotonic_steps", "max_code_error_lsb"):
        print(f"{k} = {r[k]}")
    write_codes(os.path.dirname(path) or ".", r)
    return 0


if __name__ == "__main__":
    sys.exit(main())
