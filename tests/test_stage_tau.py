import re
from pathlib import Path

import numpy as np
import pytest

from fritfold import stage_tau as st

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DT = 0.05e-9


def synth(taus, gains=(1, 2, -2, 2, -2, 2), skip=0):
    """x through six nodes, node k+1 a first-order lag of tau_k (s) behind node k times a gain:
    stage k's time constant is taus[k]; a dict taus[(k, slot)] overrides one slot."""
    pts = st.pwl_points()
    t = np.arange(0, st.T_FIRST_S + len(st.schedule()) * st.SLOT_S + 1e-9, DT)
    x = np.interp(t, [p[0] for p in pts], [p[1] for p in pts])
    w = {"time": t, "x": x, "d1": x * gains[0]}
    for k in range(1, 6):
        tau = np.full_like(t, taus[k])
        for (kk, slot), v in taus.get("slots", {}).items():
            if kk == k:
                t0 = st.T_FIRST_S + slot * st.SLOT_S
                tau[(t >= t0) & (t < t0 + st.SLOT_S)] = v
        out = np.empty_like(t)
        out[0] = w[f"d{k}"][0] * gains[k]
        src = w[f"d{k}"] * gains[k]
        for i in range(1, len(t)):
            out[i] = out[i - 1] + (src[i] - out[i - 1]) * (1 - np.exp(-DT / tau[i]))
        w[f"d{k + 1}"] = out
    return w


@pytest.fixture(scope="module")
def base():
    return synth({1: 2e-9, 2: 3e-9, 3: 4e-9, 4: 5e-9, 5: 2.5e-9})


def test_known_time_constants(base):
    f = st.analyse(base)
    for k, tau in ((1, 2.0), (2, 3.0), (3, 4.0), (4, 5.0), (5, 2.5)):
        assert f[f"stage{k}_tau_ns_max"] == pytest.approx(tau, rel=0.03)
        assert f[f"stage{k}_tau_ns_1R"] == pytest.approx(tau, rel=0.03)
        assert f[f"stage{k}_tau_ns_0p5L"] == pytest.approx(tau, rel=0.03)
    assert f["stage_tau_ns_max"] == pytest.approx(5.0, rel=0.03)


def test_a_gain_or_its_sign_does_not_enter(base):
    f = st.analyse(synth({1: 2e-9, 2: 3e-9, 3: 4e-9, 4: 5e-9, 5: 2.5e-9}, gains=(1, -3, 2, 2, -1, 4)))
    assert f["stage3_tau_ns_max"] == pytest.approx(4.0, rel=0.03)


def test_one_slow_slot_in_both_orders():
    rows = st.schedule()
    near = next(i for i, r in enumerate(rows) if r[:3] == (2, 0.5, 1))
    far = next(i for i, r in enumerate(rows) if r[:3] == (2, 5, -1))
    a = st.analyse(synth({1: 2e-9, 2: 2e-9, 3: 2e-9, 4: 2e-9, 5: 2e-9,
                          "slots": {(2, near): 6e-9, (2, far): 3e-9}}))
    b = st.analyse(synth({1: 2e-9, 2: 2e-9, 3: 2e-9, 4: 2e-9, 5: 2e-9,
                          "slots": {(2, near): 3e-9, (2, far): 6e-9}}))
    assert a["stage2_tau_ns_0p5R"] == pytest.approx(6.0, rel=0.05)
    assert b["stage2_tau_ns_5L"] == pytest.approx(6.0, rel=0.05)
    assert a["stage2_tau_ns_max"] == pytest.approx(6.0, rel=0.05)
    assert b["stage2_tau_ns_max"] == pytest.approx(6.0, rel=0.05)
    assert a["stage_tau_ns_max"] == pytest.approx(b["stage_tau_ns_max"], rel=1e-3)


def test_position_referred_to_x(base):
    f = st.analyse(base)
    # here d3 = -4 x, settled about x = 0.1 + 1 LSB: -0.45 V, or -3 in u, 0.1 V of x a unit of u
    assert f["stage3_at_lsb_1R"] == pytest.approx(-4 * 0.1125 / 0.15 * 0.1 / 0.0125, rel=1e-3)


def test_input_off_the_schedule_fails(base):
    w = dict(base)
    w["x"] = base["x"] + 1e-3
    with pytest.raises(st.StageTauError, match="schedule"):
        st.analyse(w)


def test_unsettled_node_fails():
    w = synth({1: 2e-9, 2: 60e-9, 3: 2e-9, 4: 2e-9, 5: 2e-9})
    with pytest.raises(st.StageTauError, match="settled"):
        st.analyse(w)


def test_short_record_fails(base):
    w = {n: v[: len(v) // 2] for n, v in base.items()}
    with pytest.raises(st.StageTauError, match="ends"):
        st.analyse(w)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(st.StageTauError):
        st.read(tmp_path / "none.dat")
    with pytest.raises(st.StageTauError):
        st.read(CASES / "stage_tau_garbled.dat")


def test_deck_input_follows_the_schedule():
    text = (ROOT / "benches" / "stage_tau.sp").read_text()
    lsb = float(re.search(r"\.param lsb=([0-9.e-]+)", text).group(1))
    body = re.search(r"Vx xi 0 PWL\((.*?)\)\n", text, re.S).group(1).replace("\n+", " ")
    tokens = re.findall(r"\{[^}]*\}|\S+", body)
    values = []
    for tok in tokens:
        if tok.startswith("{"):
            values.append(eval(tok[1:-1], {"lsb": lsb}))
        else:
            m = re.fullmatch(r"([0-9.]+)(n?)", tok)
            values.append(float(m.group(1)) * (1e-9 if m.group(2) else 1))
    pts = list(zip(values[0::2], values[1::2]))
    want = st.pwl_points()
    assert len(pts) == len(want)
    for (ta, va), (tb, vb) in zip(pts, want):
        assert ta == pytest.approx(tb, abs=1e-12)
        assert va == pytest.approx(vb, abs=1e-9)
