import re
import shutil
import subprocess
from pathlib import Path

import pytest

from fritfold import comp_offset as co
from fritfold import detector_ramp

VDD = 1.8
DELAY_NS = 4.0
OFFSETS_MV = {"Xs": 1.55, "Xl": -3.05, "Xm": 0.45, "Xh": 4.05, "Xd": -2.55, "Xk": 0.0}
# the deck reports each offset halfway between the last input read 0 and the first read 1
EXPECTED_MV = {"sign": 1.5, "low": -3.1, "mid": 0.5, "high": 4.1, "detector_alone": -2.5}
NAMES = ("sign", "low", "mid", "high", "detector_alone")


# each comparator stub samples sign(v(inp) - v(inn) - off) on clk's rising edge and shows it
# delay_ns later; stage 1's stub gives its pre-fold pair 0.66 V -+ (10 mV + 2 x), the switch stub
# is 1 kohm when on, and the strobe line's stub passes the clock to every tap
def stubs(delay_ns, detector_off="0"):
    return f"""
.param vdd={VDD}
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bx x vgnd v = v(a, vgnd)
.ends
.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
bx x vgnd v = v(a, vgnd)
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
by y vgnd v = v(vpwr, a)
.ends
.subckt sky130_fd_pr__res_high_po a b body w=1 l=1 mult=1
r1 a b {{2000*l/w}}
.ends
.subckt bias_tree iref vbn vbnc vbp vbpc vdd vss
r1 iref vss 10k
vn vbn vss 0.6
vnc vbnc vss 0.9
vp vbp vss 1.2
vpc vbpc vss 0.9
.ends
.subckt fold_stage1 inp inn out fref v1 v2 c vbn vbnc vbp vbpc vdd vss
b1 v1 vss v = 0.65 - 2*v(inp, inn)
b2 v2 vss v = 0.67 + 2*v(inp, inn)
vo out vss 1.0
vf fref vss 1.0
.ends
.subckt fold_stage inp inn out fref v1 v2 c vbn vbnc vbp vbpc vdd vss
v1 v1 vss 0.5
v2 v2 vss 0.5
vo out vss 1.0
vf fref vss 1.0
.ends
.subckt trim_dac1 t3 t2 t1 t0 half ioutp ioutn vbp vbpc vdd vss
r1 ioutp ioutn 1e12
.ends
.subckt trim_dac2 t3 t2 t1 t0 half iout vbp vdd vss
r1 iout vss 1e12
.ends
.subckt trim_dac3 t3 t2 t1 t0 half iout vbp vdd vss
r1 iout vss 1e12
.ends
.subckt cal_switch a b en enb outp outn vdd vss
ba a outp i = v(en, vss) > 0.9 ? (v(a) - v(outp))/1k : (v(a) - v(outp))*1e-12
bb b outn i = v(en, vss) > 0.9 ? (v(b) - v(outn))/1k : (v(b) - v(outn))*1e-12
.ends
.subckt strobe_delay clk vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd vss
bd sdet vss v = v(clk, vss)
b1 s1 vss v = v(clk, vss)
b2 s2 vss v = v(clk, vss)
b3 s3 vss v = v(clk, vss)
b4 s4 vss v = v(clk, vss)
b5 s5 vss v = v(clk, vss)
b6 s6 vss v = v(clk, vss)
.ends
.subckt ideal_latch inp inn clk q qb vdd vss off=0
bd d vss v = (v(inp) - v(inn) - off > 0) ? {VDD} : 0
abr [d clk] [dd dclk] toDigital
adff dd dclk null null dq dqb dff
abk [dq dqb] [q qb] toAnalog
.model toDigital adc_bridge(in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay={delay_ns}n set_delay=1n reset_delay=1n rise_delay=1p fall_delay=1p)
.model toAnalog dac_bridge(out_low=0 out_high={VDD} t_rise=0.1n t_fall=0.1n)
.ends
.subckt comparator inp inn clk vbn q qb vdd vss off=0
x1 inp inn clk q qb vdd vss ideal_latch off={{off}}
.ends
.subckt detector inp inn clk q qb vdd vss off={detector_off}
x1 inp inn clk q qb vdd vss ideal_latch off={{off}}
.ends
"""


def run_deck(tmp_path, offsets_mv, delay_ns=DELAY_NS, cm_det=0.65):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "stubs.spice").write_text(stubs(delay_ns))
    text = co.deck_text(co.OFFSET_DECK, [tmp_path / "stubs.spice"], {"cm_det": cm_det})
    for name, off in offsets_mv.items():
        text, n = re.subn(rf"(?m)^({name}\s.*\s(comparator|detector))\s*$",
                          rf"\1 off={off}m", text)
        assert n == 1, f"instance {name} not found in the deck"
    deck = tmp_path / "comp_offset.sp"
    deck.write_text(text)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True, timeout=600)
    return r, co.figures(r.stdout)


def test_known_offsets_and_delay(tmp_path):
    r, figures = run_deck(tmp_path, OFFSETS_MV)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert "ERROR" not in r.stdout
    for name, expected in EXPECTED_MV.items():
        assert figures[f"{name}_offset_mv"] == pytest.approx(expected, abs=0.01), name
    for name in NAMES:
        assert figures[f"{name}_decision_ns"] == pytest.approx(DELAY_NS, abs=0.3), name
        assert figures[f"{name}_late_1mv"] == 0


def test_late_decisions_are_flagged(tmp_path):
    # decisions shown 60 ns after the strobe: after the engine's read on the falling edge
    r, figures = run_deck(tmp_path, OFFSETS_MV, delay_ns=60.0)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    for name in NAMES:
        assert figures[f"{name}_late_1mv"] == 1
        assert f"{name}_decision_ns" not in figures


def test_comparator_that_never_flips_gives_no_figure(tmp_path):
    r, figures = run_deck(tmp_path, dict(OFFSETS_MV, Xl=50.0))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert "comparator low still reads 0" in r.stdout
    assert re.search(r"^void_comparators: low\s*$", r.stdout, re.M)
    for name in ("offset_mv", "decision_ns", "late_1mv"):
        assert f"low_{name}" not in figures
    assert figures["sign_offset_mv"] == pytest.approx(EXPECTED_MV["sign"], abs=0.01)
    assert figures["detector_alone_offset_mv"] == pytest.approx(EXPECTED_MV["detector_alone"],
                                                                abs=0.01)


def test_comparator_above_the_ramp_gives_no_figure(tmp_path):
    r, figures = run_deck(tmp_path, dict(OFFSETS_MV, Xd=-20.0))
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert "comparator det read 1 at the first step" in r.stdout
    assert "detector_alone_offset_mv" not in figures
    assert figures["high_offset_mv"] == pytest.approx(EXPECTED_MV["high"], abs=0.01)


def stub_env(tmp_path, monkeypatch, netlist_text):
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


@pytest.mark.parametrize("off_mv", [1.37, -2.61])
def test_command_finds_the_detector_threshold_in_circuit(tmp_path, monkeypatch, capsys, off_mv):
    stub_env(tmp_path, monkeypatch, stubs(DELAY_NS, f"{off_mv}m"))
    assert co.main() == 0
    out = capsys.readouterr().out
    figures = co.figures(out)
    assert figures["prefold_mid_v"] == pytest.approx(0.66, abs=1e-6)
    assert figures["prefold_diff_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["prefold_null_mv"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["prefold_gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["detector_cm_v"] == pytest.approx(0.66, abs=1e-6)
    # the fine ramp's step is 0.5 mV, and the threshold lies halfway between two reads
    assert figures["detector_offset_mv"] == pytest.approx(off_mv, abs=0.26)
    assert figures["detector_band_mv"] == pytest.approx(0.5, abs=0.01)
    # the fine ramp's lead read lies 4 mV of bus difference below its counted ones, and the
    # ramp ends at its first 1
    at, bus, det = detector_ramp.reads(detector_ramp.read(tmp_path / "detector_fine.dat"), VDD,
                                       co.PERIOD_S)
    assert bus[1] - bus[0] == pytest.approx(4.5e-3, abs=0.05e-3)
    assert bus[2] - bus[1] == pytest.approx(0.5e-3, abs=0.05e-3)
    assert det[0] == 0 and det[-1] == 1 and det[:-1].sum() == 0
    # no kick in the stubs: the static pre-fold difference at the threshold is the same
    assert figures["detector_static_offset_mv"] == pytest.approx(off_mv, abs=0.26)
    assert figures["detector_alone_offset_mv"] == pytest.approx(off_mv, abs=0.11)
    assert figures["sign_offset_mv"] == pytest.approx(0.0, abs=0.2)
    assert "void_comparators: none" in out


def test_command_fails_on_a_detector_beyond_the_ramp(tmp_path, monkeypatch, capsys):
    stub_env(tmp_path, monkeypatch, stubs(DELAY_NS, "25m"))
    assert co.main() == 1
    assert "detector: det reads 0" in capsys.readouterr().err


def test_command_fails_on_a_dead_stage(tmp_path, monkeypatch, capsys):
    stub_env(tmp_path, monkeypatch, stubs(DELAY_NS).replace("2*v(inp, inn)", "0*v(inp, inn)"))
    assert co.main() == 1
    assert "pre-fold null was not found" in capsys.readouterr().err


def test_command_without_a_cell_fails(tmp_path, monkeypatch):
    stub_env(tmp_path, monkeypatch, stubs(DELAY_NS).replace(".subckt detector", ".subckt other"))
    monkeypatch.chdir(tmp_path)
    assert co.main() == 1


def test_garbled_figures_fail():
    with pytest.raises(co.BenchError, match="not a number"):
        co.figures("sign_offset_mv = 1.5x\n")
    with pytest.raises(co.BenchError, match="twice"):
        co.figures("a = 1\na = 2\n")
