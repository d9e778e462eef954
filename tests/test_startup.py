from pathlib import Path

import numpy as np
import pytest

from fritfold import startup as su
from fritfold.wrdata import read_columns

CASES = Path(__file__).parent / "cases"
VDD = 1.8
TPER = 100e-9
DT = 1e-9


def hold(release, tails=None, ramp=True, kick=0.0, length=None):
    """A hold record: clk rising at 50 ns + k 100 ns, vdd up in 10 ns (or steady), rst_n released
    at `release`; each node at 0.5 V plus tails[node] = (amplitude V, time constant s), and a
    kick of `kick` V 20 ns after each rising edge."""
    t = np.arange(0, (length or release + 500e-9), DT)
    phase = np.mod(t - 50e-9, TPER)
    w = {"time": t, "clk": np.where(phase < TPER / 2, VDD, 0.0),
         "vsup": np.clip(t / 10e-9, 0, 1) * VDD if ramp else np.full_like(t, VDD),
         "rstn": np.where(t < release, 0.0, VDD)}
    kicks = np.where((phase > 20e-9) & (phase < 25e-9), kick, 0.0)
    for n in su.NODES:
        amp, tau = (tails or {}).get(n, (0.0, 1.0))
        w[n] = 0.5 + amp * np.exp(-t / tau) + kicks
    return w


STEADY = hold(320e-9, ramp=False)


def test_known_settling_time():
    # 50 mV decaying with 1 us reaches 1 mV at 1 us ln 50 = 3.91 us; read before each edge
    f, unsettled = su.hold_figures(hold(10e-6, {"vt2": (0.05, 1e-6)}), STEADY, VDD)
    assert unsettled == []
    assert f["settle_us_trim"] == pytest.approx(3.91, abs=0.11)
    assert f["settle_us"] == pytest.approx(3.91, abs=0.11)
    assert f["settle_us_bias"] < 0.1
    assert f["wait_us"] == pytest.approx(10 - 0.0099, abs=0.002)


def test_twice_the_time_constant_twice_the_time():
    a, _ = su.hold_figures(hold(20e-6, {"u3": (0.05, 1e-6)}), STEADY, VDD)
    b, _ = su.hold_figures(hold(20e-6, {"u3": (0.05, 2e-6)}), STEADY, VDD)
    assert b["settle_us_chain"] / a["settle_us_chain"] == pytest.approx(2.0, rel=0.05)


def test_a_node_coming_from_below_settles_as_from_above():
    a, _ = su.hold_figures(hold(10e-6, {"vbp": (0.05, 1e-6)}), STEADY, VDD)
    b, _ = su.hold_figures(hold(10e-6, {"vbp": (-0.05, 1e-6)}), STEADY, VDD)
    assert a["settle_us_bias"] == pytest.approx(b["settle_us_bias"], abs=1e-6)
    assert a["settle_us_bias"] == pytest.approx(3.91, abs=0.11)


@pytest.mark.parametrize("slow,fast", [("c1", "p2"), ("p2", "c1")])
def test_the_slowest_node_sets_the_time_in_either_group(slow, fast):
    f, _ = su.hold_figures(hold(20e-6, {slow: (0.05, 2e-6), fast: (0.05, 1e-6)}), STEADY, VDD)
    assert f["settle_us"] == pytest.approx(7.82, abs=0.11)


def test_kicks_between_reads_do_not_count():
    f, _ = su.hold_figures(hold(5e-6, kick=0.05), STEADY, VDD)
    assert f["settle_us"] < 0.1


def test_offset_from_the_steady_start_is_measured():
    steady = hold(320e-9, ramp=False)
    steady["c5"] = steady["c5"] + 0.004
    f, unsettled = su.hold_figures(hold(5e-6), steady, VDD)
    assert unsettled == ["c5"]
    assert f["left_mv_chain"] == pytest.approx(4.0, abs=0.01)
    assert f["settle_us_chain"] == pytest.approx(f["wait_us"], abs=1e-9)
    assert f["unsettled_nodes"] == 1


def test_a_node_still_moving_at_the_release_is_unsettled():
    f, unsettled = su.hold_figures(hold(3e-6, {"vt3": (0.05, 1e-6)}), STEADY, VDD)
    assert unsettled == ["vt3"]
    assert f["settle_us_trim"] == pytest.approx(f["wait_us"], abs=1e-9)
    # the last read, 1 ns before the edge at 2.95 us
    assert f["left_mv_trim"] == pytest.approx(50 * np.exp(-2.949), rel=0.01)


def test_two_releases_fail():
    w = hold(3e-6)
    w["rstn"] = np.where((w["time"] > 1e-6) & (w["time"] < 1.5e-6), VDD, w["rstn"])
    with pytest.raises(su.StartupError, match="released 2 times"):
        su.hold_figures(w, STEADY, VDD)


def test_a_supply_that_never_comes_up_fails():
    w = hold(2e-6)
    w["vsup"] = w["vsup"] * 0.9
    with pytest.raises(su.StartupError, match="99%"):
        su.hold_figures(w, STEADY, VDD)


@pytest.mark.parametrize("name", ["startup_hold_garbled.dat", "startup_hold_missing_column.dat"])
def test_garbled_or_short_hold_records_fail(name):
    with pytest.raises(su.StartupError):
        read_columns(CASES / name, su.HOLD_COLUMNS, su.StartupError)


def test_variant_sets_the_wait_and_paths(tmp_path):
    (tmp_path / "cosim42").write_text("image")
    (tmp_path / "cells.spice").write_text("* cells")
    text = (CASES / "startup_run.sp").read_text()
    out = su.variant(text, tmp_path, 1e-6)
    assert " twait=1e-06\n" in out and "twait=20u" not in out
    assert out.count("alter @v") == 2
    assert f'sim_args=["{(tmp_path / "cosim42").resolve()}"]' in out
    assert f".include {(tmp_path / 'cells.spice').resolve()}\n" in out
    steady = su.variant(text, tmp_path, 310e-9, ramp=False)
    assert "alter @v" not in steady and " twait=3.1e-07\n" in steady


@pytest.mark.parametrize("cut,match", [("twait=20u", "twait"), ("alter @vbg[pwl] = [ 0 0 $&c_tsup 1.2 ]\n", "alter"),
                                       ('sim_args=["./cosim42"]', "engine")])
def test_variant_fails_on_a_deck_it_cannot_edit(tmp_path, cut, match):
    (tmp_path / "cosim42").write_text("image")
    (tmp_path / "cells.spice").write_text("* cells")
    text = (CASES / "startup_run.sp").read_text().replace(cut, "")
    with pytest.raises(su.StartupError, match=match):
        su.variant(text, tmp_path, 1e-6)
