"""Ramp figures of the whole converter: one calibration, then the ramp in segments."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritfold import ramp_report as rr
from fritfold.wrdata import read_columns

ROOT = Path(__file__).resolve().parent.parent
FIRST_EDGE = 3      # rising edge of a segment's first strobe, counted from 0 at tper/2
JOBS = 4            # segments of a ramp, all side by side
SINE = (64, 7)      # conversions, sine periods: 1.09375 MHz at 10 MS/s
SINE_SEGMENTS = 4
SINE_AMP_V = 0.39   # just inside full scale
TRIM_LINES = [f"t{s}_{b}" for s in (1, 2, 3) for b in range(4)]
IDLE_LINES = ["half1", "half2", "half3", "cal1", "cal2", "cal3"]
CAL_COLUMNS = ("time", "clk", "rstn", "cal_done", *TRIM_LINES, *IDLE_LINES)


class SegmentError(Exception):
    pass


def calibration(w):
    """(cycles from reset release to cal_done, [trim1, trim2, trim3]) from cal.dat's columns.
    The lines are read at the last point, where cal_done has risen."""
    t = w["time"]
    vdd = float(np.max(w["clk"]))
    if vdd < 1.0:
        raise SegmentError("the clock never rises above 1 V")
    edges = rr.crossings(t, w["clk"], vdd / 2, rising=True)
    rst = rr.crossings(t, w["rstn"], vdd / 2, rising=True)
    done = rr.crossings(t, w["cal_done"], 0.5, rising=True)
    if len(rst) != 1:
        raise SegmentError(f"reset is released {len(rst)} times; expected once")
    if len(done) < 1:
        raise SegmentError("cal_done never rises")
    cycles = int(np.count_nonzero((edges > rst[0]) & (edges <= done[0])))
    levels = {}
    for name in TRIM_LINES + IDLE_LINES:
        v = float(w[name][-1])
        if 0.2 * vdd < v < 0.8 * vdd:
            raise SegmentError(f"{name} is undecided at the end of calibration ({v:.3f} V)")
        levels[name] = int(v > vdd / 2)
    busy = [n for n in IDLE_LINES if levels[n]]
    if busy:
        raise SegmentError(f"{busy} still high after calibration")
    trims = [sum(levels[f"t{s}_{b}"] << b for b in range(4)) for s in (1, 2, 3)]
    return cycles, trims


def deck_parts(run_sp, cells):
    """(header, trailer) of the deck signoff wrote: its lines up to the cells, with their path
    made absolute, and the parameters it restates after the deck's control block."""
    lines = Path(run_sp).read_text().splitlines()
    head = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(head) != 1 or not ends:
        raise SegmentError(f"{run_sp}: not one '.include cells.spice' and a control block")
    tail = [line for line in lines[ends[-1] + 1:] if line.strip()]
    if not tail or tail[-1].strip().lower() != ".end":
        raise SegmentError(f"{run_sp}: no .end after the control block")
    tail = tail[:-1]
    if any(not re.match(r"\s*\.(param|options?|temp)\b", line, re.I) for line in tail):
        raise SegmentError(f"{run_sp}: lines other than parameters after the control block")
    header = "\n".join(lines[:head[0]] + [f".include {cells}"]) + "\n"
    return header, "".join(line + "\n" for line in tail)


def fixture(image):
    """The converter benches' fixture with the loaded engine in place of the calibrating one."""
    text = (ROOT / "benches" / "adc_fixture.inc").read_text()
    old = "$ROOT/build/logic/fritfold_cosim.vvp"
    if text.count(old) != 1:
        raise SegmentError("the fixture does not name the engine's image once")
    return text.replace(old, str(image)).replace("$ROOT", str(ROOT))


def segment_deck(parts, image, tper, x_first, x_step, count, amp=0.0, fin=1.0, tshift=0.0):
    tstop = (FIRST_EDGE + count + rr.LATENCY + 0.5) * tper
    nstart = FIRST_EDGE - 2
    header, trailer = parts
    return (header
            + f".param tper={tper:.6g} xfirst={x_first:.9g} xstep={x_step:.9g} xamp={amp:.9g}"
            + f" fin={fin:.9g} nstart={nstart} rst_cycles=0.2 tshift={tshift:.9g}\n"
            + (ROOT / "spice" / "adc_core.spice").read_text()
            + fixture(image)
            + f".tran 1n {tstop:.6g}\n"
            + (ROOT / "benches" / "adc_ramp_run.inc").read_text()
            + trailer + ".end\n")


def build_engine(folder, trims):
    image = folder / "engine_loaded.vvp"
    params = [f"-Pengine_loaded.TRIM{k + 1}={t}" for k, t in enumerate(trims)]
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "engine_loaded", *params, "-o", str(image),
           str(ROOT / "benches" / "engine_loaded.sv"), str(ROOT / "rtl" / "fritfold_logic.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise SegmentError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


def spiceinit(work):
    """The .spiceinit of signoff's run: in SPICE_USERINIT_DIR, or a spice/ folder above the run."""
    where = [Path(os.environ["SPICE_USERINIT_DIR"])] if os.environ.get("SPICE_USERINIT_DIR") else []
    where += [p / "spice" for p in Path(work).resolve().parents]
    for folder in where:
        if (folder / ".spiceinit").is_file():
            return (folder / ".spiceinit").read_text()
    raise SegmentError("no .spiceinit of the run found")


def run_segment(folder, deck, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "segment.sp").write_text(deck)
    (folder / ".spiceinit").write_text(init)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", "segment.sp"], cwd=folder, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (folder / "segment.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|error:", log, re.M | re.I):
        raise SegmentError(f"ngspice failed in {folder} (exit {done.returncode})")
    # d_cosim only warns when it cannot load the image, then runs with no engine
    if re.search(r"mismatched XSPICE/co-simulator", log):
        raise SegmentError(f"the engine did not load in {folder}")
    return time.time() - start


def segment_codes(w, count):
    """(inputs, codes) of the segment's count conversions, strobed from rising edge FIRST_EDGE."""
    edges = rr.crossings(w["time"], w["clk"], float(np.max(w["clk"])) / 2, rising=True)
    last = FIRST_EDGE + count - 1 + rr.LATENCY
    if last >= len(edges):
        raise SegmentError(f"the segment ends after {len(edges)} edges; it needs {last + 1}")
    period = float(np.median(np.diff(edges)))
    strobes = edges[FIRST_EDGE:FIRST_EDGE + count]
    reads = edges[FIRST_EDGE + rr.LATENCY:FIRST_EDGE + rr.LATENCY + count]
    return rr.read_codes(w, strobes, reads, period)


def sndr_db(values, cycles):
    """SNDR of a coherent record holding `cycles` whole periods: the signal's bin against every
    other bin but DC."""
    v = np.asarray(values, float)
    n = len(v)
    if n < 8 or not 0 < cycles < n / 2:
        raise SegmentError(f"no coherent record: {n} points, {cycles} cycles")
    power = np.abs(np.fft.rfft(v - np.mean(v))) ** 2
    signal = power[cycles]
    rest = float(np.sum(power[1:])) - signal
    if signal <= 0 or rest <= 0:
        raise SegmentError("no signal or no error in the record")
    return 10 * np.log10(signal / rest)


def segment_size(count, jobs):
    """Conversions a segment: the ramp split into one segment a job."""
    return -(-count // max(1, jobs))


def plans_for(args, work, parts, image, tper):
    """(folder, deck, conversions) of each segment, and what the record asks."""
    plans = []
    if args.ramp:
        count, step_lsb, first_lsb = rr.RAMPS[args.ramp]
        size = segment_size(count, args.jobs)
        for k, n0 in enumerate(range(0, count, size)):
            n = min(size, count - n0)
            x0 = -rr.FULL_SCALE_V + (first_lsb + n0 * step_lsb) * rr.LSB_V
            plans.append((work / f"segment{k}",
                          segment_deck(parts, image, tper, x0, step_lsb * rr.LSB_V, n), n))
        return plans
    count, cycles = SINE
    fin = cycles / (count * tper)
    size = count // SINE_SEGMENTS
    for k, n0 in enumerate(range(0, count, size)):
        # the sine's phase at a segment's first strobe is that of conversion n0
        plans.append((work / f"segment{k}",
                      segment_deck(parts, image, tper, 0.0, 0.0, size, SINE_AMP_V, fin,
                                   n0 * tper), size))
    return plans


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    kind = ap.add_mutually_exclusive_group(required=True)
    kind.add_argument("--ramp", choices=sorted(rr.RAMPS))
    kind.add_argument("--sine", action="store_true",
                      help=f"{SINE[0]} conversions of {SINE[1]} sine periods, coherent")
    ap.add_argument("--jobs", type=int, default=JOBS)
    a = ap.parse_args(argv)
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    start = time.time()
    try:
        deck_s = start - (work / "run.sp").stat().st_mtime
        cycles, trims = calibration(read_columns(work / "cal.dat", CAL_COLUMNS, SegmentError))
        w_cal = read_columns(work / "cal.dat", ("time", "clk"), SegmentError)
        edges = rr.crossings(w_cal["time"], w_cal["clk"], float(np.max(w_cal["clk"])) / 2)
        tper = float(np.median(np.diff(edges)))
        parts = deck_parts(work / "run.sp", (work / "cells.spice").resolve())
        image = build_engine(work, trims)
        init = spiceinit(work)
        plans = plans_for(a, work, parts, image, tper)
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            serial = list(pool.map(lambda p: run_segment(p[0], p[1], init), plans))
        xs, codes = [], []
        for folder, _, n in plans:
            x, c = segment_codes(read_columns(folder / "ramp.dat", rr.COLUMNS, SegmentError), n)
            xs.append(x)
            codes.append(c)
        x, codes = np.concatenate(xs), np.concatenate(codes)
        if a.ramp:
            _, step_lsb, first_lsb = rr.RAMPS[a.ramp]
            r = rr.figures(x, codes, step_lsb, first_lsb)
            rr.write_codes(work, r)
            figs = {k: r[k] for k in ("missing_codes", "nonmonotonic_steps", "max_code_error_lsb")}
        else:
            ideal = rr.ideal_code(x)
            figs = {"sndr_db": round(sndr_db(codes, SINE[1]), 2),
                    "sndr_ideal_db": round(sndr_db(ideal, SINE[1]), 2),
                    "codes_differing": int(np.count_nonzero(codes != ideal)),
                    "max_code_difference_lsb": int(np.max(np.abs(codes - ideal)))}
            rr.write_codes(work, {"x": x, "codes": codes, "ideal": ideal})
    except (SegmentError, rr.RampError, OSError) as e:
        print(f"ramp_segments: {e}", file=sys.stderr)
        return 1
    print(f"cal_cycles = {cycles}")
    for k, t in enumerate(trims):
        print(f"trim{k + 1}_code = {t}")
    for k, v in figs.items():
        print(f"{k} = {v}")
    print(f"calibration_wall_s = {deck_s:.0f}")
    print(f"segments_wall_s = {time.time() - start:.0f}")
    print(f"segments_serial_s = {sum(serial):.0f}")
    print(f"wall_s = {deck_s + time.time() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
