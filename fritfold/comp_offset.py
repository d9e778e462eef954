import os
import re
import subprocess
import sys
import time
from pathlib import Path

from fritfold.benchnet import NetlistError, includes

ROOT = Path(__file__).resolve().parent.parent
LEVEL_DECK = ROOT / "benches" / "prefold_level.sp"
OFFSET_DECK = ROOT / "benches" / "comp_offset.sp"
LEVEL_CELLS = ("bias_tree", "fold_stage1", "trim_dac1", "trim_dac2")
OFFSET_CELLS = ("bias_tree", "comparator", "detector")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# ngspice's own errors, and the deck's ERROR lines before it quits
FAILED = re.compile(r"^\s*(error|fatal)\b", re.M | re.I)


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


def run(work, vdd, header, netlist):
    start = time.monotonic()
    level_paths = [header] + includes(netlist, header, LEVEL_CELLS)
    level = figures(ngspice(work, "prefold_level.sp", deck_text(LEVEL_DECK, level_paths)))
    if "prefold_mid_v" not in level:
        raise BenchError("the pre-fold level was not printed")
    cm = level["prefold_mid_v"]
    if not 0.2 < cm < vdd - 0.2:
        raise BenchError(f"the pre-fold level {cm:.4f} V is outside the supply's working range")
    offset_paths = [header] + includes(netlist, header, OFFSET_CELLS)
    text = ngspice(work, "comp_offset.sp", deck_text(OFFSET_DECK, offset_paths, {"cm_det": cm}))
    offsets = figures(text)
    void = re.findall(r"^void_comparators:(.*)$", text, re.M)
    if len(void) != 1:
        raise BenchError("the offsets deck did not end")
    both = dict(level)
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
    except (BenchError, NetlistError, KeyError, ValueError, OSError) as e:
        print(f"comp_offset: {e}", file=sys.stderr)
        return 1
    print("void_comparators: " + (" ".join(void) if void else "none"))
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
