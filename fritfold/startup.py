"""Start-up figures: how long the chain takes to settle after vdd and iref come up, and the trims
that calibration finds after the wait, after a short wait and from a steady supply."""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritfold import ramp_report as rr
from fritfold import ramp_segments as rs
from fritfold.wrdata import read_columns

TOL_V = 1e-3
READ_BEFORE_S = 1e-9        # nodes read this long before each rising edge, where the strobes read
EARLY_WAIT_S = 1e-6
STEADY_WAIT_S = 310e-9      # rst_n released 320 ns into the run, as the calibration decks do
GROUPS = {
    "bias": ("vbn", "vbnc", "vbp", "vbpc"),
    "trim": ("vt2", "vt3", "c1", "c2"),
    "chain": ("c3", "c4", "c5", "p1", "p2", "p3", "u1", "u2", "u3", "u4", "u5"),
}
NODES = tuple(n for names in GROUPS.values() for n in names)
HOLD_COLUMNS = ("time", "clk", "vsup", "rstn", *NODES)
WAIT = re.compile(r"^(\.param tper=.*\btwait=)(\S+)(.*)$", re.M)
ALTER = re.compile(r"^alter @v(dd|bg)\[pwl\].*\n", re.M)
ENGINE = re.compile(r'sim_args=\["([^"]+)"\]')


class StartupError(Exception):
    pass


def variant(text, folder, wait_s, ramp=True):
    """The deck signoff wrote, run from another folder: rst_n released wait_s after the supply
    ramp; with ramp False, vdd and iref steady from the operating point."""
    if len(WAIT.findall(text)) != 1:
        raise StartupError("the deck does not set twait once on its .param tper= line")
    text = WAIT.sub(lambda m: f"{m.group(1)}{wait_s:.6g}{m.group(3)}", text)
    if len(ALTER.findall(text)) != 2:
        raise StartupError("the deck does not ramp vdd and vbg by one alter each")
    if not ramp:
        text = ALTER.sub("", text)
    engines = ENGINE.findall(text)
    if len(engines) != 1:
        raise StartupError("the deck does not name the engine's image once")
    image = (folder / engines[0]).resolve()
    if not image.is_file():
        raise StartupError(f"no engine image at {image}")
    text = text.replace(f'sim_args=["{engines[0]}"]', f'sim_args=["{image}"]')
    if text.count("\n.include cells.spice\n") != 1:
        raise StartupError("the deck does not include cells.spice once")
    return text.replace("\n.include cells.spice\n", f"\n.include {(folder / 'cells.spice').resolve()}\n")


def strobe_reads(w, vdd):
    """(edge times, {node: value READ_BEFORE_S before each rising clock edge}) while rst_n is low."""
    t = w["time"]
    release = rr.crossings(t, w["rstn"], vdd / 2, rising=True)
    if len(release) != 1:
        raise StartupError(f"rst_n is released {len(release)} times; expected once")
    edges = rr.crossings(t, w["clk"], vdd / 2, rising=True)
    edges = edges[(edges - READ_BEFORE_S > t[0]) & (edges < release[0])]
    if len(edges) < 2:
        raise StartupError("fewer than two clock edges before rst_n's release")
    at = edges - READ_BEFORE_S
    return edges, {n: np.interp(at, t, w[n]) for n in NODES}, release[0]


def settle_time(edges, reads, reference, tol=TOL_V):
    """Time of the first edge from which every read lies within tol of reference; None where the
    last read is still outside."""
    out = np.abs(np.asarray(reads, float) - reference) > tol
    if out[-1]:
        return None
    if not np.any(out):
        return float(edges[0])
    return float(edges[np.nonzero(out)[0][-1] + 1])


def hold_figures(w_ramp, w_steady, vdd):
    """Settling of each group against the steady start's values at its release, and how far each
    group still is from them at the ramped run's release."""
    edges, reads, release = strobe_reads(w_ramp, vdd)
    _, steady, _ = strobe_reads(w_steady, vdd)
    up = supply_up(w_ramp, vdd)
    if up > edges[0]:
        raise StartupError("vdd reaches 99% after the first clock edge")
    figs, unsettled = {}, []
    for group, names in GROUPS.items():
        times, left = [], []
        for n in names:
            ref = steady[n][-1]
            s = settle_time(edges, reads[n], ref)
            if s is None:
                unsettled.append(n)
                s = release
            times.append(s)
            left.append(abs(reads[n][-1] - ref))
        figs[f"settle_us_{group}"] = (max(times) - up) * 1e6
        figs[f"left_mv_{group}"] = max(left) * 1e3
    figs["settle_us"] = max(figs[f"settle_us_{g}"] for g in GROUPS)
    figs["wait_us"] = (release - up) * 1e6
    figs["unsettled_nodes"] = len(unsettled)
    return figs, unsettled


def supply_up(w, vdd):
    """Time at which vdd first reaches 99% of its value."""
    up = rr.crossings(w["time"], w["vsup"], 0.99 * vdd, rising=True)
    if len(up) < 1:
        raise StartupError("vdd never reaches 99%")
    return float(up[0])


def trims_of(folder):
    cycles, trims = rs.calibration(read_columns(folder / "cal.dat", rs.CAL_COLUMNS, StartupError))
    return cycles, trims


def run_variant(folder, text, init):
    try:
        return rs.run_segment(folder, text, init)
    except rs.SegmentError as e:
        raise StartupError(str(e)) from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    start = time.time()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        deck_s = start - (work / "run.sp").stat().st_mtime
        text = (work / "run.sp").read_text()
        init = rs.spiceinit(work)
        plans = [(work / "steady", variant(text, work, STEADY_WAIT_S, ramp=False)),
                 (work / "early", variant(text, work, EARLY_WAIT_S))]
        with ThreadPoolExecutor(max_workers=len(plans)) as pool:
            list(pool.map(lambda p: run_variant(p[0], p[1], init), plans))
        cycles, trims = trims_of(work)
        _, steady = trims_of(work / "steady")
        _, early = trims_of(work / "early")
        w_ramp = read_columns(work / "hold.dat", HOLD_COLUMNS, StartupError)
        w_steady = read_columns(work / "steady" / "hold.dat", HOLD_COLUMNS, StartupError)
        w_early = read_columns(work / "early" / "hold.dat", HOLD_COLUMNS, StartupError)
        figs, unsettled = hold_figures(w_ramp, w_steady, vdd)
        _, _, early_release = strobe_reads(w_early, vdd)
        early_wait = early_release - supply_up(w_early, vdd)
    except (StartupError, rs.SegmentError, rr.RampError, KeyError, ValueError, OSError) as e:
        print(f"startup: {e}", file=sys.stderr)
        return 1
    print("unsettled: " + (" ".join(unsettled) if unsettled else "none"))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"cal_cycles = {cycles}")
    for name, codes in (("", trims), ("steady_", steady), ("early_", early)):
        for k, c in enumerate(codes):
            print(f"{name}trim{k + 1}_code = {c}")
    print(f"trims_off_steady = {sum(a != b for a, b in zip(trims, steady))}")
    print(f"early_trims_off_steady = {sum(a != b for a, b in zip(early, steady))}")
    print(f"early_wait_us = {early_wait * 1e6:.4g}")
    print(f"deck_wall_s = {deck_s:.0f}")
    print(f"wall_s = {deck_s + time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
