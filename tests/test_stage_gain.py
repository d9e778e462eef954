from pathlib import Path

import numpy as np
import pytest

from fritfold import stage_gain as sg
from fritfold.wrdata import read_columns

CASES = Path(__file__).parent / "cases"


def stage1_output(x, slope=0.75, fold=0.0):
    return sg.V_R - slope * np.abs(x - fold)


def prefold(x, a_open=1.66, step=0.04, width=0.05):
    """v = a_open x + step tanh(v / width), solved by bisection: the loop gain at v = 0 is
    step / width, and on the arms the feedback is the constant step."""
    lo = a_open * x - 2 * abs(step)
    hi = a_open * x + 2 * abs(step)
    for _ in range(80):
        mid = (lo + hi) / 2
        low = mid - a_open * x - step * np.tanh(mid / width) < 0
        lo = np.where(low, mid, lo)
        hi = np.where(low, hi, mid)
    return (lo + hi) / 2


def test_ideal_stage1_gain_is_two():
    x = np.arange(-0.45, 0.4505, 1e-3)
    sl, sr, fold = sg.stage_fit(x, stage1_output(x, fold=0.002), 0.1, 0.4, "stage 1")
    assert sl == pytest.approx(0.75, abs=1e-9) and sr == pytest.approx(-0.75, abs=1e-9)
    assert fold == pytest.approx(0.002, abs=1e-9)
    gains, errors = sg.gain_figures((sl, sr), sg.V_R / sg.FULL_SCALE)
    assert gains == pytest.approx([2.0, 2.0], abs=1e-9)
    assert errors == pytest.approx([0.0, 0.0], abs=1e-6)


def test_low_slope_reads_as_gain_loss():
    x = np.arange(-0.45, 0.4505, 1e-3)
    sl, sr, _ = sg.stage_fit(x, stage1_output(x, slope=0.69), 0.1, 0.4, "stage 1")
    _, errors = sg.gain_figures((sl, sr), sg.V_R / sg.FULL_SCALE)
    assert errors == pytest.approx([-8.0, -8.0], abs=1e-6)


def test_rising_arms_are_no_fold():
    x = np.arange(-0.45, 0.4505, 1e-3)
    with pytest.raises(sg.StageGainError):
        sg.stage_fit(x, 0.75 * x, 0.1, 0.4, "stage 1")


def test_loop_gain_known():
    coarse = np.arange(-0.45, 0.4505, 1e-3)
    fine = np.arange(-4e-3, 6e-3 + 1e-8, 2e-5)
    for step, want in ((0.04, 0.8), (0.02, 0.4)):
        t, a_open, a_fold, x0 = sg.loop_gain(coarse, prefold(coarse, step=step),
                                             fine, prefold(fine, step=step))
        assert t == pytest.approx(want, abs=0.01)
        assert a_open == pytest.approx(1.66, rel=0.01)
        assert a_fold == pytest.approx(1.66 / (1 - want), rel=0.03)
        assert x0 == pytest.approx(0.0, abs=1e-6)


def test_negative_feedback_reads_negative():
    coarse = np.arange(-0.45, 0.4505, 1e-3)
    fine = np.arange(-4e-3, 6e-3 + 1e-8, 2e-5)
    t, *_ = sg.loop_gain(coarse, prefold(coarse, step=-0.02), fine, prefold(fine, step=-0.02))
    assert t == pytest.approx(-0.4, abs=0.01)


def test_no_balance_point_fails():
    fine = np.arange(-4e-3, 6e-3 + 1e-8, 2e-5)
    with pytest.raises(sg.StageGainError):
        sg.fold_gain(fine, 1.66 * (fine + 0.01))


def test_jumping_balance_fails():
    fine = np.arange(-4e-3, 6e-3 + 1e-8, 2e-5)
    with pytest.raises(sg.StageGainError):
        sg.fold_gain(fine, np.sin(2000 * fine))


def test_winner_is_the_lower_gate():
    row = {"pa": 0.30, "pb": 0.90, "m": 0.70, "fa": 0.20, "fb": 0.50}
    assert sg.winner_vsd(row, "pa", "pb", "m", "fa", "fb") == pytest.approx(0.50)
    row.update(pa=0.95)
    assert sg.winner_vsd(row, "pa", "pb", "m", "fa", "fb") == pytest.approx(0.20)


def test_missing_sweep_point_fails():
    w = {"x": np.arange(0.0, 0.1, 1e-3)}
    with pytest.raises(sg.StageGainError):
        sg.row_at(w, 0.4, 1e-3)


def test_garbled_waveform_fails():
    with pytest.raises(sg.StageGainError):
        read_columns(CASES / "stage_gain_garbled.dat", ("time",) + sg.COLUMNS, sg.StageGainError)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(sg.StageGainError):
        read_columns(tmp_path / "none.dat", ("time",) + sg.COLUMNS, sg.StageGainError)


def test_short_transient_fails():
    w = {name: np.zeros(10) for name in sg.COLUMNS}
    w["time"] = np.linspace(0, 1e-6, 10)
    with pytest.raises(sg.StageGainError):
        sg.resample(w)


def test_decks_hold_the_loads_and_codes():
    text = sg.sweep_deck(1.8, "header.spice", ["cells.spice"])
    assert text.count(" comparator\n") == 4 + 2 + 2 + 4 + 4
    assert text.count(" fold_stage\n") == 2 + 1 + 1 + 2 + 2
    assert "xtrim3c hic loc loc loc loc c2c vbpc" in text
    assert "xtrim3d lod lod lod lod lod c2d vbpd" in text
    assert "xtrim3e hie hie hie hie loe c2e vbpe" in text
    assert "xtrim2a loa loa loa loa loa c1a vbpa" in text
    assert "xtrim2b hib hib hib hib lob c1b vbpb" in text
    assert "xtrim2c hic loc loc loc loc c1c vbpc" in text


def stage2_output(x2, fold):
    return sg.V_R - np.abs(x2 - fold)


def test_trim2_reach_known():
    x2 = np.arange(-0.15, 0.15 + 1e-9, 5e-4)
    got = dict((n, v) for n, v, _ in sg.trim2_reach(
        x2, {0: stage2_output(x2, 0.029), 15: stage2_output(x2, -0.022)}, 0.001))
    assert got["trim2_shift_code0_mv"] == pytest.approx(28.0, abs=1e-6)
    assert got["trim2_shift_code15_mv"] == pytest.approx(-23.0, abs=1e-6)
    assert got["trim2_step_mv"] == pytest.approx(51.0 / 15, abs=1e-6)
    assert got["trim2_reach_mv"] == pytest.approx(23.0, abs=1e-6)
    assert got["trim2_half_span_mv"] == pytest.approx(25.5, abs=1e-6)
    # the other way round: the smaller end is still the reach
    got = dict((n, v) for n, v, _ in sg.trim2_reach(
        x2, {0: stage2_output(x2, -0.020), 15: stage2_output(x2, 0.030)}, 0.0))
    assert got["trim2_reach_mv"] == pytest.approx(20.0, abs=1e-6)


def test_trim2_one_sided_fails():
    x2 = np.arange(-0.15, 0.15 + 1e-9, 5e-4)
    with pytest.raises(sg.StageGainError, match="same way"):
        sg.trim2_reach(x2, {0: stage2_output(x2, 0.01), 15: stage2_output(x2, 0.02)}, 0.0)


def test_trim3_reach_known():
    x3 = np.arange(-0.15, 0.15 + 1e-9, 5e-4)
    got = dict((n, v) for n, v, _ in sg.trim_reach(
        3, x3, {0: stage2_output(x3, -0.031), 15: stage2_output(x3, 0.032)}, 0.001))
    assert got["trim3_shift_code0_mv"] == pytest.approx(-32.0, abs=1e-6)
    assert got["trim3_shift_code15_mv"] == pytest.approx(31.0, abs=1e-6)
    assert got["trim3_step_mv"] == pytest.approx(63.0 / 15, abs=1e-6)
    assert got["trim3_reach_mv"] == pytest.approx(31.0, abs=1e-6)
    assert got["trim3_half_span_mv"] == pytest.approx(31.5, abs=1e-6)
