import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fritfold import logic_bench, model_file

ROOT = Path(__file__).resolve().parent.parent


def bench(tmp_path, *args, path=None):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    if path is not None:
        env["PATH"] = path
    done = subprocess.run([sys.executable, "-m", "fritfold.logic_bench", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {m[1]: int(m[2]) for m in re.finditer(r"(?m)^(\w+) = (-?\d+)$", done.stdout)}
    return done, figures


def fake_vvp(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    vvp = folder / "vvp"
    vvp.write_text("#!/bin/sh\n" + script)
    vvp.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def refused(done, figures):
    return done.returncode != 0 and "failures" not in figures


# reference codes
def test_expected_codes_by_hand():
    p = model_file.ideal()
    p[("fold", 1, 0)] = 4e-3
    assert logic_bench.expected_code(p, 1, []) == 6

    p = model_file.ideal()
    p[("fold", 2, 0)] = 6.8e-3
    assert logic_bench.expected_code(p, 2, [8]) == 6

    p = model_file.ideal()
    p[("fold", 3, 0)] = -8.4e-3
    assert logic_bench.expected_code(p, 3, [8, 8]) == 10

    p = model_file.ideal()
    logic_bench.add_error(p, "offset", 1, 6.8e-3)
    assert logic_bench.expected_code(p, 2, [8]) == 10

    p = model_file.ideal()
    p[("det_offset", 0, 0)] = 2e-3
    assert logic_bench.expected_code(p, 1, []) == 7

    p = model_file.ideal()
    p[("fold", 1, 0)] = 40e-3
    p[("fold", 2, 0)] = -60e-3
    assert [logic_bench.expected_code(p, k, [0, 15]) for k in (1, 2)] == [0, 15]


@pytest.mark.parametrize("via", ["fold", "offset"])
def test_placed_errors_give_their_codes(via):
    for codes in ([0, 5, 15], [2, 13, 8], [15, 0, 11]):
        p = logic_bench.case_params([8 - c for c in codes], via)
        found = []
        for k in (1, 2, 3):
            found.append(logic_bench.expected_code(p, k, found))
        assert found == codes


def test_check_catches_a_factor_of_two_and_a_swapped_sign():
    for k in (1, 2, 3):
        for code in (2, 14):
            targets = [0.0, 0.0, 0.0]
            targets[k - 1] = 8 - code
            p = logic_bench.case_params(targets, "fold")
            trims = [8, 8, 8]
            trims[k - 1] = code
            assert logic_bench.check_calibration(p, {"trims": trims}, 1) == 0

            for scale in (2.0, -1.0):
                wrong = dict(p)
                for name in ("trim_low", "trim_high", "trim_half"):
                    wrong[(name, k, 0)] *= scale
                assert abs(logic_bench.expected_code(wrong, k, trims) - code) > 1
                assert logic_bench.check_calibration(wrong, {"trims": trims}, 1) >= 1


def test_unequal_trim_steps_are_refused():
    p = model_file.ideal()
    p[("trim_low", 2, 0)] *= 1.1
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.expected_code(p, 2, [8])


def test_garbled_reset_line_is_refused():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_reset("reference errors 0 unknown 0 cal_edges 22 trims 8 8 "
                                "flags 0 0 0 code 41\n")
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_reset("case conversion_short errors 0 unknown 0 cal_edges 22\n")


# the product
def test_product_passes(tmp_path):
    done, figures = bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines()[-1] == "failures = 0"
    for group in logic_bench.GROUPS:
        assert figures[f"{group}_failures"] == 0
    assert figures["cal_done_edge"] == 22
    assert figures["ramp_error_max_lsb"] <= 1


# broken engines
BROKEN = {
    "half_step_never_on": ("    half       <= 3'b001 << s;\n", "    half       <= '0;\n",
                           "cal_rounding"),
    "range_flag_never_set": ("            if (next_trim == 4'd0 || next_trim == 4'd15) "
                             "range_flag[stage + 1] <= 1'b1;\n", "", "range_flag"),
    "det_inverted": ("decide(trim[stage], bitn, det);", "decide(trim[stage], bitn, !det);",
                     "cal_code"),
    "trim3_reset_to_zero": ("      trim[2]    <= MID;\n", "      trim[2]    <= 4'd0;\n", "reset"),
    "code_not_reset": ("      code  <= '0;\n", "", "reset"),
    "binary_not_gray": ("b[i] = b[i + 1] ^ gr[6 - i];", "b[i] = gr[6 - i];", "ramp"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_broken_engine_fails(tmp_path, name):
    old, new, group = BROKEN[name]
    source = logic_bench.LOGIC.read_text()
    assert source.count(old) == 1
    logic = tmp_path / "fritfold_logic.sv"
    logic.write_text(source.replace(old, new))
    done, figures = bench(tmp_path, "--logic", str(logic), "--groups", group)
    assert done.returncode == 0, done.stderr
    assert figures[f"{group}_failures"] > 0
    assert figures["failures"] > 0


# what cannot run
def test_garbled_model_output_is_refused(tmp_path):
    path = fake_vvp(tmp_path, 'for arg in "$@"; do\n  case "$arg" in +out=*)\n'
                    "    printf 'cal_cycles 23\\ntrims 8 8\\nflags 0 0 0\\n' > \"${arg#+out=}\";;\n"
                    "  esac\ndone\n")
    assert refused(*bench(tmp_path, "--groups", "cal_code", path=path))


def test_missing_model_output_is_refused(tmp_path):
    path = fake_vvp(tmp_path, "echo VCD info: nothing\n")
    assert refused(*bench(tmp_path, "--groups", "cal_code", path=path))


def test_truncated_reset_output_is_refused(tmp_path):
    path = fake_vvp(tmp_path, "echo 'reference errors 0 unknown 0 cal_edges 22 trims 8 8 8 "
                              "flags 0 0 0 code 41'\n")
    assert refused(*bench(tmp_path, "--groups", "reset", path=path))


def test_missing_icarus_is_refused(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert refused(*bench(tmp_path, "--groups", "reset", path=str(empty)))


def test_broken_source_is_refused(tmp_path):
    logic = tmp_path / "fritfold_logic.sv"
    logic.write_text(logic_bench.LOGIC.read_text().replace("endmodule", ""))
    assert refused(*bench(tmp_path, "--logic", str(logic), "--groups", "reset"))
    assert refused(*bench(tmp_path, "--logic", str(tmp_path / "absent.sv"), "--groups", "reset"))
