"""Command bench model: the real-number model on parameters from this corner and seed."""
import os
import sys
import time
from pathlib import Path

from fritfold import linearity, model_params, model_run
from fritfold.benchnet import NetlistError, includes
from fritfold.model_file import ModelFileError

TPER = 100e-9
RAMP_STEP = linearity.LSB_V / 16
RAMP_FIRST = -0.41 + RAMP_STEP / 3
RAMP_COUNT = 1050
SINE_POINTS = 1024
SINE_CYCLES = {"1mhz": 101, "nyquist": 511}
SINE_AMP = 0.39


def records(sines=True):
    out = [("ramp", RAMP_FIRST, RAMP_STEP, RAMP_COUNT)]
    for cycles in SINE_CYCLES.values() if sines else ():
        out.append(("sine", SINE_AMP, cycles / (SINE_POINTS * TPER), SINE_POINTS))
    return out


def figures(result):
    ramp, *sines = result["records"]
    r = linearity.ramp_figures(ramp["x"], ramp["code"])
    f = {"missing_codes": r["missing_codes"], "dnl_max_lsb": r["dnl_max_lsb"],
         "inl_max_lsb": r["inl_max_lsb"], "ramp_nonmonotonic_steps": r["nonmonotonic_steps"]}
    for name, rec in zip(SINE_CYCLES, sines):
        cycles = SINE_CYCLES[name]
        f[f"sndr_{name}_db"] = linearity.sndr_db(rec["code"], cycles)
        f[f"sndr_ideal_{name}_db"] = linearity.sndr_db(linearity.ideal_code(rec["x"]), cycles)
    f["cal_cycles"] = result["cal_cycles"]
    for k in range(3):
        f[f"trim{k + 1}_code"] = result["trims"][k]
        f[f"range_flag{k + 1}"] = result["flags"][k]
    return f


def main():
    start = time.monotonic()
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        paths = [header] + includes(os.environ["SIGNOFF_NETLIST"], header, model_params.CELLS)
        params, measured, walls = model_params.measure(work, vdd, paths)
        t_model = time.monotonic()
        # the sines are judged at the nominal corners only: a mismatch sample runs the ramp alone
        result = model_run.run(work, params, records(sines=not os.environ.get("SIGNOFF_SEED")))
        figs = figures(result)
    except (model_params.ParamError, model_run.ModelRunError, ModelFileError,
            linearity.LinearityError, NetlistError, KeyError, ValueError, OSError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    print("# parameters from the loaded core's ramps and step and the comparators' offsets at "
          "this corner and seed; figures from the real-number model in Icarus")
    for k, v in measured.items():
        print(f"param_{k} = {v:.6g}")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for k, v in walls.items():
        print(f"{k}_wall_s = {v:.0f}")
    print(f"model_wall_s = {time.monotonic() - t_model:.0f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
