import numpy as np
import pytest

from fritfold import model_file, model_run
from fritfold.linearity import LSB_V, ideal_code

STEP = LSB_V / 4
RAMP = ("ramp", -0.05 + STEP / 3, STEP, 32)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def test_ideal_model_calibrates_to_mid_code_and_converts_ideally(image, tmp_path):
    r = model_run.run(tmp_path, model_file.ideal(), [RAMP], image=image)
    assert r["trims"] == [8, 8, 8]
    assert r["flags"] == [0, 0, 0]
    assert r["cal_cycles"] == 22
    rec = r["records"][0]
    assert np.allclose(rec["x"], RAMP[1] + STEP * np.arange(32), atol=1e-9)
    assert np.array_equal(rec["code"], ideal_code(rec["x"]))


def test_comparator_offset_moves_its_threshold_one_way(image, tmp_path):
    p = model_file.ideal()
    p[("offset", 1, 0)] = LSB_V        # comparator 1 reads 1 only above +12.5 mV
    r = model_run.run(tmp_path, p, [RAMP], image=image)
    rec = r["records"][0]
    between = (rec["x"] > 0) & (rec["x"] < LSB_V)
    assert between.any()
    assert np.all(rec["code"][between] < 32)
    assert np.array_equal(rec["code"][rec["x"] > 0.02], ideal_code(rec["x"][rec["x"] > 0.02]))


def test_stage1_fold_error_is_trimmed_away(image, tmp_path):
    p = model_file.ideal()
    p[("fold", 1, 0)] = 3 * 2e-3       # three trim steps; the search moves the fold back
    r = model_run.run(tmp_path, p, [RAMP], image=image)
    assert r["trims"][0] == 5
    rec = r["records"][0]
    assert np.array_equal(rec["code"], ideal_code(rec["x"]))


def test_garbled_or_short_output_fails():
    good = "cal_cycles 23\ntrims 8 8 8\nflags 0 0 0\nconv 0 0 1.0e-3 32 1\n"
    spec = [("ramp", 0.001, 0.001, 1)]
    assert model_run.parse(good, spec)["records"][0]["code"].tolist() == [32]
    with pytest.raises(model_run.ModelRunError):
        model_run.parse(good.replace("conv 0 0 1.0e-3 32 1", "conv 0 0 1.0e-3 x 1"), spec)
    with pytest.raises(model_run.ModelRunError):
        model_run.parse(good, [("ramp", 0.001, 0.001, 2)])
    with pytest.raises(model_run.ModelRunError):
        model_run.parse(good.replace("trims 8 8 8\n", ""), spec)
    with pytest.raises(model_run.ModelRunError):
        model_run.parse(good + "something else\n", spec)


def test_sine_lead_sets_its_phase_at_the_first_strobe(image, tmp_path):
    p = model_file.ideal()
    r = model_run.run(tmp_path, p, [("sine", 0.3, 1e6, 4, 250e-9), ("sine", 0.3, 1e6, 4)],
                      image=image)
    tap = p[("tap_ns", 1, 0)] * 1e-9
    lead, none = r["records"]
    assert lead["x"][0] == pytest.approx(0.3 * np.sin(2 * np.pi * 1e6 * (250e-9 + tap)), abs=1e-4)
    assert none["x"][0] == pytest.approx(0.3 * np.sin(2 * np.pi * 1e6 * tap), abs=1e-4)
    assert none["x"][1] == pytest.approx(0.3 * np.sin(2 * np.pi * 1e6 * (100e-9 + tap)), abs=1e-4)
