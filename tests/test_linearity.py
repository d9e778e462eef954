import numpy as np
import pytest

from fritfold.linearity import LSB_V, LinearityError, ideal_code, ramp_figures, sndr_db

STEP = LSB_V / 16
X = -0.41 + STEP / 3 + STEP * np.arange(1050)


def test_ideal_ramp_has_no_error():
    r = ramp_figures(X, ideal_code(X))
    assert r["missing_codes"] == 0
    assert r["dnl_max_lsb"] < 0.07
    assert r["inl_max_lsb"] < 0.07


def test_a_wide_code_and_its_neighbour():
    codes = ideal_code(X)
    # code 20 takes 0.6 LSB of code 21
    codes = np.where((codes == 21) & (X < -0.4 + 21 * LSB_V + 0.6 * LSB_V), 20, codes)
    r = ramp_figures(X, codes)
    assert r["dnl"][19] == pytest.approx(0.6, abs=0.08)
    assert r["dnl"][20] == pytest.approx(-0.6, abs=0.08)
    assert r["dnl_max_lsb"] == pytest.approx(0.6, abs=0.08)
    assert r["inl_max_lsb"] == pytest.approx(0.6, abs=0.08)


def test_missing_code_counts_and_reads_minus_one():
    codes = ideal_code(X)
    codes = np.where(codes == 40, 41, codes)
    r = ramp_figures(X, codes)
    assert r["missing_codes"] == 1
    assert r["dnl"][39] == pytest.approx(-1.0)
    assert r["dnl"][40] == pytest.approx(1.0, abs=0.1)


def test_inl_is_terminal_based_so_a_gain_error_reads_none():
    codes = ideal_code(X * 0.97)
    r = ramp_figures(X, codes)
    assert r["inl_max_lsb"] < 0.1


def test_bow_reads_as_inl_of_its_size():
    bow = 0.02 * (1 - (X / 0.4) ** 2)          # 1.6 LSB at mid-scale
    r = ramp_figures(X, ideal_code(X + bow))
    assert r["inl_max_lsb"] == pytest.approx(1.6, abs=0.15)


def test_short_or_garbled_ramps_fail():
    with pytest.raises(LinearityError):
        ramp_figures(X[:500], ideal_code(X[:500]))
    with pytest.raises(LinearityError):
        ramp_figures(X[::-1], ideal_code(X[::-1]))
    with pytest.raises(LinearityError):
        ramp_figures(X * 2, ideal_code(X))
    with pytest.raises(LinearityError):
        ramp_figures(X, ideal_code(X) + 64)


def test_sndr_of_an_ideal_quantizer_and_of_a_sine_with_noise():
    n, cycles = 1024, 101
    x = 0.39 * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    assert sndr_db(ideal_code(x), cycles) == pytest.approx(37.5, abs=0.6)
    rng = np.random.default_rng(1)
    noisy = x + rng.normal(0, 0.39 / np.sqrt(2) / 10 ** (20 / 20), n)
    assert sndr_db(noisy, cycles) == pytest.approx(20, abs=0.5)


def test_sndr_needs_a_coherent_record():
    x = np.sin(2 * np.pi * 100 * np.arange(1024) / 1024)
    with pytest.raises(LinearityError):
        sndr_db(x, 100)
    with pytest.raises(LinearityError):
        sndr_db(x[:4], 1)
