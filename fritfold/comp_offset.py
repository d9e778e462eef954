import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from fritfold import detector_ramp
from fritfold.benchnet import NetlistError, includes

ROOT = Path(__file__).resolve().parent.parent
DETECTOR_DECK = ROOT / "benches" / "detector_offset.sp"
OFFSET_DECK = ROOT / "benches" / "comp_offset.sp"
DETECTOR_CELLS = ("bias_tree", "fold_stage1", "fold_stage", "trim_dac1", "trim_dac2", "trim_dac3",
                  "cal_switch", "detector", "strobe_delay")
OFFSET_CELLS = ("bias_tree", "comparator", "detector")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# ngspice's own errors, and the deck's ERROR lines before it quits
FAILED = re.compile(r"^\s*(error|fatal)\b", re.M | re.I)

PERIOD_S = 100e-9
# detector ramps in bus difference: coarse over +-16 mV about the pre-fold null, then fine from
# 1.5 mV below the coarse ramp's last 0 to 0.5 mV above its first 1, since the coarse ramp's
# steeper slope lags about 1 mV more; each ends at the read of its first counted 1. Each starts
# with an uncounted read 4 mV lower: the latch starts from an operating point, and the bus before
# a strobe still carries the last strobe's kick, which depends on that decision, so the counted
# reads must follow a 0 as on a rising ramp.
COARSE_SPAN_V = 16e-3
COARSE_STEP_V = 4e-3
FINE_STEP_V = 0.5e-3
FINE_MARGIN_V = (1.5e-3, 0.5e-3)
LEAD_READS = 1
LEAD_DROP_V = 4e-3


class BenchError(Exception):
    pass


def deck_text(deck, paths, params=None):
    """The deck with the header and netlists included after its title line, and params set."""
    title, body = Path(deck).read_text().split("\n", 1)
    lines = [title] + [f".include {p}" for p in paths]
    lines += [f".param {k}={v:.9g}" for k, v in (params or {}).items()]
    return "\n".join(lines) + "\n" + body


def figures(text):
    out = {}
    for name, value in FIGURE.findall(text):
        if name in out:
            raise BenchError(f"{name} printed twice")
        try:
            out[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value}: not a number") from None
    return out


def ngspice(work, name, text):
    (work / name).write_text(text)
    r = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    out = r.stdout + r.stderr
    (work / name.replace(".sp", ".log")).write_text(out)
    if r.returncode != 0 or FAILED.search(out):
        raise BenchError(f"ngspice failed on {name} (exit {r.returncode}); see its log")
    return r.stdout


def need(printed, names, deck):
    missing = [n for n in names if n not in printed]
    if missing:
        raise BenchError(f"{deck} did not print {', '.join(missing)}")
    return [printed[n] for n in names]


def detector_ramp_run(work, name, paths, vdd, start, stop, step, drop):
    """One ramp of x from start to stop (V) in steps of step, the lead reads drop lower, the
    counted reads at those points up to the first 1. -> (x, bus, det) a counted read."""
    reads = LEAD_READS + math.ceil((stop - start) / step - 1e-9) + 1
    xa = start - step * (LEAD_READS + 0.5)
    params = {"xa": xa, "xs": step, "ncyc": reads, "ramp": 1, "xlead": drop,
              "tlead": (LEAD_READS - 0.5) * PERIOD_S + 10e-9,
              "tcount": (LEAD_READS + 0.5) * PERIOD_S}
    ngspice(work, f"{name}.sp", deck_text(DETECTOR_DECK, paths, params))
    wave = work / f"{name}.dat"
    (work / "detector_ramp.dat").replace(wave)
    at, bus, det = detector_ramp.reads(detector_ramp.read(wave), vdd, PERIOD_S)
    if not LEAD_READS < len(bus) <= reads:
        raise BenchError(f"{name}: {len(bus)} detector reads, the ramp has {reads}")
    return (xa + step * at / PERIOD_S)[LEAD_READS:], bus[LEAD_READS:], det[LEAD_READS:]


def detector_in_circuit(work, vdd, paths):
    """The detector's threshold in bus difference, driven as in stage 1's search: operating points
    for the pre-fold null and gain, a coarse ramp about the null, then a fine one."""
    ops = figures(ngspice(work, "detector_op.sp", deck_text(
        DETECTOR_DECK, paths, {"xa": 0, "xs": 0, "ncyc": 1, "ramp": 0, "xlead": 0,
                               "tlead": PERIOD_S, "tcount": PERIOD_S})))
    mid, pf0, null, residual, gain = need(
        ops, ("bus_mid_v", "prefold_diff_v", "prefold_null_x_v", "prefold_null_diff_v",
              "prefold_gain"), "the detector's operating points")
    if not 1 < gain < 20 or abs(residual) > 1e-4:
        raise BenchError(f"the pre-fold null was not found (gain {gain:.3g}, "
                         f"{residual * 1e3:.3g} mV left): stage 1 is not working")
    if not 0.2 < mid < vdd - 0.2:
        raise BenchError(f"the pre-fold level {mid:.4f} V is outside the supply's working range")

    x, bus, det = detector_ramp_run(work, "detector_coarse", paths, vdd,
                                    null - COARSE_SPAN_V / gain, null + COARSE_SPAN_V / gain,
                                    COARSE_STEP_V / gain, LEAD_DROP_V / gain)
    coarse, _ = detector_ramp.threshold(bus, det, 0)
    low, high = sorted((np.nonzero(det == 0)[0][-1], np.nonzero(det == 1)[0][0]))
    slope = (bus[high] - bus[low]) / (x[high] - x[low])
    x, bus, det = detector_ramp_run(work, "detector_fine", paths, vdd,
                                    x[low] - FINE_MARGIN_V[0] / slope,
                                    x[high] + FINE_MARGIN_V[1] / slope, FINE_STEP_V / slope,
                                    LEAD_DROP_V / slope)
    fine, band = detector_ramp.threshold(bus, det, 0)
    # x at the fine threshold, and there the static pre-fold difference that the operating
    # points give: what the search's reads part from, kicks included
    x_fine = np.interp(fine, bus, x)
    return {"prefold_mid_v": mid, "prefold_diff_mv": 1e3 * pf0, "detector_cm_v": mid,
            "prefold_null_mv": 1e3 * null, "prefold_gain": gain,
            "detector_offset_mv": 1e3 * fine, "detector_band_mv": 1e3 * band,
            "detector_coarse_offset_mv": 1e3 * coarse,
            "detector_static_offset_mv": 1e3 * gain * (x_fine - null)}


def run(work, vdd, header, netlist):
    start = time.monotonic()
    paths = [header] + includes(netlist, header, DETECTOR_CELLS)
    try:
        detector = detector_in_circuit(work, vdd, paths)
    except detector_ramp.RampError as e:
        raise BenchError(f"detector: {e}") from None
    detector["detector_wall_s"] = time.monotonic() - start
    offset_paths = [header] + includes(netlist, header, OFFSET_CELLS)
    text = ngspice(work, "comp_offset.sp", deck_text(OFFSET_DECK, offset_paths,
                                                     {"cm_det": detector["detector_cm_v"]}))
    offsets = figures(text)
    void = re.findall(r"^void_comparators:(.*)$", text, re.M)
    if len(void) != 1:
        raise BenchError("the offsets deck did not end")
    both = dict(detector)
    for k, v in offsets.items():
        if k in both:
            raise BenchError(f"{k} printed by both decks")
        both[k] = v
    both["wall_s"] = time.monotonic() - start
    return both, void[0].split()


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        figs, void = run(work, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (BenchError, NetlistError, KeyError, ValueError, OSError,
            detector_ramp.RampError) as e:
        print(f"comp_offset: {e}", file=sys.stderr)
        return 1
    print("void_comparators: " + (" ".join(void) if void else "none"))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
