import ast
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LISTS = {"stage": "fold_stage1", "trim": "trim_dac1", "trim2": "trim_dac2", "bias": "bias_tree"}


def generator_lists():
    tree = ast.parse((ROOT / "tools/mkheadroom.py").read_text())
    names = {"P": "pfet_01v8", "PL": "pfet_01v8_lvt", "N": "nfet_01v8", "NL": "nfet_01v8_lvt"}
    out = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and isinstance(node.targets[0], ast.Name) \
                and node.targets[0].id in LISTS:
            out[node.targets[0].id] = [(e.elts[0].value, names[e.elts[1].id]) for e in node.value.elts]
    return out


def schematic_devices(text):
    """Kit MOSFETs of an xschem schematic: name (lower case, no prefix) -> model."""
    pattern = r"^C \{sky130_fd_pr/([pn]fet)3_01v8(_lvt)?\.sym\}[^{]*\{name=(\w+)"
    return {m.group(3).lower(): f"{m.group(1)}_01v8{m.group(2) or ''}"
            for m in re.finditer(pattern, text, re.M)}


def missing(devices, listed):
    return [(d, model) for d, model in listed if devices.get(d[1:]) != model]


def test_every_listed_device_is_in_its_schematic():
    lists = generator_lists()
    assert set(lists) == set(LISTS)
    for key, cell in LISTS.items():
        devices = schematic_devices((ROOT / "cells" / f"{cell}.sch").read_text())
        assert not missing(devices, lists[key]), (cell, missing(devices, lists[key]))


def test_a_removed_device_is_caught():
    devices = schematic_devices((ROOT / "cells/fold_stage1.sch").read_text())
    assert missing(devices, [("xmpr", "pfet_01v8")]) == [("xmpr", "pfet_01v8")]
    assert missing(devices, [("xmxr", "pfet_01v8")]) == [("xmxr", "pfet_01v8")]

