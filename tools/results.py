#!/usr/bin/env python3
"""Write the README's results table from the whole `signoff run` of both configurations
(build/signoff/fritfold and build/signoff/fritfold_stage1).

Reads each run's report.json (each row's worst figure) and spec/values.csv (where it was
measured and from which netlist), the locked and project rows for each bound, and replaces the
text between the README's `<!-- results:begin -->` and `<!-- results:end -->` markers. The table
says which run made it. Usage: python3 tools/results.py "RUN DESCRIPTION"
"""
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [(ROOT / "build/signoff/fritfold", ["signoff/fritfold.limits.toml", "signoff/fritfold.toml"]),
        (ROOT / "build/signoff/fritfold_stage1", ["signoff/fritfold_stage1.limits.toml"])]
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    s = " and ".join(parts)
    if spec.get("statistic"):
        s = f"{spec['statistic']} {s}"
    return s


def row(spec, fig, rows):
    name = spec["name"]
    lim = bound(spec)
    if fig is None:
        state = "not built" if name.startswith(("model", "logic_bench")) else "no figure"
        return f"| {name} | - | {lim} | - | - | {state} |"
    lo, hi = spec.get("min", float("-inf")), spec.get("max", float("inf"))
    state = "met" if lo <= fig <= hi else "missed"
    if spec.get("stretch"):
        state += " (stretch)"
    src = sorted({r["netlist"] for r in rows}) or ["command"]
    worst = next((r["where"] for r in rows if abs(float(r["value"]) - fig) < 1e-9 * max(1, abs(fig))),
                 rows[0]["where"] if rows else "-")
    return f"| {name} | {fig:.4g} | {lim} | {worst} | {', '.join(src)} | {state} |"


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    lines = [f"From {sys.argv[1]}; written by tools/results.py from that run's reports.",
             "",
             "| row | worst figure | limit | where (worst) | source | state |",
             "|---|---|---|---|---|---|"]
    for run, configs in RUNS:
        specs = [spec for c in configs for spec in tomllib.loads((ROOT / c).read_text()).get("spec", [])]
        figures = json.loads((run / "report.json").read_text())["figures"]
        where = {}
        with open(run / "spec/values.csv") as f:
            for r in csv.DictReader(f):
                where.setdefault(r["row"], []).append(r)
        for spec in specs:
            lines.append(row(spec, figures.get(f"spec.{spec['name']}"), where.get(spec["name"], [])))
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
