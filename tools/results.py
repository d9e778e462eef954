#!/usr/bin/env python3
"""Write the README's results table from a whole `signoff run` (build/signoff/fritfold).

Reads the run's report.json (each row's worst figure) and spec/values.csv (where it was
measured and from which netlist), the locked limits for each row's bound, and replaces the text
between the README's `<!-- results:begin -->` and `<!-- results:end -->` markers. The table says
which run made it. Usage: python3 tools/results.py "RUN DESCRIPTION"
"""
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build/signoff/fritfold"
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


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    limits = tomllib.loads((ROOT / "signoff/fritfold.limits.toml").read_text())
    report = json.loads((RUN / "report.json").read_text())
    figures = report["figures"]
    where = {}
    with open(RUN / "spec/values.csv") as f:
        for r in csv.DictReader(f):
            where.setdefault(r["row"], []).append(r)
    lines = [f"From {sys.argv[1]}; written by tools/results.py from that run's report.",
             "",
             "| row | worst figure | limit | where (worst) | source | state |",
             "|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        fig = figures.get(f"spec.{name}")
        rows = where.get(name, [])
        lim = bound(spec)
        if fig is None:
            state = "not built" if name.startswith(("model", "logic_bench")) else "no figure"
            lines.append(f"| {name} | - | {lim} | - | - | {state} |")
            continue
        lo, hi = spec.get("min", float("-inf")), spec.get("max", float("inf"))
        met = lo <= fig <= hi
        state = "met" if met else "missed"
        if spec.get("stretch"):
            state += " (stretch)"
        src = sorted({r["netlist"] for r in rows}) or ["command"]
        worst = next((r["where"] for r in rows if abs(float(r["value"]) - fig) < 1e-9 * max(1, abs(fig))),
                     rows[0]["where"] if rows else "-")
        lines.append(f"| {name} | {fig:.4g} | {lim} | {worst} | {', '.join(src)} | {state} |")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


if __name__ == "__main__":
    main()
