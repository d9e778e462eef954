import numpy as np
import pytest

from fritfold import ramp_report as rr
from fritfold import ramp_segments as rs

T = 100e-9
VDD = 1.8


def clock(t):
    return np.where(((t - T / 2) % T) < T / 2, VDD, 0.0) * (t >= T / 2)


def cal_wave(trims=(5, 9, 12), done_edge=22, half_high=False, undecided=None):
    """Calibration record: reset released at 3.2 T, cal_done on the falling edge after rising
    edge done_edge (counted after release), lines at their final levels."""
    t = np.arange(0, 3.2 * T + (done_edge + 1) * T, 1e-9)
    w = {"time": t, "clk": clock(t), "rstn": np.where(t >= 3.2 * T, VDD, 0.0)}
    t_done = 3.5 * T + (done_edge - 1) * T + T / 2
    w["cal_done"] = (t >= t_done).astype(float)
    for s, code in zip((1, 2, 3), trims):
        for b in range(4):
            w[f"t{s}_{b}"] = np.full_like(t, VDD * ((code >> b) & 1))
    for name in rs.IDLE_LINES:
        w[name] = np.zeros_like(t)
    if half_high:
        w["half2"][-1] = VDD
    if undecided:
        w[undecided][-1] = VDD / 2
    return w


def test_calibration_reads_cycles_and_codes():
    cycles, trims = rs.calibration(cal_wave((5, 9, 12), done_edge=22))
    assert cycles == 22
    assert trims == [5, 9, 12]


def test_calibration_reads_codes_in_bit_order():
    # 1 and 8 differ only in which bit is high: a swapped bit order would read 8 and 1
    _, trims = rs.calibration(cal_wave((1, 8, 15)))
    assert trims == [1, 8, 15]


def test_calibration_fails_on_a_line_left_high():
    with pytest.raises(rs.SegmentError):
        rs.calibration(cal_wave(half_high=True))


def test_calibration_fails_on_an_undecided_trim_line():
    with pytest.raises(rs.SegmentError):
        rs.calibration(cal_wave(undecided="t2_3"))


def test_calibration_fails_without_cal_done():
    w = cal_wave()
    w["cal_done"] = np.zeros_like(w["time"])
    with pytest.raises(rs.SegmentError):
        rs.calibration(w)


def segment_wave(x0, step, count, codes=None):
    """A segment as its deck writes it: strobes from rising edge FIRST_EDGE, code LATENCY edges
    later, from an ideal converter unless codes are given."""
    t = np.arange(0, (rs.FIRST_EDGE + count + rr.LATENCY + 0.5) * T, 1e-9)
    strobe0 = T / 2 + rs.FIRST_EDGE * T
    n = np.clip(np.floor((t - (strobe0 - T / 2)) / T), 0, count - 1)
    x = x0 + step * n
    if codes is None:
        codes = rr.ideal_code(x0 + step * np.arange(count))
    code_t = np.zeros_like(t, dtype=int)
    for k, c in enumerate(codes):
        code_t[t >= strobe0 + (k + rr.LATENCY - 0.5) * T] = c
    w = {"time": t, "clk": clock(t), "x": x, "valid": np.ones_like(t)}
    for i in range(6):
        w[f"c{i}"] = ((code_t >> i) & 1).astype(float)
    return w


def test_segments_join_into_the_whole_ramp():
    count, step, first = rr.RAMPS["fine"]
    xs, cs = [], []
    size = rs.segment_size(count, rs.JOBS)
    assert size * rs.JOBS == count
    for n0 in range(0, count, size):
        x0 = -rr.FULL_SCALE_V + (first + n0 * step) * rr.LSB_V
        x, c = rs.segment_codes(segment_wave(x0, step * rr.LSB_V, size), size)
        xs.append(x)
        cs.append(c)
    r = rr.figures(np.concatenate(xs), np.concatenate(cs), step, first)
    assert r["missing_codes"] == 0 and r["max_code_error_lsb"] == 0
    assert list(r["codes"][:4]) == [0, 0, 1, 1]
    assert list(r["codes"][-2:]) == [63, 63]


def test_segment_reads_a_wrong_code():
    step = 0.5 * rr.LSB_V
    x0 = -rr.FULL_SCALE_V + 0.25 * rr.LSB_V
    codes = rr.ideal_code(x0 + step * np.arange(8))
    codes[5] += 2
    x, c = rs.segment_codes(segment_wave(x0, step, 8, codes), 8)
    r = rr.figures(x, c, 0.5, 0.25)
    assert r["max_code_error_lsb"] == 2
    assert r["nonmonotonic_steps"] == 1


def test_a_gap_between_segments_fails():
    step = 0.5 * rr.LSB_V
    x0 = -rr.FULL_SCALE_V + 0.25 * rr.LSB_V
    a = rs.segment_codes(segment_wave(x0, step, 8), 8)
    b = rs.segment_codes(segment_wave(x0 + 9 * step, step, 8), 8)
    with pytest.raises(rr.RampError):
        rr.figures(np.concatenate([a[0], b[0]]), np.concatenate([a[1], b[1]]), 0.5, 0.25)


def test_a_short_segment_fails():
    w = segment_wave(-0.4, 0.5 * rr.LSB_V, 8)
    with pytest.raises(rs.SegmentError):
        rs.segment_codes(w, 12)


RUN_SP = """* run at tt
.option seed=1
.param vdd=1.8
.include cells.spice
.param tper=100n
.control
run
.endc
.param vdd=1.8
.param mismatch_factor=1
.end
"""


def test_deck_parts_take_header_and_trailer(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text(RUN_SP)
    header, trailer = rs.deck_parts(p, "/abs/cells.spice")
    assert header.endswith(".include /abs/cells.spice\n")
    assert ".param tper" not in header
    assert trailer == ".param vdd=1.8\n.param mismatch_factor=1\n"


def test_deck_parts_fail_on_a_deck_without_cells(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text(RUN_SP.replace(".include cells.spice\n", ""))
    with pytest.raises(rs.SegmentError):
        rs.deck_parts(p, "/abs/cells.spice")


def test_deck_parts_fail_on_an_element_after_the_control_block(tmp_path):
    p = tmp_path / "run.sp"
    p.write_text(RUN_SP.replace(".param mismatch_factor=1\n", "R1 a 0 1k\n"))
    with pytest.raises(rs.SegmentError):
        rs.deck_parts(p, "/abs/cells.spice")


def test_sndr_of_an_ideal_6_bit_quantizer():
    n, cycles = rs.SINE
    x = rs.SINE_AMP_V * np.sin(2 * np.pi * cycles * (np.arange(n) + 0.5) / n)
    assert rs.sndr_db(rr.ideal_code(x), cycles) == pytest.approx(38, abs=1.5)


def test_sndr_falls_with_a_wrong_code_and_finds_the_signal_bin():
    n, cycles = rs.SINE
    x = rs.SINE_AMP_V * np.sin(2 * np.pi * cycles * (np.arange(n) + 0.5) / n)
    codes = rr.ideal_code(x)
    bad = codes.copy()
    bad[10] += 8
    assert rs.sndr_db(bad, cycles) < rs.sndr_db(codes, cycles) - 6
    # an empty bin holds no signal: the record does not give a figure
    with pytest.raises(rs.SegmentError):
        rs.sndr_db(codes, cycles + 1)


def test_sndr_fails_on_a_short_record():
    with pytest.raises(rs.SegmentError):
        rs.sndr_db([1, 2, 3], 1)


def test_segment_size_covers_the_ramp():
    assert rs.segment_size(64, 4) == 16
    assert rs.segment_size(128, 4) == 32
    assert rs.segment_size(65, 4) == 17
    assert rs.segment_size(10, 0) == 10
