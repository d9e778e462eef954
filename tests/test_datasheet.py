import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases/datasheet"
CONFIGS = ["--config", "tests/cases/datasheet/converter.toml", "--config", "tests/cases/datasheet/stage1.toml"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools/datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def table_rows(text):
    """{first cell: cells} of every table line."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip().strip("|").split(" | ")]
            rows.setdefault(cells[0], cells)
            if cells[0] in ("model", "model_agree"):
                rows[f"{cells[0]}.{cells[1]}"] = cells
    return rows


def write(tmp_path, runs, extra=()):
    out = tmp_path / "datasheet.md"
    sine = [] if "--sine" in extra else ["--sine", str(CASE / "sine"), "--sine-run", "sine run 1234abc"]
    code = datasheet.main(["run 1234abc, 2026-12-24, test machine", *CONFIGS, "--runs", str(runs),
                           "--out", str(out), *sine, *extra])
    return code, out


def copy_run(tmp_path):
    runs = tmp_path / "run"
    shutil.copytree(CASE / "run", runs)
    return runs


def test_states_sources_and_figures_of_a_whole_run(tmp_path):
    code, out = write(tmp_path, CASE / "run")
    assert code == 0
    text = out.read_text()
    rows = table_rows(text)
    head = ["row", "quantity", "tt", "ss", "ff", "limit", "unit", "state", "source"]

    def row(name):
        return dict(zip(head, rows[name]))

    assert "run 1234abc, 2026-12-24, test machine" in text and "SIGNOFF OPEN" in text
    assert row("power")["state"] == "met"
    assert row("power")["source"] == "schematic and extracted layout"
    assert row("power")["tt"] == "4.7" and row("power")["ss"] == "-"
    assert row("trim2_reach")["state"] == "missed, pending"
    assert row("trim2_reach")["source"] == "extracted layout"
    assert row("trim2_reach")["limit"] == ">= 24"
    assert row("maxcell_error")["ff"] == "5.84" and row("maxcell_error")["state"] == "met"
    assert row("maxcell_error_seeds")["ss"] == "6.95 (worst of 2)"
    assert row("sign_comparator_offset")["tt"] == "1.2 (sigma of 2)"
    assert row("detector_offset")["source"] == "schematic"
    assert row("logic_setup_slow")["source"] == "routed logic"
    assert row("model_sndr")["source"] == "model"
    assert row("logic_bench")["state"] == "pending" and row("logic_bench")["tt"] == "not run"
    assert row("missing_codes_20msps")["state"] == "stretch, not run"
    assert row("stage1_maxcell_error")["source"] == "extracted layout"
    assert rows["model.sndr_ideal_1mhz_db"][2:5] == ["37.46", "37.46", "37.46"]
    assert rows["model.param_stage1_tau_ns"][2:5] == ["5.2", "6.1", "4.3"]
    assert rows["model_agree.differing_conversions"][2] == "not run"
    assert "model_wall_s" not in text
    assert "73.1 uW" in text and "14 to 14.3 uA" in text


def test_a_row_above_its_max_is_missed(tmp_path):
    runs = copy_run(tmp_path)
    values = runs / "converter/spec/values.csv"
    values.write_text(values.read_text().replace("maxcell_error,ff,5.84", "maxcell_error,ff,8.2"))
    report = runs / "converter/report.json"
    report.write_text(report.read_text().replace('"spec.maxcell_error": 5.84', '"spec.maxcell_error": 8.2'))
    code, out = write(tmp_path, runs)
    assert code == 0
    assert table_rows(out.read_text())["maxcell_error"][7] == "missed"


def test_missing_report_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    (runs / "converter/report.json").unlink()
    assert write(tmp_path, runs)[0] == 1
    assert "report.json is missing" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    (runs / "stage1/spec/values.csv").unlink()
    assert write(tmp_path, runs)[0] == 1
    assert "values.csv is missing" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    values = runs / "converter/spec/values.csv"
    values.write_text(values.read_text().replace("power,tt,4.7,", "power,tt,4.7x,"))
    assert write(tmp_path, runs)[0] == 1
    assert "is not a number" in capsys.readouterr().err


def test_row_of_another_configuration_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    values = runs / "converter/spec/values.csv"
    values.write_text(values.read_text() + "stage1_maxcell_error,tt,2.2,,layout\n")
    assert write(tmp_path, runs)[0] == 1
    assert "not in" in capsys.readouterr().err


def test_locked_row_without_a_corner_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    values = runs / "converter/spec/values.csv"
    values.write_text(values.read_text().replace("maxcell_error,ss,3.5,,configured\n", ""))
    assert write(tmp_path, runs)[0] == 1
    assert "maxcell_error has no figure at ss" in capsys.readouterr().err


def test_locked_row_without_a_figure_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    values = runs / "converter/spec/values.csv"
    values.write_text(values.read_text().replace("power,tt,4.7,,schematic\n", ""))
    report = runs / "converter/report.json"
    report.write_text(report.read_text().replace('"spec.power": 4.7, ', ""))
    assert write(tmp_path, runs)[0] == 1
    assert "row power has no figure" in capsys.readouterr().err


def test_report_that_disagrees_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    report = runs / "converter/report.json"
    report.write_text(report.read_text().replace('"spec.power": 4.7', '"spec.power": 4.2'))
    assert write(tmp_path, runs)[0] == 1
    assert "4.2 in report.json" in capsys.readouterr().err


def test_model_figure_missing_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    log = runs / "converter/spec/model/ss/command.log"
    log.write_text(log.read_text().replace("cal_cycles = 22\n", ""))
    assert write(tmp_path, runs)[0] == 1
    assert "printed no cal_cycles" in capsys.readouterr().err


def test_sim_folder_on_the_project_configuration(tmp_path):
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["signoff sim stage_gain at tt", "--sine", str(CASE / "sine"),
                           "--sim", f"fritfold={CASE / 'sim_stage_gain'}",
                           "--out", str(out)])
    assert code == 0
    rows = table_rows(out.read_text())
    assert rows["trim2_step"][2] == "3.398" and rows["trim2_step"][3] == "not run"
    assert rows["trim2_step"][-2:] == ["met", "extracted layout"]
    assert rows["stage1_gain_error"][-2].startswith("missed")
    assert rows["maxcell_error"][2] == "not run" and rows["maxcell_error"][-1] == "-"
    assert rows["stage1_maxcell_error"][2] == "not run"


def test_sim_of_an_unknown_configuration_fails(tmp_path, capsys):
    code = datasheet.main(["x", "--sim", f"fritfold_other={CASE / 'sim_stage_gain'}", "--out", str(tmp_path / "d.md")])
    assert code == 1
    assert "--sim takes NAME=DIR" in capsys.readouterr().err


@pytest.mark.parametrize("row, value, want", [({"max": 8}, 8.2, -0.2), ({"min": 24}, 23.5, -0.5),
                                               ({"min": -5, "max": 5}, -5.5, -0.5)])
def test_margin_sign(row, value, want):
    assert datasheet.margin(row, value) == pytest.approx(want)


def test_model_sample_without_sines_is_read_but_a_corner_without_them_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    model = runs / "converter/spec/model"
    ramp_only = "".join(line + "\n" for line in (model / "ss/command.log").read_text().splitlines()
                        if not line.startswith("sndr_"))
    (model / "ss_sample_1").mkdir()
    (model / "ss_sample_1/command.log").write_text(ramp_only)
    assert write(tmp_path, runs)[0] == 0
    (model / "ss/command.log").write_text(ramp_only)
    assert write(tmp_path, runs)[0] == 1
    assert "at ss printed no sndr_1mhz_db" in capsys.readouterr().err


def test_figures_of_a_deck_bench_come_from_its_post(tmp_path, capsys):
    runs = copy_run(tmp_path)
    model = runs / "converter/spec/model/ss"
    (model / "command.log").rename(model / "post.log")
    (model / "run.log").write_text("ngspice's own log\n")
    code, out = write(tmp_path, runs)
    assert code == 0
    assert table_rows(out.read_text())["model.dnl_max_lsb"][3] == "0.44"


def test_sine_section_gives_both_records_and_their_gap(tmp_path):
    code, out = write(tmp_path, copy_run(tmp_path))
    assert code == 0
    text = out.read_text()
    rows = table_rows(text)
    assert rows["transistors"][1:] == ["29.50", "2", "5", "7", "16", "30", "33"]
    assert "| model | 28.25 | 0 | 4 | 6 | 9 | 16 | 25 |" in text
    assert "From sine run 1234abc" in text
    assert "The model reads 1.25 dB below the transistors" in text
    assert "differ on 31 of 64" in text


def test_sine_run_missing_or_short_fails(tmp_path, capsys):
    runs = copy_run(tmp_path)
    assert write(tmp_path, runs, ["--sine", str(tmp_path / "nosine")])[0] == 1
    assert "run `make sine`" in capsys.readouterr().err
    shutil.copytree(CASE / "sine", tmp_path / "sine")
    log = tmp_path / "sine/spec/adc_sine/tt/post.log"
    log.write_text(log.read_text().replace("model_bit6_errors = 25\n", ""))
    assert write(tmp_path, runs, ["--sine", str(tmp_path / "sine")])[0] == 1
    assert "printed no model_bit6_errors" in capsys.readouterr().err
