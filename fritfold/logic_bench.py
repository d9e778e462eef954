"""Calibration logic around the real-number model in Icarus (command bench, no corners)."""
import argparse
import contextlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from fritfold import model_file, model_run

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "rtl" / "fritfold_logic.sv"
MODEL = ROOT / "rtl" / "model" / "fritfold_model.sv"
RECORDS_BENCH = ROOT / "rtl" / "model" / "model_tb.sv"
RESET_BENCH = ROOT / "rtl" / "model" / "logic_bench.sv"

GROUPS = ("cal_code", "cal_rounding", "range_flag", "reset", "ramp")
LEVELS = (0.0, 0.2, 0.1)
LSB = 0.0125
FULL_SCALE = 0.4
CODES = 64
CAL_LIMIT = 40
JOBS = 2

DET_OFFSET = 0.3e-3
COMPARATOR_OFFSETS = (0.8e-3, -0.6e-3, 0.5e-3, -0.7e-3, 0.6e-3, -0.5e-3)
SEARCHED = (0, 2, 5, 8, 11, 13, 15)
# a quarter step above a code's centre a truncating search returns the code below
ROUNDING = (((3, 0.25), (12, -0.25), (6, 0.25)),
            ((12, -0.25), (6, 0.25), (3, -0.25)),
            ((6, 0.25), (3, 0.25), (12, -0.25)),
            ((9, -0.25), (10, -0.25), (9, 0.25)))
# codes 0 and 15 cancel +8 and -7 steps
BEYOND = (11.0, -10.0)
RAMP_ERRORS = (("fold", 1, 8.6e-3), ("offset", 1, -5.0e-3), ("offset", 2, 4.0e-3))
RAMP_PER_CODE = 16
RAMP_RUNS = 2
RESET_CODE = 41
RESET_CASES = ("reference", "conversion_short", "conversion_long", "calibration_short",
               "calibration_long")


class LogicBenchError(Exception):
    pass


# static chain, as the model computes it once settled
def stage_output(p, k, t):
    left = [p[("left", k, i)] for i in range(4)]
    right = [p[("right", k, i)] for i in range(4)]
    t_min, t_max = p[("t_min", k, 0)], p[("t_max", k, 0)]

    def cubic(c, u):
        return c[0] + u * (c[1] + u * (c[2] + u * c[3]))

    def slope(c, u):
        return c[1] + u * (2 * c[2] + 3 * u * c[3])

    if t < t_min:
        low = cubic(left, t_min) + slope(left, t_min) * (t - t_min)
    elif t > 0:
        low = left[0] + left[1] * t
    else:
        low = cubic(left, t)
    if t > t_max:
        high = cubic(right, t_max) + slope(right, t_max) * (t - t_max)
    elif t < 0:
        high = right[0] + right[1] * t
    else:
        high = cubic(right, t)

    out = max(low, high)
    knots = model_file.KNOTS_MV
    q = 1e3 * p[("prefold_gain", k, 0)] * t
    if knots[0] < q < knots[-1]:
        out += float(np.interp(q, knots, [p[("rounding", k, i)] for i in range(len(knots))]))
    return out


def trim_shift(p, k, code, half=False):
    steps = code - 8
    step = p[("trim_low" if steps < 0 else "trim_high", k, 0)]
    return steps * step + (p[("trim_half", k, 0)] if half else 0.0)


def trim_step(p, k):
    """Stage k's trim step in the search's convention, v = off + step (trim - 8) - step/2 half:
    trim 1 moves stage 1's fold with x (det falls as it grows), trims 2 and 3 add to the
    detector's input (det rises with them), so their steps change sign."""
    step = p[("trim_high", k, 0)]
    if p[("trim_low", k, 0)] != step or not math.isclose(p[("trim_half", k, 0)], -step / 2):
        raise LogicBenchError(f"trim {k}: the rounding rule needs equal steps and a half step of "
                              "-step/2")
    return step if k == 1 else -step


def detector_node(p, k, trims):
    """Stage k's input at its instrument level, with the trims found before it and its own at
    mid code."""
    d = LEVELS[k - 1]
    for j in range(1, k):
        t = d - p[("fold", j, 0)] - (trim_shift(p, 1, trims[0]) if j == 1 else 0.0)
        d = stage_output(p, j, t) + (trim_shift(p, j + 1, trims[j]) if j + 1 < k else 0.0)
    return d


def detector_offset(p, k, trims):
    return p[("fold", k, 0)] + p[("det_offset", 0, 0)] / p[("prefold_gain", k, 0)] \
        - detector_node(p, k, trims)


def expected_code(p, k, trims):
    off = detector_offset(p, k, trims)
    return int(np.clip(math.floor(8 - off / trim_step(p, k) + 0.5), 0, 15))


def add_error(p, kind, k, value):
    """kind: "fold" (stage k's fold) or "offset" (stage k's output offset)."""
    if kind == "fold":
        p[("fold", k, 0)] += value
    elif kind == "offset":
        p[("left", k, 0)] += value
        p[("right", k, 0)] += value
    else:
        raise LogicBenchError(f"no error {kind}")


def place(p, k, steps, trims, via):
    """Sets stage k's error so that its detector offset is `steps` trim steps; `via` is "fold"
    (stage k's fold) or "offset" (the output offset of the stage before it)."""
    change = steps * trim_step(p, k) - detector_offset(p, k, trims)
    if via == "fold" or k == 1:
        add_error(p, "fold", k, change)
    elif via == "offset":
        add_error(p, "offset", k - 1, -change)
    else:
        raise LogicBenchError(f"no error {via}")


def base_params(comparator_offsets=(0.0,) * 6):
    p = model_file.ideal()
    p[("det_offset", 0, 0)] = DET_OFFSET
    for k, offset in enumerate(comparator_offsets, 1):
        p[("offset", k, 0)] = offset
    return p


def case_params(targets, via, comparator_offsets=(0.0,) * 6):
    """targets: each stage's detector offset in trim steps, placed in order with the codes that
    the stages before it should find."""
    p = base_params(comparator_offsets)
    trims = []
    for k, steps in enumerate(targets, 1):
        place(p, k, steps, trims, via)
        trims.append(expected_code(p, k, trims))
    return p


def ideal_code(x):
    return np.clip(np.floor((np.asarray(x) + FULL_SCALE) / LSB), 0, CODES - 1).astype(int)


# runs
class Runner:
    def __init__(self, folder, logic):
        self.folder = Path(folder)
        self.logic = Path(logic)
        self.records_image = None
        self.reset_image = None

    def build(self):
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise LogicBenchError(f"{tool} is not on PATH")
        if not self.logic.is_file():
            raise LogicBenchError(f"no logic source {self.logic}")
        self.records_image = model_run.build(self.folder, [RECORDS_BENCH, MODEL, self.logic])
        image = self.folder / "logic_bench.vvp"
        if image.exists():
            image.unlink()
        done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "logic_bench", "-o", str(image),
                               str(RESET_BENCH), str(MODEL), str(self.logic)],
                              capture_output=True, text=True)
        if done.returncode != 0 or not image.is_file():
            raise LogicBenchError(f"iverilog failed on the reset bench:\n"
                                  f"{done.stdout}{done.stderr}")
        self.reset_image = image

    def records(self, name, params, records=(("ramp", 0.0, 0.0, 1),)):
        """A calibration and records in the records bench; None when calibration did not end."""
        try:
            return model_run.run(self.folder, params, list(records), image=self.records_image,
                                 name=name)
        except model_run.ModelRunError:
            # the records bench stops with this one line when calibration runs past its limit
            out = self.folder / f"{name}_out.txt"
            if out.is_file() and out.read_text().split() == ["cal_cycles", "-1"]:
                return None
            raise

    def reset(self, params, x):
        model_file.write(self.folder / "reset_params.txt", params)
        done = subprocess.run(["vvp", "-n", str(self.reset_image), "+params=reset_params.txt",
                               f"+x={x:.9g}"], cwd=self.folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (self.folder / "reset_vvp.log").write_text(log)
        if done.returncode != 0:
            raise LogicBenchError(f"the reset bench failed (exit {done.returncode}); "
                                  "see reset_vvp.log")
        return parse_reset(log)


def parse_reset(log):
    number = r"(-?\d+)"
    reference = re.compile(rf"reference errors {number} unknown {number} cal_edges {number} "
                           rf"trims {number} {number} {number} flags {number} {number} {number} "
                           rf"code {number}")
    case = re.compile(rf"case (\w+) errors {number} unknown {number} cal_edges {number}")
    cases = {}
    for line in log.splitlines():
        found = reference.fullmatch(line.strip())
        if found:
            values = [int(v) for v in found.groups()]
            cases["reference"] = {"errors": values[0], "unknown": values[1], "cal_edges": values[2],
                                  "trims": values[3:6], "flags": values[6:9], "code": values[9]}
            continue
        found = case.fullmatch(line.strip())
        if found:
            cases[found[1]] = {"errors": int(found[2]), "unknown": int(found[3]),
                               "cal_edges": int(found[4])}
        elif line.startswith(("reference", "case")):
            raise LogicBenchError(f"garbled reset bench line: {line}")
    if set(cases) != set(RESET_CASES):
        raise LogicBenchError(f"the reset bench printed cases {sorted(cases)}, "
                              f"not {sorted(RESET_CASES)}")
    return cases


# groups: each job returns its failed cases and its figures
def check_calibration(p, result, tolerance):
    if result is None:
        return 3
    trims = result["trims"]
    return sum(abs(trims[k - 1] - expected_code(p, k, trims)) > tolerance for k in range(1, 4))


def calibration_job(runner, name, p, tolerance):
    return lambda: (check_calibration(p, runner.records(name, p), tolerance), {})


def cal_code_jobs(runner):
    jobs = []
    for i in range(len(SEARCHED)):
        codes = [SEARCHED[(i + shift) % len(SEARCHED)] for shift in (0, 3, 5)]
        p = case_params([8 - c for c in codes], "fold")
        jobs.append(calibration_job(runner, f"cal_code_{i}", p, 1))
    return jobs


def cal_rounding_jobs(runner):
    jobs = []
    for i, case in enumerate(ROUNDING):
        p = case_params([8 - c + fraction for c, fraction in case], "offset")
        jobs.append(calibration_job(runner, f"cal_rounding_{i}", p, 0))
    return jobs


def check_range(p, result, stage):
    if result is None or result["cal_cycles"] > CAL_LIMIT:
        return 1
    trims = result["trims"]
    flags = [int(expected_code(p, k, trims) in (0, 15)) for k in range(1, 4)]
    return int(flags[stage - 1] != 1 or result["flags"] != flags
               or trims[stage - 1] != expected_code(p, stage, trims))


def range_flag_jobs(runner):
    jobs = []
    for stage in range(1, 4):
        for side, beyond in enumerate(BEYOND):
            targets = [2.0, -2.0, 2.0]
            targets[stage - 1] = beyond
            p = case_params(targets, "fold")
            name = f"range_flag_{stage}_{side}"
            jobs.append(lambda p=p, name=name, stage=stage:
                        (check_range(p, runner.records(name, p), stage), {}))
    return jobs


def check_reset(p, x, cases):
    failed = 0
    for name, case in cases.items():
        bad = case["errors"] != 0 or case["unknown"] != 0 or not 0 < case["cal_edges"] <= CAL_LIMIT
        if name == "reference":
            trims = case["trims"]
            expected = [expected_code(p, k, trims) for k in range(1, 4)]
            bad = (bad or any(abs(t - e) > 1 for t, e in zip(trims, expected))
                   or case["flags"] != [int(e in (0, 15)) for e in expected]
                   or abs(case["code"] - int(ideal_code(x))) > 1)
        failed += int(bad)
    return failed


def reset_jobs(runner):
    p = case_params([3.0, -3.0, 8.0], "offset", COMPARATOR_OFFSETS)
    x = -FULL_SCALE + LSB * (RESET_CODE + 0.5)

    def job():
        cases = runner.reset(p, x)
        edges = max(case["cal_edges"] for case in cases.values())
        return check_reset(p, x, cases), {"cal_done_edge": edges}
    return [job]


def ramp_jobs(runner):
    p = base_params(COMPARATOR_OFFSETS)
    for kind, k, value in RAMP_ERRORS:
        add_error(p, kind, k, value)
    points = CODES * RAMP_PER_CODE
    step = 2 * FULL_SCALE / points
    share = points // RAMP_RUNS

    def job(run):
        record = ("ramp", -FULL_SCALE + step * (run * share + 0.5), step, share)
        result = runner.records(f"ramp_{run}", p, [record])
        if result is None:
            return share, {}
        error = np.abs(result["records"][0]["code"] - ideal_code(result["records"][0]["x"]))
        return int(np.sum(error > 1)), {"ramp_error_max_lsb": int(error.max())}
    return [lambda run=run: job(run) for run in range(RAMP_RUNS)]


JOB_LISTS = {"cal_code": cal_code_jobs, "cal_rounding": cal_rounding_jobs,
             "range_flag": range_flag_jobs, "reset": reset_jobs, "ramp": ramp_jobs}


def work_folder():
    signoff = os.environ.get("SIGNOFF_DIR")
    if signoff:
        return contextlib.nullcontext(signoff)
    return tempfile.TemporaryDirectory(prefix="logic_bench_")


def run_groups(runner, groups):
    runner.build()

    # the long ramp runs go first so that the two workers end together
    order = ("ramp", "reset", "cal_code", "cal_rounding", "range_flag")
    work = [(group, job) for group in order if group in groups for job in JOB_LISTS[group](runner)]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [(group, pool.submit(job)) for group, job in work]
        answers = [(group, future.result()) for group, future in futures]

    failures = {group: 0 for group in groups}
    figures = {group: {} for group in groups}
    for group, (failed, found) in answers:
        failures[group] += failed
        for name, value in found.items():
            figures[group][name] = max(value, figures[group].get(name, value))
    return failures, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fritfold.logic_bench")
    parser.add_argument("--logic", default=str(LOGIC),
                        help="logic source in place of the product's")
    parser.add_argument("--groups", default=",".join(GROUPS),
                        help=f"comma-separated subset of {','.join(GROUPS)}")
    args = parser.parse_args(argv)
    groups = [g for g in GROUPS if g in args.groups.split(",")]
    unknown = set(args.groups.split(",")) - set(GROUPS)
    if unknown or not groups:
        parser.error(f"unknown groups: {sorted(unknown)}")

    try:
        with work_folder() as folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            failures, figures = run_groups(Runner(folder, args.logic), groups)
    except (LogicBenchError, model_run.ModelRunError, model_file.ModelFileError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for group in groups:
        print(f"{group}_failures = {failures[group]}")
        for name, value in figures[group].items():
            print(f"{name} = {value}")
    print(f"failures = {sum(failures.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
