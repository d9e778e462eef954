import numpy as np
import pytest

from fritfold.foldfit import fold_fit


def bumped_abs(x, offset=0.0, level=0.0, gain=1.0, bump=0.0, width=0.01):
    """gain * |x - offset| + level, plus a triangular bump of height `bump` within +-width of
    the fold: the arms are exact lines, so the fit's answers are known exactly."""
    u = np.abs(x - offset)
    return gain * u + level + bump * np.clip(1 - u / width, 0, None)


def triangle(n=401, span=0.2):
    up = np.linspace(-span, span, n)
    return np.concatenate([up, up[-2::-1]])


def test_offset_and_rounding_known():
    x = np.linspace(-0.2, 0.2, 401)
    d = bumped_abs(x, offset=0.003, level=0.15, bump=0.025)
    f = fold_fit(x, d, window=0.02)
    assert f.x_fold == pytest.approx(0.003, abs=1e-9)
    assert f.d_line == pytest.approx(0.15, abs=1e-9)
    assert f.fold_error == pytest.approx(0.025, abs=1e-9)
    assert f.slope_left == pytest.approx(-1.0, abs=1e-9)
    assert f.slope_right == pytest.approx(1.0, abs=1e-9)
    assert f.hysteresis is None          # a one-way sweep has no hysteresis


def test_factor_of_two_is_seen():
    x = np.linspace(-0.2, 0.2, 401)
    f1 = fold_fit(x, bumped_abs(x, bump=0.004), window=0.02)
    f2 = fold_fit(x, bumped_abs(x, gain=2.0, bump=0.008), window=0.02)
    assert f1.fold_error == pytest.approx(0.004, abs=1e-9)
    assert f2.fold_error == pytest.approx(0.008, abs=1e-9)
    assert f2.slope_right == pytest.approx(2.0, abs=1e-9)


def test_swapped_sign_is_seen():
    # the min-select polarity d = -V_R (2|u| - 1): an inverted fold with a rounding that pulls
    # the fold down gives a negative error, and a negative offset gives a negative fold point
    x = np.linspace(-0.2, 0.2, 401)
    d = -bumped_abs(x, offset=-0.005, level=-0.15, bump=0.003)
    f = fold_fit(x, d, window=0.02)
    assert f.x_fold == pytest.approx(-0.005, abs=1e-9)
    assert f.d_line == pytest.approx(0.15, abs=1e-9)
    assert f.fold_error == pytest.approx(-0.003, abs=1e-9)
    assert f.slope_left == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("down_first", [False, True])
@pytest.mark.parametrize("a,b", [(0.001, -0.0015), (-0.0015, 0.001)])
def test_hysteresis_picks_largest_in_both_orders(down_first, a, b):
    x = triangle()
    n = len(x) // 2 + 1
    d = bumped_abs(x, level=0.1)
    # the down leg differs from the up leg by a at x = -0.1 and by b at x = +0.1
    err = a * np.clip(1 - np.abs(x + 0.1) / 0.02, 0, None) + b * np.clip(1 - np.abs(x - 0.1) / 0.02, 0, None)
    d[n:] += err[n:]
    if down_first:
        x, d = x[::-1].copy(), d[::-1].copy()
    f = fold_fit(x, d, window=0.02)
    assert f.hysteresis == pytest.approx(max(abs(a), abs(b)), abs=1e-6)
    assert f.x_fold == pytest.approx(0.0, abs=1e-3)


def test_hysteresis_on_unequal_grids():
    up = np.linspace(-0.2, 0.2, 201)
    down = np.linspace(0.2, -0.2, 157)
    x = np.concatenate([up, down[1:]])
    d = np.concatenate([bumped_abs(up), bumped_abs(down[1:]) + 0.0007])
    f = fold_fit(x, d, window=0.02)
    assert f.hysteresis == pytest.approx(0.0007, abs=1e-9)
    # unequal counts on the window's edges tilt the shifted leg's weight a little
    assert f.x_fold == pytest.approx(0.0, abs=1e-4)


def test_fold_error_is_mean_of_legs():
    x = triangle()
    n = len(x) // 2 + 1
    d = bumped_abs(x, bump=0.002)
    d[n:] += 0.0006              # the down leg sits 0.6 mV higher everywhere
    f = fold_fit(x, d, window=0.02)
    # lines fitted over both legs sit 0.3 mV up (equal point counts); measured mean too
    assert f.d_line == pytest.approx(0.0003, abs=2e-6)
    assert f.fold_error == pytest.approx(0.002, abs=2e-6)
    assert f.hysteresis == pytest.approx(0.0006, abs=1e-9)


@pytest.mark.parametrize("x,d", [
    (None, np.zeros(20)),
    (np.linspace(-1, 1, 20), None),
    (np.linspace(-1, 1, 20), np.zeros(19)),
    (np.linspace(-1, 1, 20), np.full(20, np.nan)),
    (["a"] * 20, np.zeros(20)),
    (np.linspace(-1, 1, 5), np.abs(np.linspace(-1, 1, 5))),
    (np.zeros((2, 10)), np.zeros((2, 10))),
])
def test_garbled_input_fails(x, d):
    with pytest.raises(ValueError):
        fold_fit(x, d, window=0.1)


def test_non_monotonic_sweep_fails():
    x = np.concatenate([np.linspace(-0.2, 0.2, 50), np.linspace(0.2, -0.2, 50)[1:],
                        np.linspace(-0.2, 0.2, 50)[1:]])
    with pytest.raises(ValueError, match="monotonic"):
        fold_fit(x, np.abs(x), window=0.02)


def test_parallel_arms_fail():
    x = np.linspace(-0.2, 0.2, 101)
    with pytest.raises(ValueError, match="fold"):
        fold_fit(x, 0.5 * x, window=0.02)


def test_crossing_outside_range_fails():
    x = np.linspace(-0.2, 0.2, 101)
    d = np.where(x < 0, -x + 0.3, x - 0.5)   # a fold whose lines meet at x = +0.4
    with pytest.raises(ValueError, match="outside"):
        fold_fit(x, d, window=0.02)


def test_arm_too_short_fails():
    x = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(ValueError, match="too few"):
        fold_fit(x, np.abs(x), window=0.19)
