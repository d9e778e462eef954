import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fritfold import logic_build

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "fritfold_logic.sv"
TB = ROOT / "rtl" / "tb"
# Trim steps at the detector, mV: the architecture's ceilings for stages 1, 2, 3 (1.6, 3.4, 4.2 mV
# at their nodes); the search does not depend on their scale, only on offset / step.
STEPS = (1.5, 3.4, 4.2)


def need(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(out, top, sources, params=()):
    image = out / f"{top}{'_'.join([''] + [p.split('=')[1] for p in params])}.vvp"
    cmd = [need("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    cmd += [f"-P{top}.{p}" for p in params] + [str(s) for s in sources]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0 or not image.exists():
        pytest.fail(f"iverilog failed: {done.stdout}{done.stderr}")
    return image


def run_bench(image, **plusargs):
    cmd = [need("vvp"), "-n", str(image)] + [f"+{k}={v}" for k, v in plusargs.items()]
    done = subprocess.run(cmd, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        pytest.fail(f"vvp failed ({done.returncode}):\n{text}")
    found = {m[1]: int(m[2]) for m in re.finditer(r"(?m)^(\w+) = (-?\d+)$", text)}
    if "errors" not in found:
        pytest.fail(f"the bench printed no verdict:\n{text}")
    return found, text


def expected_trim(off, step):
    return int(np.clip(math.floor(8 - off / step + 0.5), 0, 15))


@pytest.fixture(scope="module")
def cal(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("logic"), "tb_cal", [TB / "tb_cal.sv", RTL])


def calibrate(image, offsets, steps=STEPS, mode="window"):
    args = {"mode": mode}
    for k, (off, step) in enumerate(zip(offsets, steps), start=1):
        args[f"off{k}"], args[f"step{k}"] = off, step
    return run_bench(image, **args)


# Offsets at the detector, mV, of both signs. (0.7, -0.8, 0.74) sit within half a step of a
# code: a truncating search (no half step) would give 7, 8, 7 instead of 8, 9, 8. The last case
# reaches code 15 and 1 within range (residuals 0.1 and -0.8 mV), so stage 1 is flagged.
OFFSETS = [(0.0, 0.0, 0.0), (2.3, -7.1, 0.2), (-5.9, 12.0, -17.0), (0.7, -0.8, 0.74),
           (-10.4, 23.0, 29.0)]


@pytest.mark.parametrize("offsets", OFFSETS)
def test_search_rounds_to_the_nearest_code(cal, offsets):
    found, text = calibrate(cal, offsets)
    assert found["errors"] == 0, text
    for k, (off, step) in enumerate(zip(offsets, STEPS), start=1):
        code = found[f"trim{k}"]
        assert code == expected_trim(off, step), (k, text)
        assert abs(off + step * (code - 8)) <= step / 2 + 1e-9, "residual beyond half a step"
        assert found[f"range_flag{k}"] == (code in (0, 15))   # the flag marks an end code
    assert found["cal_done_cycle"] == 22


def test_rounding_case_differs_from_truncation():
    """The case above that a truncating search would miss really is such a case."""
    off, step = 0.7, STEPS[0]
    assert expected_trim(off, step) == 8
    assert max(c for c in range(16) if off + step * (c - 8) < 0) == 7


@pytest.mark.parametrize("offsets,flags", [
    ((30.0, 0.0, 0.0), (1, 0, 0)),         # far beyond +range: code 0
    ((0.0, -60.0, 0.0), (0, 1, 0)),        # far beyond -range: code 15
    ((-40.0, 40.0, -100.0), (1, 1, 1)),    # all three
])
def test_offset_beyond_range_sets_flag_and_finishes(cal, offsets, flags):
    found, text = calibrate(cal, offsets)
    assert found["errors"] == 0, text
    for k, flag in enumerate(flags, start=1):
        assert found[f"range_flag{k}"] == flag, text
        if flag:
            assert found[f"trim{k}"] in (0, 15)
    assert 0 < found["cal_done_cycle"] <= 40
    assert found["cal_done_cycle"] == 22
    assert found["ramp_codes_wrong"] == 0    # converting after a flagged calibration


@pytest.mark.parametrize("mode", ["window", "late", "steady"])
def test_decisions_read_on_the_falling_edge(cal, mode):
    """window: valid from rise + 5 ns to fall + 5 ns only; late: changes 0.5 ns before the fall."""
    offsets = (2.3, -7.1, 0.2)
    found, text = calibrate(cal, offsets, mode=mode)
    assert found["errors"] == 0, text
    assert [found[f"trim{k}"] for k in (1, 2, 3)] == [6, 10, 8]
    assert found["ramp_codes_wrong"] == 0
    assert found["first_valid_cycle"] == 24


def test_bench_catches_a_rising_edge_read(tmp_path):
    """The bench itself: the engine clocked on the rising edge must fail it."""
    mutant = tmp_path / "fritfold_logic_rising.sv"
    mutant.write_text(RTL.read_text().replace("negedge clk", "posedge clk"))
    image = compile_bench(tmp_path, "tb_cal", [TB / "tb_cal.sv", mutant])
    for mode in ("window", "late"):
        found, _ = calibrate(image, (2.3, -7.1, 0.2), mode=mode)
        assert found["errors"] > 0


@pytest.mark.parametrize("pol", ["6'b000000", "6'b101101"])
def test_gray_decode_over_an_ideal_ramp(tmp_path, pol):
    """All 64 codes in order from the architecture's chain, for two polarity settings."""
    image = compile_bench(tmp_path, "tb_cal", [TB / "tb_cal.sv", RTL], params=[f"POL={pol}"])
    found, text = calibrate(image, (0.0, 0.0, 0.0))
    assert found["errors"] == 0, text
    assert found["ramp_codes_wrong"] == 0


def test_reflected_gray_of_the_chain():
    """The chain's bits (g1 = [u1 > 0], gk = [uk < 0]) are the reflected Gray code of the code."""
    for c in range(64):
        u = (-400 + 12.5 * (c + 0.5)) / 400
        bits = [u > 0]
        for _ in range(5):
            u = 2 * abs(u) - 1
            bits.append(u < 0)
        gray = c ^ (c >> 1)
        assert bits == [bool(gray >> (5 - i) & 1) for i in range(6)], c


def test_reset_gives_no_unknown_output(tmp_path):
    image = compile_bench(tmp_path, "tb_reset", [TB / "tb_reset.sv", RTL])
    found, text = run_bench(image)
    assert found["unknown_outputs"] == 0, text
    assert found["errors"] == 0, text
    assert found["cal_done_cycle_first"] == 22
    assert found["cal_done_cycle_second"] == 22


def test_reset_bench_catches_an_unreset_output(tmp_path):
    mutant = tmp_path / "fritfold_logic_noreset.sv"
    text = RTL.read_text()
    assert "      code  <= '0;\n" in text
    mutant.write_text(text.replace("      code  <= '0;\n", "", 1))
    image = compile_bench(tmp_path, "tb_reset", [TB / "tb_reset.sv", mutant])
    found, _ = run_bench(image)
    assert found["unknown_outputs"] > 0


def test_build_fails_on_a_garbled_source(tmp_path, monkeypatch):
    bad = tmp_path / "garbled.sv"
    bad.write_text("module fritfold_cosim (input logic [8:0] din; endmodule\n")
    monkeypatch.setattr(logic_build, "SOURCES", [bad])
    with pytest.raises(logic_build.BuildError):
        logic_build.build(tmp_path / "out")


def test_cosim_demo(tmp_path):
    """The image in ngspice: cal_done at the 22nd falling edge, through kit cells."""
    need("ngspice")
    logic_build.build()
    found = logic_build.run_demo()
    assert found["cal_done_cycle"] == 22


def test_logic_reset_command_bench(tmp_path):
    env = dict(__import__("os").environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(["python3", "-m", "fritfold.logic_reset"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^unknown_outputs = 0$", done.stdout)
    assert re.search(r"(?m)^reset_errors = 0$", done.stdout)


def _route_files(tmp_path, log_text, report_text):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    if log_text is not None:
        (logs / "5_2_route.log").write_text(log_text)
    if report_text is not None:
        (reports / "5_route_drc.rpt").write_text(report_text)
    return logs, reports


def test_route_violations_reads_the_last_count(tmp_path):
    from fritfold import logic_flow
    log = ("[INFO DRT-0199]   Number of violations = 104.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert logic_flow.route_violations(*_route_files(tmp_path, log, "")) == 3


def test_route_violations_takes_the_report_when_larger(tmp_path):
    from fritfold import logic_flow
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal Spacing\n  srcs: net3\n"
    assert logic_flow.route_violations(*_route_files(tmp_path, log, report)) == 2


@pytest.mark.parametrize("log,report", [(None, ""), ("routing done\n", ""),
                                        ("Number of violations = 0.\n", None)])
def test_route_violations_fails_on_missing_or_garbled_input(tmp_path, log, report):
    from fritfold import logic_flow
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations(*_route_files(tmp_path, log, report))


FIXTURES = Path(__file__).parent / "fixtures"


def test_logic_power_reads_each_corner_from_the_finishing_report(tmp_path):
    from fritfold import logic_flow
    power = logic_flow.logic_power(FIXTURES / "finish_power.rpt")
    assert power == {"slow": pytest.approx(73.0e-6), "fast": pytest.approx(103e-6)}
    # corners in the other order keep their own totals
    text = (FIXTURES / "finish_power.rpt").read_text()
    a, b = text.index("Corner: slow"), text.index("Corner: fast")
    swapped = text[:a] + text[b:] + text[a:b]
    (tmp_path / "r.rpt").write_text(swapped)
    assert logic_flow.logic_power(tmp_path / "r.rpt")["slow"] == pytest.approx(73.0e-6)


def test_logic_power_fails_without_a_power_section(tmp_path):
    from fritfold import logic_flow
    (tmp_path / "r.rpt").write_text("finish report_checks\nCorner: slow\n")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.logic_power(tmp_path / "r.rpt")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.logic_power(tmp_path / "missing.rpt")
