#!/usr/bin/env python3
"""Writes doc/datasheet.md from a whole sign-off run of the converter and of stage 1 as drawn."""
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/fritfold.toml", "signoff/fritfold_stage1.toml"]
OUT = "doc/datasheet.md"
PLOTS = ["model_ramp.png", "model_fft.png", "stage1_fold.png", "fold_stage1_schematic.png",
         "fold_stage1_layout.png"]

MODEL_BENCHES = ("model", "model_agree")
MODEL_FIGURES = {
    "model": ["missing_codes", "dnl_max_lsb", "inl_max_lsb", "sndr_1mhz_db", "sndr_nyquist_db",
              "sndr_ideal_1mhz_db", "cal_cycles"],
    "model_agree": ["differing_conversions", "max_code_difference_lsb"],
}
# command benches that signoff gives no netlist
NETLIST_FREE = {"logic_reset": "RTL", "logic_bench": "RTL", "logic_flow": "routed logic"}
UNITS = {"mv": "mV", "v": "V", "ns": "ns", "us": "us", "s": "s", "pct": "%", "db": "dB", "lsb": "LSB",
         "mw": "mW", "uw": "uW", "ua": "uA", "na": "nA", "hz": "Hz", "mhz": "MHz"}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def load_config(path):
    """Rows, benches, corners and drawn cells of a configuration with its includes."""
    path = Path(path)
    full = path if path.is_absolute() else ROOT / path
    try:
        top = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration {path}: {error}") from None
    parts = [top]
    for name in ([top["include"]] if isinstance(top.get("include"), str) else top.get("include", [])):
        try:
            parts.insert(0, tomllib.loads((ROOT / name).read_text()))
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {name}, included by {path}: {error}") from None
    locked = [dict(spec, locked=True) for spec in parts[0].get("spec", [])] if len(parts) > 1 else []
    project = [dict(spec, locked=len(parts) == 1) for spec in top.get("spec", [])]
    config = {
        "name": path.stem,
        "path": path,
        "pending": full.parent / "pending",
        "rows": locked + project,
        "benches": {bench["name"]: bench for part in parts for bench in part.get("bench", [])},
        "corners": [corner["name"] for part in parts for corner in part.get("corner", [])],
        "drawn": {cell["name"] for part in parts for cell in part.get("cell", [])
                  if any(key in cell for key in ("layout", "extracted", "parasitics", "netlist"))},
    }
    if not config["corners"]:
        raise DatasheetError(f"{path} has no corners")
    for row in config["rows"]:
        if "." not in row.get("figure", ""):
            raise DatasheetError(f"{path}: row {row.get('name')} names no BENCH.FIGURE")
        row["bench"] = row["figure"].split(".", 1)[0]
    return config


def pending_keys(path):
    if not path.is_file():
        return []
    keys = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(config, row):
    for key in pending_keys(config["pending"]):
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config["name"], parts[0]) \
                and fnmatch.fnmatchcase(row["name"], parts[2]):
            return True
    return False


def number(text, what):
    if not NUMBER.fullmatch(text.strip()):
        raise DatasheetError(f"{what}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def read_values(folder, config):
    """{row: [(value, where, netlist)]} from spec/values.csv."""
    path = folder / "spec/values.csv"
    try:
        text = path.read_text()
    except OSError:
        raise DatasheetError(f"{path} is missing: no run of {config['name']} there") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    names = {row["name"] for row in config["rows"]}
    values = {}
    for line_number, line in enumerate(lines[1:], 2):
        what = f"{path}:{line_number}"
        if len(line) != 5:
            raise DatasheetError(f"{what}: {len(line)} fields, not 5")
        name, where, value, _, netlist = line
        if name not in names:
            raise DatasheetError(f"{what}: row {name!r} is not in {config['path']} (a run of another configuration?)")
        if not where.strip() or where.split()[0].rstrip(",") not in config["corners"]:
            raise DatasheetError(f"{what}: {where!r} names no corner of {config['path']}")
        if netlist not in ("schematic", "configured", "layout"):
            raise DatasheetError(f"{what}: netlist {netlist!r} is none of schematic, configured, layout")
        values.setdefault(name, []).append((number(value, what), where, netlist))
    return values


def read_report(folder, config):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"{path} is missing: not a whole `signoff run` of {config['name']}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path} holds no verdict and figures")
    if report.get("name") not in (None, config["name"]):
        raise DatasheetError(f"{path} is the report of {report.get('name')}, not of {config['name']}")
    return report


def margin(row, value):
    bars = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars, default=0.0)


def read_printed(path):
    """Figures a bench printed as `name = number`; other lines are left alone."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        m = PRINTED.match(line)
        if m:
            found.setdefault(m.group(1).lower(), m.group(2))
    return found


class Run:
    """One configuration's whole `signoff run` (report.json), or one or more `signoff sim` out folders."""

    def __init__(self, config, folders, whole):
        self.config, self.folders, self.whole = config, list(folders), whole
        self.folder = self.folders[0] if self.folders else None
        self.report = read_report(self.folder, config) if whole else None
        self.values = {}
        for folder in self.folders:
            for name, found in read_values(folder, config).items():
                if name in self.values:
                    raise DatasheetError(f"row {name} is in more than one of {', '.join(map(str, self.folders))}")
                self.values[name] = found
        if self.report:
            self.check_report()

    def bench_folder(self, bench):
        return next((f / "spec" / bench for f in self.folders if (f / "spec" / bench).is_dir()), None)

    def ran(self, bench):
        """A whole run holds every bench that a row uses, a sim the benches it has folders for."""
        if bench not in self.config["benches"] or not self.folders:
            return False
        if self.whole:
            return any(row["bench"] == bench for row in self.config["rows"])
        return self.bench_folder(bench) is not None

    def check_report(self):
        for row in self.config["rows"]:
            figures = self.report["figures"]
            given = figures.get(f"spec.{row['name']}", figures.get(f"spec.{row['name']}.schematic"))
            found = self.values.get(row["name"], [])
            if given is None and not found:
                continue
            if given is None or not found:
                raise DatasheetError(f"{self.folder}: row {row['name']} is in only one of report.json and values.csv")
            worst = min(found, key=lambda one: margin(row, one[0]))[0]
            if not math.isclose(worst, float(given), rel_tol=1e-9, abs_tol=1e-12):
                raise DatasheetError(f"{self.folder}: row {row['name']} reads {given} in report.json "
                                     f"and {worst} in values.csv")

    def expected_corners(self, row):
        if row.get("corners"):
            return list(row["corners"])
        if row.get("samples"):
            return ["tt"] if "tt" in self.config["corners"] else self.config["corners"][:1]
        return list(self.config["corners"])

    def cells(self, row):
        """{corner: text} of the row's figures, or None where its bench did not run."""
        if not self.ran(row["bench"]):
            return None
        found = self.values.get(row["name"], [])
        if not found and not self.whole:
            return None
        if not found:
            raise DatasheetError(f"{self.config['name']}: row {row['name']} has no figure although bench "
                                 f"{row['bench']} is in {self.config['path']}")
        by_corner = {}
        for value, where, netlist in found:
            by_corner.setdefault(where.split()[0].rstrip(","), []).append((value, where))
        if self.whole:
            short = [corner for corner in self.expected_corners(row) if corner not in by_corner]
            if short:
                raise DatasheetError(f"{self.config['name']}: row {row['name']} has no figure at {', '.join(short)}")
        out = {corner: "not run" for corner in self.expected_corners(row)}
        for corner, pairs in by_corner.items():
            value, where = min(pairs, key=lambda one: margin(row, one[0]))
            statistic = re.search(r", (\S+) of (\d+) samples", where)
            samples = sum("sample" in w for _, w in pairs)
            if statistic:
                out[corner] = f"{value:.4g} ({statistic.group(1)} of {statistic.group(2)})"
            elif samples > 1:
                out[corner] = f"{value:.4g} (worst of {samples})"
            else:
                out[corner] = f"{value:.4g}"
        return out

    def state(self, row):
        found = self.values.get(row["name"], [])
        if not self.ran(row["bench"]) or not found:
            built = row["bench"] in self.config["benches"]
            word = "pending" if not built and is_pending(self.config, row) else "not run"
            return f"stretch, {word}" if row.get("stretch") else word
        word = "met" if all(margin(row, value) >= 0 for value, _, _ in found) else "missed"
        if word == "missed" and is_pending(self.config, row):
            word = "missed, pending"
        return f"stretch, {word}" if row.get("stretch") else word

    def source(self, row):
        found = self.values.get(row["name"], [])
        if not self.ran(row["bench"]) or not found:
            return "-"
        if row["bench"] in MODEL_BENCHES:
            return "model"
        bench = self.config["benches"][row["bench"]]
        words = []
        for netlist in dict.fromkeys(n for _, _, n in found):
            if netlist == "layout":
                words.append("extracted layout")
            elif netlist == "schematic":
                words.append("schematic and extracted layout" if self.config["drawn"] else "schematic")
            elif bench.get("cell"):
                words.append("extracted layout" if bench["cell"] in self.config["drawn"] else "schematic")
            else:
                words.append(NETLIST_FREE.get(row["bench"], "no netlist"))
        return ", ".join(dict.fromkeys(words))

    def printed(self, bench):
        """{point: {name: text}} from each run log of the bench, or None where it did not run."""
        if not self.ran(bench):
            return None
        folder = self.bench_folder(bench) or self.folder / "spec" / bench
        points = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
        if not points:
            raise DatasheetError(f"{folder} holds no run of bench {bench}")
        out = {}
        for point in points:
            # a deck bench's figures are printed by its post
            log = next((point / name for name in ("command.log", "post.log", "run.log")
                        if (point / name).is_file()), None)
            if log is None:
                raise DatasheetError(f"{point} holds no command.log, post.log or run.log")
            out[point.name] = read_printed(log)
        return out


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    return f"{row['statistic']} {text}" if row.get("statistic") else text


def unit_of(name):
    suffix = name.rsplit("_", 1)[-1].lower() if "_" in name else ""
    return UNITS.get(suffix, "")


def cell_text(text):
    return str(text).replace("|", "\\|")


def row_table(run, rows):
    corners = run.config["corners"]
    lines = ["| row | quantity | " + " | ".join(corners) + " | limit | unit | state | source |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    for row in rows:
        cells = run.cells(row)
        figures = [("not run" if cells is None else cells.get(corner, "-")) for corner in corners]
        lines.append("| " + " | ".join(cell_text(t) for t in [
            row["name"], row.get("about", ""), *figures, bound(row),
            row.get("unit") or unit_of(row["figure"]), run.state(row), run.source(row)]) + " |")
    return lines


def model_table(run):
    """Every figure the model benches printed, a column for each corner and one for each set of samples."""
    columns, table = [], {}
    for bench in MODEL_BENCHES:
        printed = run.printed(bench)
        if printed is None:
            for name in MODEL_FIGURES[bench]:
                table[(bench, name)] = None
            continue
        for point, figures in printed.items():
            corner, _, sample = point.partition("_sample_")
            # a mismatch sample runs the ramp alone: rows 6 and 7 ask SNDR at the nominal corners
            need = [n for n in MODEL_FIGURES[bench] if not (sample and n.startswith("sndr_"))]
            missing = [name for name in need if name not in figures]
            if missing:
                raise DatasheetError(f"bench {bench} at {point} printed no {', '.join(missing)}")
            column = f"{corner}, samples" if sample else corner
            if column not in columns:
                columns.append(column)
            for name, text in figures.items():
                if name.endswith("wall_s") or name not in MODEL_FIGURES[bench] and not NUMBER.fullmatch(text):
                    continue
                value = number(text, f"bench {bench} at {point}, {name}")
                table.setdefault((bench, name), {}).setdefault(column, []).append(value)
    order = sorted(columns, key=lambda c: (c.endswith("samples"), run.config["corners"].index(c.split(",")[0])
                                           if c.split(",")[0] in run.config["corners"] else 99))
    if not order:
        order = list(run.config["corners"])
    lines = ["| bench | figure | " + " | ".join(order) + " | unit |", "|---|---|" + "---|" * len(order) + "---|"]
    keys = []
    for bench in MODEL_BENCHES:
        keys += [(bench, name) for name in MODEL_FIGURES[bench]]
        keys += sorted(k for k in table if k[0] == bench and k not in keys and not k[1].startswith("param_"))
        keys += sorted(k for k in table if k[0] == bench and k not in keys)
    for bench, name in keys:
        found = table.get((bench, name))
        cells = []
        for column in order:
            if found is None:
                cells.append("not run")
                continue
            values = found.get(column)
            if not values:
                cells.append("-")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)})")
        lines.append(f"| {bench} | {name} | " + " | ".join(cells) + f" | {unit_of(name)} |")
    return lines


def one_figure(run, bench, name):
    """[(point, value)] of a figure that a bench printed; None where the bench did not run."""
    printed = run.printed(bench)
    if printed is None:
        return None
    found = [(point, number(figures[name], f"bench {bench} at {point}, {name}"))
             for point, figures in printed.items() if name in figures]
    if not found:
        raise DatasheetError(f"bench {bench} printed no {name}")
    return found


def span(found, unit):
    if found is None:
        return "not run"
    values = [value for _, value in found]
    low, high = min(values), max(values)
    return f"{low:.3g} {unit}" if math.isclose(low, high) else f"{low:.3g} to {high:.3g} {unit}"


def power_text(converter):
    row = next((r for r in converter.config["rows"] if r["name"] == "power"), None)
    if row is None:
        raise DatasheetError(f"{converter.config['path']} has no row power")
    cells = converter.cells(row)
    if cells is None:
        return "Row power (adc_power) is not in this run."
    where = ", ".join(f"{value} mW at {corner}" for corner, value in cells.items() if value not in ("-", "not run"))
    return (f"The analog total is row power (adc_power), {where} in this run ({converter.source(row)})."
            if where else "Row power (adc_power) is not in this run.")


def logic_power_text(converter):
    slow = one_figure(converter, "logic_flow", "logic_power_slow_uw")
    fast = one_figure(converter, "logic_flow", "logic_power_fast_uw")
    if slow is None:
        return "The calibration logic is not in adc_power's netlist, and its flow is not in this run."
    return (f"The calibration logic is not in adc_power's netlist. The flow's report_power on the routed logic, "
            f"with default switching activities and the 100 ns clock, gives {span(slow, 'uW')} at its slow "
            f"Liberty corner and {span(fast, 'uW')} at its fast one (logic_flow).")


DESIGN = """\
# Fritfold datasheet

Fritfold is a 6-bit, 10 MS/s analog-to-digital converter on SKY130 with a Gray-code
cascaded-folding core and no track-and-hold. Five absolute-value (fold) stages form a chain.
Comparator 1 reads the input and comparators 2 to 6 read the outputs of stages 1 to 5, one
comparator for each Gray bit. Each comparator is a cascoded preamplifier followed by a strongARM,
and comparator k strobes k - 1 stage delays after the rising clock edge. A max cell in each stage
forms the fold, and its rounding at the fold is corrected by localized positive feedback. At
power-up a calibration engine trims the fold points of stages 1 to 3 against three levels that
the instrument plays on the input. It then puts out the binary code decoded from the comparators'
Gray bits.

This page is generated by tools/datasheet.py from the run named under Figures, and is not edited
by hand.
"""

PINS = """\
## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog input | differential input x = v(inp) - v(inn) |
| iref | analog input | reference current |
| clk | input | conversion clock |
| rst_n | input | asynchronous reset, active low; calibration starts when it is released, at least 20 us after vdd and iref are up (Calibration) |
| code[5:0] | output | binary output code, changed on the falling edge of clk |
| valid | output | code holds a conversion |
| cal_done | output | calibration has finished |
| ref_sel[1:0] | output | level asked of the instrument: 0 the signal, 1 0 mV, 2 +200 mV, 3 +100 mV |
| range_flag[3:1] | output | the trim search of stage k ended at code 0 or 15 (held until reset) |
| vdd, vss | supply | analog and logic supply |

The core and the engine exchange the comparator decisions g1 to g6 and det, the trim codes of
stages 1 to 3 (4 bits each, offset binary), the half-step lines half1 to half3 and the detector
switches cal1 to cal3. These are not pins of the converter.
"""

CONDITIONS = """\
## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| input | x = v(inp) - v(inn), +-400 mV full scale (0.8 V p-p differential), 1.1 V common mode, each leg from 50 ohm |
| conversion clock | 10 MHz, 50% duty; the converter strobes on the rising edge, the logic reads on the falling edge |
| input timing | settled at the rising edge of clk and held until comparator 6 strobes, 29.3 ns after it at tt, 41.5 ns at ss (43.6 ns over mismatch samples) and 45.0 ns with fast transistors and high resistors and capacitors (model bench), since with no track-and-hold comparator k strobes k - 1 tap delays after the edge; the ramps of rows 1 and 2 step the input on the falling edge; an input stepped just after the rising edge misses row 1 (at ss, row 1's ramp stepped 2 ns after the rising edge gave 11 missing codes and codes up to 2 from ideal: adc_cal with its ramp moved, a scratch run) |
| reference current iref | 20 uA into the iref pin, **constant V/R**: a bandgap-like voltage over a res_high_po resistor of the width used in the converter (the benches use 1.2 V over W = 1 um, L = 182 um) |
| calibration levels | the instrument plays 0, +200 and +100 mV differential on the input, through the same 50 ohm, when ref_sel asks (1, 2, 3), within one cycle |

The fold points and trim steps are ratios of like resistors and copies of iref. They hold over the
resistor corners only with a reference of this kind. A fixed current would move the 200 mV folds
by 14% with the sheet resistance.

## Transfer

LSB = 12.5 mV, and code = floor((x + 400 mV) / 12.5 mV), clipped to 0..63. Beyond full scale the
code stays at 0 or 63. The output code is binary, decoded from the comparators' Gray bits.
"""

CALIBRATION = """\
## Calibration

Release rst_n at least 20 us after vdd and iref are up. After a 10 ns ramp of both, the bias
lines settle within 1 mV in about 3 us and the stage outputs in 7 to 9 us; the unit gates of the
trim DACs of stages 2 and 3 come last, 10.3, 11.3 and 9.6 us after vdd at tt, ss and ff, and
9.7 to 11.2 us at the crossed corners (adc_startup). Released sooner, the searches of stages 2
and 3 can end at their range ends and the converter misses row 1: released 1 us after the ramp at
ss, they end at codes 15 and 0 against 10 and 11 from a steady supply, and row 1's ramp on those
codes has 12 missing codes and codes up to 5 from ideal (row 1's segments with those codes, a
scratch run). Released 20 us after it, every corner finds the codes of a steady supply. The
calibration benches start from the settled operating point, which matches that wait.

Every register of the engine is clocked on the falling edge of clk, and g and det are read there,
half a period after the rising-edge strobe. The falling edges are counted from the release of
rst_n, F1 being the first falling edge after it.

| edge | action |
|---|---|
| F1, F2 | reset synchroniser |
| F3 | stage 1 set up: ref_sel = 1 (0 mV), detector on stage 1's pre-fold pair, trim1 = 8, half step on |
| F4, F5 | the level settles through 50 ohm and the switch closes |
| F6, F7, F8 | det read for trim1 bits 3, 2 and 1: a bit is kept when det = 1, and the next bit is set on the same edge |
| F9 | det read for trim1 bit 0; stage 2 set up: ref_sel = 2 (+200 mV), trim2 = 8, half step on |
| F12 to F15 | stage 2's four reads; stage 3 set up at F15 (ref_sel = 3, +100 mV) |
| F18 to F21 | stage 3's four reads; at F21 ref_sel returns to 0 and the switch and half steps go off |
| F22 | cal_done rises |
| F23 onward | g registered on each falling edge, code and valid one falling edge later (first valid code at F24) |

Each bit of the search is set on a falling edge, the detector strobes on the next rising edge, and
det is read on the falling edge after that. The first read of a stage comes three falling edges
after its set-up, which leaves 2.5 periods for the level to settle. During a stage's search its
half-step unit moves the detector input half a trim step against the direction in which the code
grows. The search then rounds instead of truncating, and the residual fold error is within half a
step. A search that ends at code 0 or 15 sets that stage's range_flag, and calibration still ends
at F22. The trim codes hold until the next reset.
"""


def blocks(converter):
    sign = span(one_figure(converter, "comp_offset", "sign_supply_ua"), "uA")
    return f"""\
## Blocks and currents

The currents are design sums of the cells at tt where no bench is named.

| block | count | current each | from |
|---|---|---|---|
| fold stage | 5 | about 475 uA | design sum |
| bias tree, with iref | 1 | 43 to 46 uA | operating points at tt, ss and ff |
| trim DAC of stage 1 | 1 | 2.1 uA | design sum |
| trim DACs of stages 2 and 3 | 2 | about 0.55 and 0.65 uA | design sums |
| comparator at 10 MHz | 6 | {sign} | the sign comparator in this run (comp_offset, every corner and sample); most of it is the preamplifier's 12.5 uA tail |
| calibration detector at 10 MHz | 1 | 5.0 to 13.1 uA, while calibrating | a scratch bench on the detector's schematic at tt, ss and ff ("Comparator, detector, calibration switch and strobe line: design notes", second-cut detector) |
"""


def figures_section(description, runs):
    converter, stage1 = runs
    lines = ["## Figures", ""]
    said = []
    for run in runs:
        if run.report:
            said.append(f"The run of {run.config['name']} ended SIGNOFF {run.report['verdict']}.")
        elif run.folders:
            said.append(f"The figures of {run.config['name']} are from `signoff sim`, which gives no verdict.")
        else:
            said.append(f"{run.config['name']} was not run.")
    lines += [f"The figures are from {description}. {' '.join(said)} Each row is shown at every corner "
              "of its configuration. A dash marks a corner at which the row is not stated, and a row with "
              "samples shows its worst sample or its statistic over the samples. A stretch row gates nothing. "
              "A row marked pending is on the project's pending list with its reason and best figure.", ""]
    drawn = " and ".join(sorted(converter.config["drawn"])) or "none"
    lines += ["| source | netlist |", "|---|---|",
              "| model | the real-number SystemVerilog model of the converter, run in Icarus on parameters that its bench measures on the schematic and extracted layout at the same corner and seed |",
              f"| schematic and extracted layout | a deck on the whole core: the xschem leaf cells netlisted with their junction areas, and the drawn cells ({drawn}) as extracted |",
              "| extracted layout | a command bench on the drawn stage 1 as extracted, with the other leaf cells of the bench from their schematics |",
              "| schematic | a command bench on a leaf cell that is not drawn |",
              "| RTL | the calibration engine in Icarus |",
              "| routed logic | the calibration engine's routed layout in the stock OpenROAD flow |",
              "",
              f"In {converter.config['name']} the drawn cells are simulated with their parallel fingers merged, "
              f"and in {stage1.config['name']} as signoff extracts them.", ""]
    rows = converter.config["rows"]
    lines += ["### Converter, locked rows", ""] + row_table(converter, [r for r in rows if r["locked"]]) + [""]
    lines += ["### Converter, project rows", ""] + row_table(converter, [r for r in rows if not r["locked"]]) + [""]
    lines += ["### Stage 1 as drawn", ""] + row_table(stage1, stage1.config["rows"]) + [""]
    lines += ["### Real-number model", "",
              "The model benches print these figures at each corner and over the mismatch samples, where "
              "a column of samples gives the least and the greatest value and their number. The figures "
              "named param_ are the parameters that the model bench measured on the transistor-level "
              "blocks at that corner or sample. Wall times are left out.", ""]
    lines += model_table(converter) + [""]
    return lines


SINE_FIGURES = ["sndr_ideal_db", "transistor_sndr_db", "model_sndr_db", "differing_conversions"]


def sine_section(folder, description):
    """adc_sine's record near 1 MHz at tt on transistors, the model on the same instants and an
    ideal quantizer, from the post log of a `make sine` run."""
    log = Path(folder) / "spec/adc_sine/tt/post.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing: run `make sine` (adc_sine at tt) first")
    found = read_printed(log)
    bits = [f"{who}_bit{b}_errors" for who in ("transistor", "model") for b in range(1, 7)]
    missing = [name for name in SINE_FIGURES + bits if name not in found]
    if missing:
        raise DatasheetError(f"{log} printed no {', '.join(missing)}")
    v = {name: number(found[name], f"adc_sine, {name}") for name in SINE_FIGURES + bits}
    gap = v["transistor_sndr_db"] - v["model_sndr_db"]
    side = "below" if gap > 0 else "above"
    lines = ["### Sine near 1 MHz: model and transistors", "",
             f"From {description}: 64 conversions of a 390 mV sine of 1.09375 MHz at tt, the transistors "
             "(schematic and extracted layout) against the model on the same instants, with the "
             "parameters that the same post measured, and an ideal quantizer there.", "",
             "| record | SNDR (dB) | " + " | ".join(f"bit {b} wrong" for b in range(1, 7)) + " |",
             "|---|---|" + "---|" * 6,
             "| ideal quantizer | " + f"{v['sndr_ideal_db']:.2f} | " + " | ".join("0" for _ in range(6)) + " |"]
    for who in ("transistor", "model"):
        lines.append(f"| {'transistors' if who == 'transistor' else 'model'} | {v[who + '_sndr_db']:.2f} | "
                     + " | ".join(f"{v[f'{who}_bit{b}_errors']:.0f}" for b in range(1, 7)) + " |")
    lines += ["", f"The model reads {abs(gap):.2f} dB {side} the transistors, and the codes differ on "
              f"{v['differing_conversions']:.0f} of 64 conversions. Both lose "
              f"{v['sndr_ideal_db'] - v['transistor_sndr_db']:.1f} dB or more to the ideal quantizer, most of it "
              "in the later Gray bits, as the stages' bandwidth rounds each fold (doc/model.md, speed). "
              "The model carries each stage as one pole and each kick from one input level, and decides "
              "without noise; the bit errors show where the two part.", ""]
    return lines


def write(description, runs, out, doc_folder, sine=None):
    lines = [DESIGN, PINS, CONDITIONS, CALIBRATION]
    lines += figures_section(description, runs)
    if sine is not None:
        lines += sine_section(*sine)
    converter = runs[0]
    lines += [blocks(converter), power_text(converter) + " " + logic_power_text(converter), ""]
    pictures = [name for name in PLOTS if (doc_folder / name).is_file()]
    if pictures:
        lines += ["## Plots", "", "Each plot names the run and the source it was drawn from, which need not be "
                  "the run of the tables above. They are drawn by tools/plots.py, and the layout by layout/png.py.", ""]
        lines += [f"![{name[:-4].replace('_', ' ')}]({name})" + "\n" for name in pictures]
    text = "\n".join(lines).rstrip() + "\n"
    text = re.sub(r"\n{3,}", "\n\n", text)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("description", help="the run: commit, date, machine")
    parser.add_argument("--runs", default=str(ROOT / "build/signoff"),
                        help="folder holding one `signoff run` folder for each configuration")
    parser.add_argument("--sim", action="append", default=[], metavar="NAME=DIR",
                        help="a `signoff sim --out DIR` folder of configuration NAME in place of a whole run; "
                        "may be given more than once")
    parser.add_argument("--config", action="append", metavar="TOML",
                        help="configurations, the converter's first (default: the project's two)")
    parser.add_argument("--sine", default=str(ROOT / "build/sine"),
                        help="the `make sine` run folder; 'none' leaves the section out")
    parser.add_argument("--sine-run", default="`make sine`", help="the sine run: commit, date, machine")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        configs = [load_config(c) for c in (args.config or CONFIGS)]
        if len(configs) != 2:
            raise DatasheetError("give the converter's configuration and stage 1's")
        sims = {}
        for item in args.sim:
            name, _, folder = item.partition("=")
            if not folder or name not in [c["name"] for c in configs]:
                raise DatasheetError(f"--sim takes NAME=DIR with NAME one of {', '.join(c['name'] for c in configs)}")
            sims.setdefault(name, []).append(Path(folder))
        runs = []
        for config in configs:
            if args.sim:
                folders = sims.get(config["name"], [])
                for folder in folders:
                    if not folder.is_dir():
                        raise DatasheetError(f"{folder} is not a folder")
                runs.append(Run(config, folders, whole=False))
            else:
                runs.append(Run(config, [Path(args.runs) / config["name"]], whole=True))
        out = Path(args.out)
        write(args.description, runs, out, ROOT / "doc",
              None if args.sine == "none" else (args.sine, args.sine_run))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
