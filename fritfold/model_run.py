"""Runs the real-number model (rtl/model) in Icarus on a parameter set and a plan of records."""
import subprocess
from pathlib import Path

import numpy as np

from fritfold import model_file

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/model/model_tb.sv", ROOT / "rtl/model/fritfold_model.sv",
           ROOT / "rtl/fritfold_logic.sv"]


class ModelRunError(Exception):
    pass


def build(folder, sources=None):
    image = Path(folder) / "model.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(image),
           *[str(s) for s in (sources or SOURCES)]]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ModelRunError(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


def plan_text(records):
    """records: ("ramp", first_v, step_v, count) or ("sine", amplitude_v, frequency_hz, count),
    a sine optionally with a fifth item, the time (s) by which its phase leads the first strobe."""
    lines = []
    for record in records:
        kind, a, b, count, *rest = record
        lead = rest[0] if rest else 0.0
        if kind not in ("ramp", "sine") or int(count) < 1 or len(rest) > 1:
            raise ModelRunError(f"not a record: {record}")
        lines.append(f"{kind} {a:.12g} {b:.12g} {int(count)} {lead * 1e9:.9g}")
    return "\n".join(lines) + "\n"


def parse(text, records):
    """-> dict: cal_cycles, trims, flags, and per record the arrays x (at comparator 1's strobe)
    and code."""
    out = {"records": [{"x": [], "code": []} for _ in records]}
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            if parts[0] == "cal_cycles" and len(parts) == 2:
                out["cal_cycles"] = int(parts[1])
            elif parts[0] == "trims" and len(parts) == 4:
                out["trims"] = [int(v) for v in parts[1:]]
            elif parts[0] == "flags" and len(parts) == 4:
                out["flags"] = [int(v) for v in parts[1:]]
            elif parts[0] == "conv" and len(parts) == 6:
                rec, _, x, code, valid = int(parts[1]), int(parts[2]), float(parts[3]), parts[4], parts[5]
                if valid != "1" or not code.isdigit():
                    raise ModelRunError(f"conversion without a valid code: {line}")
                out["records"][rec]["x"].append(x)
                out["records"][rec]["code"].append(int(code))
            else:
                raise ModelRunError(f"unparsed model output line: {line}")
        except (ValueError, IndexError):
            raise ModelRunError(f"garbled model output line: {line}") from None
    for key in ("cal_cycles", "trims", "flags"):
        if key not in out:
            raise ModelRunError(f"the model printed no {key}")
    if out["cal_cycles"] < 0:
        raise ModelRunError("calibration did not end")
    for r, (rec, spec) in enumerate(zip(out["records"], records)):
        if len(rec["code"]) != int(spec[3]):
            raise ModelRunError(f"record {r}: {len(rec['code'])} conversions of {spec[3]}")
        rec["x"] = np.array(rec["x"])
        rec["code"] = np.array(rec["code"])
    return out


def run(folder, params, records, image=None, tper_ns=100.0, name="model"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = image or build(folder)
    model_file.write(folder / f"{name}_params.txt", params)
    (folder / f"{name}_plan.txt").write_text(plan_text(records))
    out = folder / f"{name}_out.txt"
    done = subprocess.run(["vvp", "-n", str(image), f"+params={name}_params.txt",
                           f"+plan={name}_plan.txt", f"+out={out.name}", f"+tper={tper_ns:g}"],
                          cwd=folder, capture_output=True, text=True)
    (folder / f"{name}_vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr or not out.is_file():
        raise ModelRunError(f"the model run failed (exit {done.returncode}); see {name}_vvp.log")
    return parse(out.read_text(), records)
