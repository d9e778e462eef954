#!/usr/bin/env python3
"""The real-number model of a `model` run with some of its parameters changed: what a change to
the stages, comparators or taps is worth on rows 6 and 7 before it is made in the circuit."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fritfold import linearity, model, model_file, model_run  # noqa: E402

ARM_GAIN = re.compile(r"^param_stage(\d)_arm_gain_(left|right) = (\S+)\s*$")
ZEROED = ("offset", "kick", "det_offset", "rounding")


class WhatIfError(Exception):
    pass


def arm_gains(log_text):
    """The bench's printed arm gains, {(stage, "left" | "right"): gain in the chain's units}."""
    g = {}
    for line in log_text.splitlines():
        m = ARM_GAIN.match(line)
        if m:
            g[(int(m[1]), m[2])] = float(m[3])
    need = [(k, side) for k in range(1, 6) for side in ("left", "right")]
    if [key for key in need if key not in g]:
        raise WhatIfError("the run's log does not print every stage's arm gains")
    return g


def edit(p, gains, change, value):
    """One change, in place: straight (every arm a line of its measured gain through its value at
    the fold), gain (every arm's slope at 2 (1 + value/100)), levels (every stage's
    output level at its fold from the parameter set value), zero (offset, kick, det_offset,
    rounding, or fold:K for stage K's fold), tau, preamp (ns, every stage or comparator
    preamplifier) and taps (ns between taps, comparator 1's kept)."""
    if change == "straight":
        for (k, side), g in gains.items():
            unit = model_file.V_R / model_file.FULL_SCALE if k == 1 else 1.0
            p[(side, k, 1)] = (-1 if side == "left" else 1) * g * unit
            p[(side, k, 2)] = p[(side, k, 3)] = 0.0
    elif change == "gain":
        factor = {key: 2 * (1 + float(value) / 100) / g for key, g in gains.items()}
        for (n, k, i) in list(p):
            if n in ("left", "right") and i >= 1:
                p[(n, k, i)] *= factor[(k, n)]
    elif change == "levels":
        other = model_file.read(value)
        for key in list(p):
            if key[0] in ("left", "right") and key[2] == 0:
                p[key] = other[key]
    elif change == "zero":
        name, _, stages = value.partition(":")
        if name == "fold" and stages:
            keys = [("fold", int(k), 0) for k in stages.split("+")]
        elif name in ZEROED and not stages:
            keys = [key for key in p if key[0] == name]
        else:
            raise WhatIfError(f"cannot zero {value}")
        for key in keys:
            if key not in p:
                raise WhatIfError(f"no parameter {key}")
            p[key] = 0.0
    elif change in ("tau", "preamp"):
        name = "tau_ns" if change == "tau" else "tau_preamp_ns"
        for key in [key for key in p if key[0] == name]:
            p[key] = float(value)
    elif change == "taps":
        first = p[("tap_ns", 1, 0)]
        for k in range(2, 7):
            p[("tap_ns", k, 0)] = first + (k - 1) * float(value)
    else:
        raise WhatIfError(f"unknown change {change}")


def variant(run, changes):
    run = Path(run)
    p = model_file.read(run / "model_params.txt")
    gains = arm_gains((run / "command.log").read_text())
    for item in filter(None, changes.split(",")):
        change, eq, value = item.partition("=")
        if not eq:
            raise WhatIfError(f"not change=value: {item}")
        edit(p, gains, change, value)
    model_file.check(p)
    return p


def figures(result, sines):
    ramp = result["records"][0]
    r = linearity.ramp_figures(ramp["x"], ramp["code"])
    out = {"dnl_max_lsb": r["dnl_max_lsb"], "inl_max_lsb": r["inl_max_lsb"],
           "missing_codes": r["missing_codes"]}
    for name, rec in zip(model.SINE_CYCLES, result["records"][1:] if sines else ()):
        out[f"sndr_{name}_db"] = linearity.sndr_db(rec["code"], model.SINE_CYCLES[name])
    out["trims"] = "/".join(str(t) for t in result["trims"])
    out["flags"] = "/".join(str(f) for f in result["flags"])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("runs", nargs="+", help="folders of `model` runs (model_params.txt, command.log)")
    ap.add_argument("--variant", action="append", default=[],
                    help="comma-separated changes, e.g. gain=0,zero=kick or tau=3,preamp=0.5,taps=3")
    ap.add_argument("--sines", action="store_true", help="the sines of row 7 as well as the ramp")
    ap.add_argument("--work", default="build/whatif")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args(argv)
    work = Path(a.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        image = model_run.build(work)
        jobs = [(run, v) for run in a.runs for v in ["", *a.variant]]
        sets = [variant(run, v) for run, v in jobs]
    except (WhatIfError, model_file.ModelFileError, model_run.ModelRunError, OSError, ValueError) as e:
        print(f"model_whatif: {e}", file=sys.stderr)
        return 1

    def go(n):
        result = model_run.run(work / f"v{n}", sets[n], model.records(sines=a.sines), image=image)
        return figures(result, a.sines)

    try:
        with ThreadPoolExecutor(a.jobs) as ex:
            results = list(ex.map(go, range(len(jobs))))
    except (model_run.ModelRunError, linearity.LinearityError) as e:
        print(f"model_whatif: {e}", file=sys.stderr)
        return 1
    for (run, v), f in zip(jobs, results):
        values = " ".join(f"{k}={x:.3g}" if isinstance(x, float) else f"{k}={x}" for k, x in f.items())
        print(f"{Path(run).name} {v or 'as measured'}: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
