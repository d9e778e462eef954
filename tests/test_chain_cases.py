import numpy as np
import pytest

from fritfold.chain import Chain, LSB


def test_ideal_chain_is_ideal():
    d = Chain().dnl()
    assert np.max(np.abs(d)) < 0.01


def test_ideal_chain_thresholds_fall_on_the_grid():
    t, _ = Chain().thresholds()
    assert np.allclose(t, -0.3875 + LSB * np.arange(63), atol=2e-6)


def test_shared_gain_error_costs_half_an_lsb():
    """Every stage 2% low, trims 2 and 3 set at +200 and +100 mV: bins beside zero shrink."""
    ch = Chain(gains=[1.96] * 5).calibrate()
    u = ch.residues(np.array([0.0]))[:, 0]
    assert u[5] == pytest.approx(0.430, abs=0.002)
    d = ch.dnl()
    # codes 31 and 32 border x = 0
    assert d[30] == pytest.approx(-0.525, abs=0.01)
    assert d[31] == pytest.approx(-0.525, abs=0.01)
    assert np.max(np.abs(d)) < 0.8          # within row 6 alone, with 0.27 LSB left


def test_gain_error_in_both_directions_is_seen():
    lo = Chain(gains=[1.96] * 5).calibrate().dnl()
    hi = Chain(gains=[2.04] * 5).calibrate().dnl()
    assert np.min(lo) < -0.5
    assert np.max(hi) > 0.3


def test_stage1_fold_error_doubles_below_zero():
    """Stage 1's fold at +4.2 mV, CMP1 at -2 mV; trims 2, 3 set at positive levels."""
    ch = Chain(folds=[0.0042 / 0.4, 0, 0, 0, 0], comps=[0.002 / 0.4, 0, 0, 0, 0, 0]).calibrate()
    t, _ = ch.thresholds()
    # the bin between the threshold that should sit at -12.5 mV and CMP1's at -2 mV
    below = t[(t > -0.02) & (t < 0)]
    width = np.diff(below).min() if len(below) > 1 else None
    assert width == pytest.approx(0.0021, abs=0.0002)
    assert np.min(ch.dnl()) == pytest.approx(-0.83, abs=0.02)
