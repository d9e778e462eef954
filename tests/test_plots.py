import importlib.util
from pathlib import Path

import numpy as np
import pytest

from fritfold import linearity

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases/plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools/plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def sine_codes(amplitude, cycles=101, points=1024):
    n = np.arange(points)
    return linearity.ideal_code(amplitude * np.sin(2 * np.pi * cycles * n / points + 0.3))


def test_full_scale_sine_reads_near_0_dbfs_at_its_bin():
    codes = sine_codes(0.39)
    fraction, level = plots.spectrum_dbfs(codes)
    assert plots.signal_bin(codes) == 101
    assert fraction[101] == pytest.approx(101 / 1024)
    assert level[101] == pytest.approx(20 * np.log10(0.39 / 0.4), abs=0.05)
    assert np.max(np.delete(level[1:], 100)) < -40


def test_half_amplitude_reads_6_db_lower():
    _, full = plots.spectrum_dbfs(sine_codes(0.39))
    _, half = plots.spectrum_dbfs(sine_codes(0.195))
    assert full[101] - half[101] == pytest.approx(6.02, abs=0.15)


def test_model_output_is_read_by_record():
    model = plots.read_model(CASES)
    assert model["cal_cycles"] == 22 and model["trims"] == [8, 7, 9]
    assert [len(r["code"]) for r in model["records"]] == [3, 3, 3]
    assert model["records"][0]["code"].tolist() == [0, 7, 16]


def test_missing_and_garbled_model_output_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_model(tmp_path)
    (tmp_path / "model_out.txt").write_text((CASES / "model_out_garbled.txt").read_text())
    with pytest.raises(plots.PlotError, match="valid code"):
        plots.read_model(tmp_path)
    (tmp_path / "model_out.txt").write_text("\n".join(
        line for line in (CASES / "model_out.txt").read_text().splitlines() if not line.startswith("conv 2")))
    with pytest.raises(plots.PlotError, match="not the ramp and two sines"):
        plots.read_model(tmp_path)


def test_fold_sweep_and_its_source():
    sweep, source = plots.read_fold(CASES / "stage_fold")
    assert source == "extracted layout"
    assert len(sweep["xc"]) == 321 and sweep["xc"][160] == pytest.approx(0.4)
    assert plots.read_fold(CASES / "stage_fold_schematic")[1] == "schematic"


def test_missing_and_garbled_fold_sweep_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_fold(tmp_path)
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_fold(CASES / "stage_fold_garbled")
    (tmp_path / "stage_fold_sweep.txt").write_text((CASES / "stage_fold/stage_fold_sweep.txt").read_text())
    with pytest.raises(plots.PlotError, match="cells.spice is missing"):
        plots.read_fold(tmp_path)


def test_fold_plot_is_written_small(tmp_path):
    plt = plots.pyplot()
    sweep, source = plots.read_fold(CASES / "stage_fold")
    out = tmp_path / "fold.png"
    plots.plot_fold(sweep, source, " at tt", "test run", out, plt)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 150_000
