from pathlib import Path

import numpy as np
import pytest

from fritfold import core_kick as ck

CASES = Path(__file__).parent / "cases"
T = 100e-9
DT = 0.1e-9


def synth(kicks, ncyc=4, vdd=1.8, spacing=6e-9, drop_strobe=None, dips=None):
    """Clock and strobes of the core; kicks = {(cycle, k): du} steps u_k by du at strobe k - 1
    of that cycle and back at the falling edge. Cycle 0 is the first, which is not measured.
    dips = {(cycle, k, side, delay): v}: comparator k's cascode on that side at v for 0.5 ns from
    delay after its strobe, 0.5 V elsewhere."""
    t = np.arange(0, (ncyc + 1) * T, DT)
    ph = (t - T / 2) % T
    clk = np.where((t >= T / 2) & (ph < T / 2), vdd, 0.0)
    w = {"time": t, "clk": clk, "x": np.full_like(t, -0.1)}
    for k in range(1, 7):
        on = (t >= T / 2) & (ph >= (k - 1) * spacing + 0.5e-9) & (ph < T / 2)
        w[f"s{k}"] = np.where(on, vdd, 0.0)
        if drop_strobe == k:
            w[f"s{k}"] = np.zeros_like(t)
    for k in range(2, 7):
        u = np.full_like(t, 0.3)
        for (c, kk), du in kicks.items():
            if kk != k:
                continue
            t0 = T / 2 + c * T
            u[(t >= t0 + (k - 2) * spacing + 1e-9) & (t < t0 + T / 2)] += du
        w[f"u{k}"] = u
    for k in range(1, 7):
        for side in "ab":
            mk = np.full_like(t, 0.5)
            for (c, kk, sd, delay), v in (dips or {}).items():
                if (kk, sd) != (k, side):
                    continue
                t0 = T / 2 + c * T + (k - 1) * spacing + 0.5e-9 + delay
                mk[(t >= t0) & (t < t0 + 0.5e-9)] = v
            w[f"mk{side}{k}"] = mk
    return w


def write(path, w):
    cols = list(ck.COLUMNS)
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*(w[c] for c in cols)):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_no_kick_reads_zero():
    f = ck.analyse(synth({}))
    assert f["kick_err_x_mv_max"] == pytest.approx(0, abs=1e-9)
    assert f["kick_cycles"] == 3


def test_known_kick_referred_to_x():
    # u3 moved by -0.1 at comparator 3's strobe: 0.1 x 400 mV / 4 = 10 mV at x
    f = ck.analyse(synth({(1, 3): -0.1}))
    assert f["kick_err_x_mv_k3"] == pytest.approx(10.0, rel=1e-3)
    assert f["kick_err_x_mv_max"] == pytest.approx(10.0, rel=1e-3)
    assert f["kick_err_u_max"] == pytest.approx(0.1, rel=1e-3)
    # the same 0.1 on u6 is 0.1 x 400 / 32 = 1.25 mV at x
    f = ck.analyse(synth({(2, 6): 0.1}))
    assert f["kick_err_x_mv_k6"] == pytest.approx(1.25, rel=1e-3)


def test_worst_cycle_in_both_orders():
    a = ck.analyse(synth({(1, 4): -0.1, (2, 4): 0.3}))
    b = ck.analyse(synth({(1, 4): 0.3, (2, 4): -0.1}))
    assert a["kick_err_x_mv_k4"] == pytest.approx(0.3 * 400 / 8, rel=1e-3)
    assert b["kick_err_x_mv_k4"] == pytest.approx(a["kick_err_x_mv_k4"], rel=1e-9)


def test_worst_comparator_in_both_orders():
    a = ck.analyse(synth({(1, 2): 0.05, (1, 5): 0.5}))      # 10 mV at k=2, 12.5 mV at k=5
    b = ck.analyse(synth({(1, 2): 0.4, (1, 5): 0.05}))      # 80 mV at k=2, 1.25 mV at k=5
    assert a["kick_err_x_mv_max"] == pytest.approx(12.5, rel=1e-3)
    assert b["kick_err_x_mv_max"] == pytest.approx(80.0, rel=1e-3)


def test_cycle_after_an_input_move_is_left_out():
    # x moves at the falling edge before cycle 2: cycle 2 is skipped, its kick not counted
    w = synth({(2, 3): -0.5, (3, 3): -0.1})
    w["x"] = np.where(w["time"] >= 2 * T, 0.1, -0.1)
    f = ck.analyse(w)
    assert f["kick_cycles"] == 2
    assert f["kick_err_x_mv_k3"] == pytest.approx(10.0, rel=1e-3)


def test_cascode_dip_inside_the_window():
    f = ck.analyse(synth({}))
    assert f["mk_vds_min_v"] == pytest.approx(0.5, abs=1e-9)
    f = ck.analyse(synth({}, dips={(1, 1, "a", 1e-9): 0.08}))
    assert f["mk_vds_min_v"] == pytest.approx(0.08, abs=1e-9)
    # the smaller of two dips, in both orders and on either side
    a = ck.analyse(synth({}, dips={(1, 3, "a", 1e-9): 0.2, (2, 5, "b", 2e-9): 0.05}))
    b = ck.analyse(synth({}, dips={(1, 3, "b", 1e-9): 0.05, (2, 5, "a", 2e-9): 0.2}))
    assert a["mk_vds_min_v"] == pytest.approx(0.05, abs=1e-9)
    assert b["mk_vds_min_v"] == pytest.approx(0.05, abs=1e-9)


def test_cascode_dip_outside_the_window_is_left_out():
    # 20 ns after the strobe, after the window's 5 ns
    f = ck.analyse(synth({}, dips={(1, 2, "a", 20e-9): 0.01}))
    assert f["mk_vds_min_v"] == pytest.approx(0.5, abs=1e-9)


def test_missing_strobe_fails():
    with pytest.raises(ck.CoreKickError):
        ck.analyse(synth({}, drop_strobe=4))


def test_no_clock_fails():
    w = synth({})
    w["clk"] = np.zeros_like(w["clk"])
    with pytest.raises(ck.CoreKickError):
        ck.analyse(w)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ck.CoreKickError):
        ck.read(tmp_path / "none.dat")
    with pytest.raises(ck.CoreKickError):
        ck.read(CASES / "core_kick_garbled.dat")


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / "core_kick.dat", synth({(1, 3): -0.1}, ncyc=3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ck.main() == 0
    assert "kick_err_x_mv_k3 = 10" in capsys.readouterr().out
    (tmp_path / "core_kick.dat").unlink()
    assert ck.main() == 1
