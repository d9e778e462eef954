import numpy as np
import pytest

from fritfold import model_file
from fritfold.model_params import (ParamError, pole_fit, first_one, fold_point, line_levels,
                                   stage_params, static_schedule)


def v_stage(d, fold=0.004, gain=2.0, level=-0.15, bump=0.002, width=0.008):
    t = d - fold
    return gain * np.abs(t) + level + bump * np.exp(-(t / width) ** 2)


def sweep(n=4001):
    d = np.linspace(-0.16, 0.16, n)
    p = 1.8 * (d - 0.004)
    return d, p


def test_fold_point_and_prefold_gain():
    d, p = sweep()
    fold, gain, spread = fold_point(d, p)
    assert fold == pytest.approx(0.004, abs=1e-6)
    assert gain == pytest.approx(1.8, rel=1e-3)
    assert spread < 1e-6


def test_fold_point_of_a_chain_stage_that_passes_its_fold_both_ways():
    d = np.concatenate([np.linspace(-0.1, 0.1, 500), np.linspace(0.1, -0.1, 500)])
    fold, gain, _ = fold_point(d, -1.5 * (d + 0.01))
    assert fold == pytest.approx(-0.01, abs=1e-6)
    assert gain == pytest.approx(-1.5, rel=1e-3)


def test_no_crossing_fails():
    d, _ = sweep()
    with pytest.raises(ParamError):
        fold_point(d, d + 1.0)


def test_stage_params_recover_gains_fold_and_rounding():
    d, p = sweep()
    s = stage_params(d, v_stage(d), p)
    assert s["fold"] == pytest.approx(0.004, abs=1e-6)
    assert s["left"][1] == pytest.approx(-2.0, rel=2e-3)
    assert s["right"][1] == pytest.approx(2.0, rel=2e-3)
    assert s["left"][0] == pytest.approx(-0.15, abs=2e-4)
    assert s["rounding"][7] == pytest.approx(0.002, abs=2e-4)
    assert s["rounding"][0] == 0 and s["rounding"][-1] == 0
    assert s["arm_fit_error"] < 1e-4


def test_unequal_arms_are_kept_apart():
    d, p = sweep()
    out = np.where(d > 0.004, 2.1, -1.9) * (d - 0.004) - 0.15
    s = stage_params(d, out, p)
    assert s["left"][1] == pytest.approx(-1.9, rel=2e-3)
    assert s["right"][1] == pytest.approx(2.1, rel=2e-3)


def test_an_inverted_stage_fails():
    d, p = sweep()
    with pytest.raises(ParamError):
        stage_params(d, -v_stage(d), p)


def first_order(t, tau, t0=10e-9, edge=1e-9):
    """A 1 ns ramp from t0 and its response through one pole of tau."""
    ramp = np.clip((t - t0) / edge, 0.0, 1.0)
    s = np.clip(t - t0, 0.0, None)
    late = np.clip(t - t0 - edge, 0.0, None)
    out = (s - tau * (1 - np.exp(-s / tau)) - (late - tau * (1 - np.exp(-late / tau)))) / edge
    return ramp, out


def test_pole_fit_of_a_known_pole():
    t = np.linspace(0, 200e-9, 40001)
    for tau in (1e-9, 3e-9, 6e-9):
        u, y = first_order(t, tau)
        assert pole_fit(t, u, y, 10e-9, 125e-9) == pytest.approx(tau, rel=0.02)


def test_pole_fit_ignores_gain_and_sign():
    t = np.linspace(0, 200e-9, 40001)
    u, y = first_order(t, 3e-9)
    assert pole_fit(t, 0.001 * u, -0.002 * y, 10e-9, 125e-9) == pytest.approx(3e-9, rel=0.02)


def test_pole_fit_cancels_a_shared_slow_tail():
    t = np.linspace(0, 300e-9, 60001)
    _, slow = first_order(t, 20e-9)
    u = 0.8 * first_order(t, 0.2e-9)[1] + 0.2 * slow
    y = 0.8 * first_order(t, 2.2e-9)[1] + 0.2 * first_order(t, 22e-9)[1]
    assert pole_fit(t, u, y, 10e-9, 250e-9) == pytest.approx(2e-9, rel=0.15)


def test_pole_fit_of_swapped_nodes_is_the_least_pole():
    t = np.linspace(0, 200e-9, 40001)
    u, y = first_order(t, 3e-9)
    assert pole_fit(t, y, u, 10e-9, 125e-9) < 0.1e-9


def test_pole_fit_of_a_node_that_does_not_move_fails():
    t = np.linspace(0, 200e-9, 2001)
    u, _ = first_order(t, 3e-9)
    with pytest.raises(ParamError):
        pole_fit(t, u, np.zeros_like(t), 10e-9, 125e-9)


def comparator_waves(thresholds, start, step, cycles, t_mid=50.5e-9, tper=100e-9):
    t = np.linspace(0, t_mid + cycles * tper, 20001)
    w = {"time": t, "clk": np.where((t % tper) > 50e-9, 1.8, 0.0)}
    for name, th in thresholds.items():
        k = np.floor((t - t_mid) / tper).clip(0)
        x = start + k * step
        w[f"q{name}"] = np.where(x > th, 1.8, 0.0)
    return w, t_mid


def test_first_one_finds_each_threshold():
    names = ("c1", "c2", "c3", "c4", "c5", "c6", "det")
    th = dict(zip(names, (-3.1e-3, 0.5e-3, 2.2e-3, -0.3e-3, 4.05e-3, -6e-3, 1e-3)))
    w, t_mid = comparator_waves(th, -14e-3, 2e-3, 15)
    found = first_one(w, t_mid, {n: -14e-3 for n in names}, 2e-3, 15, 0)
    for n in names:
        assert abs(found[n] - th[n]) <= 1e-3 + 1e-9


def test_first_one_voids_a_ramp_that_starts_above_its_threshold():
    names = ("c1", "c2", "c3", "c4", "c5", "c6", "det")
    th = {n: 0.0 for n in names}
    th["c3"] = -20e-3
    w, t_mid = comparator_waves(th, -14e-3, 2e-3, 15)
    found = first_one(w, t_mid, {n: -14e-3 for n in names}, 2e-3, 15, 0)
    assert found["c3"] is None
    assert found["c1"] is not None


def test_schedule_sets_every_setting_of_every_trim_once():
    _, segments, t_end = static_schedule()
    trims = [s[0] for s in segments[1:]]
    for k in (1, 2, 3):
        for setting in ((0, 0), (15, 0), (8, 1)):
            assert trims.count(("trim", k) + setting) == 1
    sources, pins = line_levels(1.8, segments)
    assert pins.split()[:4] == ["t1_0", "t1_1", "t1_2", "t1_3"]
    assert len(pins.split()) == 18
    assert sources.count("PWL(") == 15


def test_ideal_parameter_file_round_trip(tmp_path):
    p = model_file.ideal()
    model_file.write(tmp_path / "p.txt", p)
    assert model_file.read(tmp_path / "p.txt") == pytest.approx(p)


def test_parameter_file_with_a_missing_or_garbled_line_fails(tmp_path):
    p = model_file.ideal()
    del p[("tau_ns", 3, 0)]
    with pytest.raises(model_file.ModelFileError):
        model_file.write(tmp_path / "p.txt", p)
    model_file.write(tmp_path / "q.txt", model_file.ideal())
    text = (tmp_path / "q.txt").read_text().replace("tau_ns 2 0", "tau_ns 2")
    (tmp_path / "q.txt").write_text(text)
    with pytest.raises(model_file.ModelFileError):
        model_file.read(tmp_path / "q.txt")


def test_gray_bit_errors_name_the_bit():
    from fritfold.model_agree import bit_errors
    ideal = np.array([0, 31, 32, 63])
    assert bit_errors(ideal, ideal) == [0] * 6
    # 31 for 32 flips only the sign bit of the Gray code
    assert bit_errors(np.array([0, 31, 31, 63]), ideal) == [1, 0, 0, 0, 0, 0]
    # 62 for 63: gray 100001 against 100000, bit 6
    assert bit_errors(np.array([0, 31, 32, 62]), ideal) == [0, 0, 0, 0, 0, 1]


def test_agreement_counts_and_largest_difference():
    from fritfold.model_agree import AgreeError, compare
    f = compare([1, 2, 3, 5], [1, 3, 3, 3])
    assert f == {"differing_conversions": 2, "max_code_difference_lsb": 2}
    assert compare([3, 1], [1, 3]) == compare([1, 3], [3, 1])
    with pytest.raises(AgreeError):
        compare([1, 2], [1, 2, 3])
