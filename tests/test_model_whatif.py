import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_whatif as w  # noqa: E402
from fritfold import model_file  # noqa: E402


def gains(left=2.0, right=2.0):
    return {(k, side): (left if side == "left" else right) for k in range(1, 6)
            for side in ("left", "right")}


def test_gain_sets_each_arm_from_its_own_measured_gain():
    p = model_file.ideal()
    before = dict(p)
    w.edit(p, gains(left=2.04, right=1.98), "gain", "1")
    for k in range(1, 6):
        assert p[("left", k, 1)] == pytest.approx(before[("left", k, 1)] * 2.02 / 2.04)
        assert p[("right", k, 1)] == pytest.approx(before[("right", k, 1)] * 2.02 / 1.98)
        assert p[("left", k, 0)] == before[("left", k, 0)]


def test_taps_keep_the_first_and_space_the_rest():
    p = model_file.ideal(taps_ns=[0.4, 7, 13, 19, 25, 31])
    w.edit(p, gains(), "taps", "3")
    assert [p[("tap_ns", k, 0)] for k in range(1, 7)] == pytest.approx([0.4, 3.4, 6.4, 9.4, 12.4, 15.4])


def test_zero_names_only_the_folds_given():
    p = model_file.ideal()
    for k in range(1, 6):
        p[("fold", k, 0)] = k * 1e-3
    w.edit(p, gains(), "zero", "fold:4+5")
    assert [p[("fold", k, 0)] for k in range(1, 6)] == [1e-3, 2e-3, 3e-3, 0.0, 0.0]


def test_levels_come_from_the_other_set(tmp_path):
    p = model_file.ideal()
    other = model_file.ideal()
    other[("left", 3, 0)] = -0.13
    other[("right", 3, 1)] = 2.5
    model_file.write(tmp_path / "other.txt", other)
    w.edit(p, gains(), "levels", str(tmp_path / "other.txt"))
    assert p[("left", 3, 0)] == -0.13
    assert p[("right", 3, 1)] == model_file.ideal()[("right", 3, 1)]


def test_bad_changes_and_logs_fail(tmp_path):
    with pytest.raises(w.WhatIfError):
        w.edit(model_file.ideal(), gains(), "speed", "2")
    with pytest.raises(w.WhatIfError):
        w.edit(model_file.ideal(), gains(), "zero", "fold")
    log = "".join(f"param_stage{k}_arm_gain_{s} = 2.0\n" for k in range(1, 5) for s in ("left", "right"))
    with pytest.raises(w.WhatIfError, match="arm gains"):
        w.arm_gains(log)
    model_file.write(tmp_path / "model_params.txt", model_file.ideal())
    (tmp_path / "command.log").write_text(log + "param_stage5_arm_gain_left = 2.0\n"
                                          "param_stage5_arm_gain_right = 2.0\n")
    assert w.variant(tmp_path, "gain=0")[("left", 2, 1)] == pytest.approx(-2.0)
    with pytest.raises(w.WhatIfError, match="change=value"):
        w.variant(tmp_path, "gain")


def test_straight_arms_take_the_measured_gain_on_their_own_side():
    p = model_file.ideal()
    p[("left", 2, 2)] = 0.4
    p[("right", 2, 3)] = -1.0
    w.edit(p, gains(left=2.1, right=1.9), "straight", "1")
    assert p[("left", 2, 1)] == pytest.approx(-2.1) and p[("right", 2, 1)] == pytest.approx(1.9)
    assert p[("left", 1, 1)] == pytest.approx(-2.1 * 0.375)
    assert p[("left", 2, 2)] == 0.0 and p[("right", 2, 3)] == 0.0
