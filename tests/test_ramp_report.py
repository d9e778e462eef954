from pathlib import Path

import numpy as np
import pytest

from fritfold import ramp_report as rr

CASES = Path(__file__).parent / "cases"
T = 100e-9


def synth(ramp="fine", start_cycle=30, cal_cycle=22, codes=None, step_scale=1.0,
          latency=rr.LATENCY, extra_cycles=4, dt=1e-9):
    """A waveform as the ramp decks write it, from an ideal converter unless codes are given."""
    count, step, first = rr.RAMPS[ramp]
    t_rst = 270e-9                                  # reset released between edges at 250 and 350 ns
    edge0 = 350e-9                                  # first rising edge after release
    n_edges = start_cycle + count + latency + extra_cycles
    t_end = edge0 + n_edges * T
    t = np.arange(0, t_end, dt)
    clk = np.where(((t - 50e-9) % T) < T / 2, 1.8, 0.0) * (t >= 50e-9)
    rstn = np.where(t >= t_rst, 1.8, 0.0)
    done_t = edge0 + (cal_cycle - 1) * T + 5e-9
    cal_done = (t >= done_t).astype(float)
    # input: value n holds from the falling edge before strobe n
    strobe0 = edge0 + (start_cycle - 1) * T
    n = np.floor((t - (strobe0 - T / 2)) / T)
    n = np.clip(n, 0, None)
    x = -rr.FULL_SCALE_V + (first + step_scale * step * n) * rr.LSB_V
    if codes is None:
        codes = rr.ideal_code(-rr.FULL_SCALE_V + (first + step * np.arange(count)) * rr.LSB_V)
    codes = np.asarray(codes)
    # code k is put out on the falling edge latency - 0.5 cycles after its strobe
    code_t = np.zeros_like(t, dtype=int)
    for k, c in enumerate(codes):
        code_t[t >= strobe0 + (k + latency - 0.5) * T] = c
    valid = (t >= strobe0 - T).astype(float)
    w = {"time": t, "clk": clk, "rstn": rstn, "x": x, "cal_done": cal_done, "valid": valid}
    for i in range(6):
        w[f"c{i}"] = ((code_t >> i) & 1).astype(float)
    return w


def write(w, path):
    names = list(w)
    rows = np.column_stack([w[n] for n in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9g}" for v in r) for r in rows))


def test_ideal_fine_ramp_has_no_missing_codes():
    r = rr.analyse(synth("fine"), "fine", 30)
    assert r["missing_codes"] == 0
    assert r["nonmonotonic_steps"] == 0
    assert r["max_code_error_lsb"] == 0
    assert r["cal_cycles"] == 22
    assert list(r["codes"][:4]) == [0, 0, 1, 1]


def test_ideal_coarse_ramp_reads_every_code_once():
    r = rr.analyse(synth("coarse"), "coarse", 30)
    assert list(r["codes"]) == list(range(64))
    assert r["max_code_error_lsb"] == 0


def test_cal_cycles_counts_edges_to_done():
    assert rr.analyse(synth(cal_cycle=37, start_cycle=40), "fine", 40)["cal_cycles"] == 37


def test_missing_code_is_counted():
    ideal = rr.ideal_code(-0.4 + (0.25 + 0.5 * np.arange(128)) * rr.LSB_V)
    codes = ideal.copy()
    codes[codes == 17] = 18                          # code 17 never read
    r = rr.analyse(synth(codes=codes), "fine", 30)
    assert r["missing_codes"] == 1
    assert r["max_code_error_lsb"] == 1


def test_worst_error_in_both_orders():
    ideal = rr.ideal_code(-0.4 + (0.5 + np.arange(64)) * rr.LSB_V)
    a = ideal.copy()
    a[10] += 1
    a[40] -= 3
    b = ideal.copy()
    b[10] -= 3
    b[40] += 1
    for codes in (a, b):
        r = rr.analyse(synth("coarse", codes=codes), "coarse", 30)
        assert r["max_code_error_lsb"] == 3
        assert r["nonmonotonic_steps"] == 1


def test_swapped_step_is_nonmonotonic():
    ideal = rr.ideal_code(-0.4 + (0.5 + np.arange(64)) * rr.LSB_V)
    codes = ideal.copy()
    codes[20], codes[21] = codes[21], codes[20]
    r = rr.analyse(synth("coarse", codes=codes), "coarse", 30)
    assert r["nonmonotonic_steps"] == 1


def test_latency_one_cycle_off_is_caught():
    # a converter whose codes come a cycle later than the report assumes reads half an LSB late
    r = rr.analyse(synth("coarse", latency=rr.LATENCY + 1), "coarse", 30)
    assert r["max_code_error_lsb"] >= 1


def test_wrong_step_fails():
    with pytest.raises(rr.RampError, match="step"):
        rr.analyse(synth("fine", step_scale=2.0), "fine", 30)


def test_wrong_start_cycle_fails():
    with pytest.raises(rr.RampError):
        rr.analyse(synth("fine"), "fine", 29)


def test_no_cal_done_fails():
    w = synth()
    w["cal_done"] = np.zeros_like(w["cal_done"])
    with pytest.raises(rr.RampError, match="cal_done"):
        rr.analyse(w, "fine", 30)


def test_undecided_bit_fails():
    w = synth()
    w["c3"] = np.full_like(w["c3"], 0.5)
    with pytest.raises(rr.RampError, match="undecided"):
        rr.analyse(w, "fine", 30)


def test_short_run_fails():
    with pytest.raises(rr.RampError, match="ends"):
        rr.analyse(synth(extra_cycles=-3), "fine", 30)


def test_file_round_trip(tmp_path):
    p = tmp_path / "ramp.dat"
    write(synth("coarse", dt=2e-9), p)
    assert rr.main(["--ramp", "coarse", "--file", str(p)]) == 0


def test_missing_file_fails(tmp_path):
    assert rr.main(["--ramp", "fine", "--file", str(tmp_path / "none.dat")]) == 1


def test_garbled_file_fails():
    with pytest.raises(rr.RampError, match="unparsed"):
        rr.read_wrdata(CASES / "ramp_garbled.dat")


def test_missing_column_fails():
    with pytest.raises(rr.RampError, match="missing columns"):
        rr.read_wrdata(CASES / "ramp_missing_column.dat")
