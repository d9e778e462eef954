from pathlib import Path

import numpy as np
import pytest

from fritfold import stage1_trim as st
from fritfold.wrdata import read_columns

CASES = Path(__file__).parent / "cases"
VDD = 1.62
STEP = 0.2e-9
T_RESET = st.RESET_CYCLES * st.PERIOD_S


def search_wave(target, mv_per_code=2.0, strobe_delay=1e-9, invert_det=False, decide_s=5e-9,
                det_lag_s=0.0):
    """The engine's search against a detector that reads bus > 0, with the bus at
    mv_per_code * (target - code) mV: det = 1 while the code is below target. One side of the
    detector's latch rises decide_s after each strobe (None: neither does), and det follows
    det_lag_s after the strobe."""
    t = np.arange(0, st.STOP_CYCLES * st.PERIOD_S, STEP)
    period = st.PERIOD_S
    clk = np.where((t >= period / 2) & ((t - period / 2) % period < period / 2), VDD, 0.0)
    sdet = np.where((t >= period / 2 + strobe_delay)
                    & ((t - period / 2 - strobe_delay) % period < period / 2), VDD, 0.0)
    falls = [k * period for k in range(1, int(st.STOP_CYCLES) + 1) if k * period > T_RESET]
    setup, reads = falls[2], [falls[n - 1] for n in st.SEARCH_READS]
    code = np.full(len(t), st.MID_CODE)
    det = np.zeros(len(t))
    bus = np.zeros(len(t))
    latch = np.zeros(len(t))
    on = (t >= setup) & (t < reads[-1] + period / 2)
    current = st.MID_CODE
    for n, tr in enumerate(reads):
        bit = 3 - n
        held = (t >= tr - period) & (t < tr)
        bus[held] = 1e-3 * mv_per_code * (target - current)
        grow = bus[held][0] > 0
        strobe = tr - period / 2 + strobe_delay
        det[(t >= strobe + det_lag_s) & (t < strobe + det_lag_s + period)] = VDD * grow
        if decide_s is not None:
            latch[(t >= strobe + decide_s) & (t < strobe + period / 2)] = VDD
        if not grow:
            current -= 1 << bit
        if bit:
            current += 1 << (bit - 1)
        code[t >= tr] = current
    if invert_det:
        det = VDD - det
    w = {"time": t, "clk": clk, "sdet": sdet, "det": det, "fl1": np.zeros(len(t)),
         "hb1": np.where(on, VDD, 0.0), "en1": np.where(on, VDD, 0.0),
         "busa": np.full(len(t), 0.65), "busb": 0.65 + bus,
         "xdet.sp": latch, "xdet.sn": np.zeros(len(t)),
         "p1a": np.full(len(t), 0.66), "p1b": np.where(t < setup, 0.63, 0.70)}
    for k in range(4):
        w[f"tb1_{k}"] = VDD * ((code >> k) & 1)
    return w


def test_search_known_answer():
    steps, code, flag = st.search_trace(search_wave(5.5), VDD, T_RESET)
    assert [s[0] for s in steps] == [8, 4, 6, 5]
    assert [s[1] for s in steps] == [0, 1, 0, 1]
    assert [s[2] for s in steps] == pytest.approx([-5e-3, 3e-3, -1e-3, 1e-3], abs=1e-9)
    assert [s[3] for s in steps] == pytest.approx([5e-9] * 4, abs=2 * STEP)
    assert code == 5
    assert flag == 0


def test_decision_at_the_read_edge_is_read():
    # det settles 0.3 ns before the falling edge that reads it, as the engine sees it
    lag = st.PERIOD_S / 2 - 1e-9 - 0.3e-9
    steps, code, _ = st.search_trace(search_wave(5.5, decide_s=lag, det_lag_s=lag), VDD, T_RESET)
    assert [s[1] for s in steps] == [0, 1, 0, 1]
    assert [s[3] for s in steps] == pytest.approx([lag] * 4, abs=2 * STEP)
    assert code == 5


def test_undecided_latch_is_seen():
    steps = st.search_trace(search_wave(5.5, decide_s=None), VDD, T_RESET)[0]
    assert [s[3] for s in steps] == [None] * 4
    steps = st.search_trace(search_wave(5.5, decide_s=20e-9), VDD, T_RESET)[0]
    assert [s[3] for s in steps] == pytest.approx([20e-9] * 4, abs=2 * STEP)


def test_search_ends():
    assert st.search_trace(search_wave(20), VDD, T_RESET)[1] == 15
    assert st.search_trace(search_wave(-3), VDD, T_RESET)[1] == 0


def test_det_read_against_the_lines_fails():
    with pytest.raises(st.BenchError, match="tried at code"):
        st.search_trace(search_wave(5.5, invert_det=True), VDD, T_RESET)


def test_undecided_det_fails():
    w = search_wave(5.5)
    w["det"] = np.full(len(w["time"]), VDD / 2)
    with pytest.raises(st.BenchError, match="neither low nor high"):
        st.search_trace(w, VDD, T_RESET)


def test_short_record_fails():
    w = search_wave(5.5)
    keep = w["time"] < 850e-9
    with pytest.raises(st.BenchError, match="falling clock edges"):
        st.search_trace({k: v[keep] for k, v in w.items()}, VDD, T_RESET)


def test_switch_off_at_a_read_fails():
    w = search_wave(5.5)
    w["en1"] = np.zeros(len(w["time"]))
    with pytest.raises(st.BenchError, match="en1 is low"):
        st.search_trace(w, VDD, T_RESET)


def test_draw_check():
    # the pre-fold difference before the switch closes is -30 mV
    x = np.linspace(-0.06, 0.06, 121)
    same = {"x": x, "pf": 6.0 * (x - 0.005)}
    assert st.draw_check(search_wave(5.5), same, VDD) == pytest.approx(0.0, abs=1e-9)
    other = {"x": x, "pf": 6.0 * (x + 0.005)}
    with pytest.raises(st.BenchError, match="one mismatch draw"):
        st.draw_check(search_wave(5.5), other, VDD)


def test_sweep_figures_known():
    x = np.linspace(-0.06, 0.06, 121)
    # a pre-fold difference twice as steep near its null as away from it
    pf = 3.0 * (x - 0.002) + 3.0 * np.clip(x - 0.002, -0.005, 0.005)
    w = {"x": x, "d": -0.3 * np.abs(x - 0.003) + 0.15, "pf": pf}
    fold, null, gain = st.sweep_figures(w)
    assert fold == pytest.approx(0.003, abs=1e-9)
    assert null == pytest.approx(0.002, abs=1e-9)
    assert gain == pytest.approx(6.0, rel=1e-9)
    # the pre-fold difference with its sign swapped still crosses at the same point, but its
    # gain turns negative
    w["pf"] = -w["pf"]
    assert st.sweep_figures(w)[2] == pytest.approx(-6.0, rel=1e-9)


def test_zero_cross_twice_fails():
    x = np.linspace(-0.06, 0.06, 241)
    with pytest.raises(st.BenchError, match="crosses zero 2 times"):
        st.zero_cross(x, x * x - 1e-4)


def test_garbled_sweep_fails():
    with pytest.raises(st.BenchError):
        st.read_sweep(CASES / "stage1_trim_sweep_garbled.dat")
    with pytest.raises(st.BenchError):
        read_columns(CASES / "stage1_trim_sweep_garbled.dat", st.SWEEP_COLUMNS, st.BenchError)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(st.BenchError, match="no waveform file"):
        st.read_sweep(tmp_path / "after.dat")


def write_ramp(path, t, x):
    rows = ["time x d pf"] + [f"{a:.9e} {b:.9e} {0.15 - 0.3 * abs(b):.9e} {6 * b:.9e}"
                              for a, b in zip(t, x)]
    path.write_text("\n".join(rows) + "\n")


def test_ramp_read_drops_the_hold(tmp_path):
    t = np.linspace(0, st.RAMP_HOLD_S + st.RAMP_S, 251)
    x = np.interp(t, [0, st.RAMP_HOLD_S, st.RAMP_HOLD_S + st.RAMP_S], [-0.06, -0.06, 0.06])
    write_ramp(tmp_path / "before.dat", t, x)
    w = st.read_sweep(tmp_path / "before.dat")
    assert w["time"][0] >= st.RAMP_HOLD_S
    assert w["x"][0] > -0.06 and w["x"][-1] == pytest.approx(0.06)


def test_ramp_that_does_not_rise_fails(tmp_path):
    t = np.linspace(st.RAMP_HOLD_S, st.RAMP_HOLD_S + st.RAMP_S, 100)
    write_ramp(tmp_path / "after.dat", t, np.linspace(0.06, -0.06, 100))
    with pytest.raises(st.BenchError, match="does not rise"):
        st.read_sweep(tmp_path / "after.dat")


def test_ramp_cut_short_fails(tmp_path):
    t = np.linspace(st.RAMP_HOLD_S, st.RAMP_HOLD_S + st.RAMP_S / 2, 100)
    write_ramp(tmp_path / "after.dat", t, np.linspace(-0.06, 0.0, 100))
    with pytest.raises(st.BenchError, match="short of"):
        st.read_sweep(tmp_path / "after.dat")
