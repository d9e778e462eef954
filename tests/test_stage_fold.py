from pathlib import Path

import pytest

from fritfold.stage_fold import BenchError, uncorrected

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines()
            if line[:1] in "XC" and len(line.split()) > 4}


def test_schematic_feedback_drains_go_to_vss():
    out = uncorrected((CASES / "stage1_schematic_maxpair.spice").read_text())
    assert ".subckt fold_stage1_nofb " in out
    d = devices(out)
    assert d["XMX1"][:3] == ["vss", "v1", "m"]
    assert d["XMX2"][:3] == ["vss", "v2", "m"]
    assert d["XMS1"][0] == "f1" and d["XMG1"][2] == "f1" and d["XMG2"][2] == "f2"
    assert "+ mult=1 m=1" in out


def test_extracted_fingers_either_way_round():
    out = uncorrected((CASES / "stage1_extracted_maxpair.spice").read_text())
    d = devices(out)
    assert d["X6"][:3] == ["m", "v1", "vss"]
    assert d["X20"][:3] == ["vss", "v1", "m"]
    assert d["X12"][:3] == ["vss", "v2", "m"]
    assert d["X22"][0] == "f1" and d["X30"][0] == "f2"
    assert "Cw74 f1 f2 3.79653e-14" in out


def test_missing_side_fails():
    text = (CASES / "stage1_extracted_maxpair.spice").read_text()
    with pytest.raises(BenchError):
        uncorrected(text.replace("X12 f2 v2", "X12 vss v2"))


def test_pmos_on_f1_with_a_foreign_gate_fails():
    text = (CASES / "stage1_extracted_maxpair.spice").read_text()
    with pytest.raises(BenchError):
        uncorrected(text.replace("X20 f1 v1", "X20 f1 c"))


def test_no_stage_fails():
    with pytest.raises(BenchError):
        uncorrected("* empty\n")
