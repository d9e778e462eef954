from pathlib import Path

import numpy as np
import pytest

from fritfold import core_dc as cd
from fritfold.chain import Chain

CASES = Path(__file__).parent / "cases"


def sweep(chain=None, step=1e-3, lo=-0.44, hi=0.44):
    """x and u2..u6 as core_dc.dat holds them, from the static chain equations."""
    x = np.arange(lo, hi + step / 2, step)
    ch = chain or Chain()
    u = ch.residues(x) + ch.c[:, None]          # what the comparators see, offsets included
    return {"x": x, **{f"u{k}": u[k - 1] for k in range(2, 7)}}


def write(path, w):
    cols = list(cd.COLUMNS)
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*(w[c] for c in cols)):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


def test_ideal_chain_gives_every_code_and_zero_dnl():
    figs, missing, trans = cd.analyse(sweep(step=0.1e-3))
    assert figs["static_missing_codes"] == 0 and missing == []
    assert figs["static_dnl_max_lsb"] < 0.02          # the sweep's 0.1 mV step, 0.008 LSB a side
    assert figs["static_end_low_mv"] == pytest.approx(-387.5, abs=0.1)
    assert figs["static_end_high_mv"] == pytest.approx(387.5, abs=0.1)
    assert figs["static_nonmonotonic"] == 0
    assert len(trans) == 63


def test_decode_known_codes():
    # x = -399 mV: code 0; x = +1 mV: code 32; x = -1 mV: code 31; x = +399: code 63
    w = sweep(step=0.1e-3)
    c = cd.codes(w)
    for xv, code in ((-0.399, 0), (-0.001, 31), (0.001, 32), (0.399, 63), (-0.2001, 15), (0.2001, 48)):
        assert c[np.argmin(np.abs(w["x"] - xv))] == code


def test_shifted_bit6_threshold_known_dnl_both_orders():
    # comparator 6 offset: +0.2 of u6 moves its transitions by 0.2 / 32 of 400 mV = 2.5 mV,
    # so a code beside each bit-6 transition gains 0.2 LSB and its neighbour loses 0.2 LSB
    for sign in (+1, -1):
        ch = Chain(comps=(0, 0, 0, 0, 0, sign * 0.2))
        figs, _, _ = cd.analyse(sweep(ch, step=0.1e-3))
        assert figs["static_dnl_max_lsb"] == pytest.approx(0.2, abs=0.02)


def test_lost_code_is_counted():
    # comparator 6 offset beyond u6's swing: bit 6 never changes, half the codes are lost
    ch = Chain(comps=(0, 0, 0, 0, 0, 1.2))
    figs, missing, _ = cd.analyse(sweep(ch, step=0.1e-3))
    assert figs["static_missing_codes"] == 32 and len(missing) == 32


def test_stage_gain_error_moves_the_ends():
    # stage 1 2% low: the ends move outward, unequal on both sides only through the comparators
    ch = Chain(gains=(1.96, 2, 2, 2, 2))
    figs, _, _ = cd.analyse(sweep(ch, step=0.1e-3))
    assert figs["static_end_low_mv"] < -387.6 and figs["static_end_high_mv"] > 387.6


def test_missing_file_fails(tmp_path):
    with pytest.raises(cd.CoreDcError):
        cd.read(tmp_path / "none.dat")


def test_garbled_file_fails():
    with pytest.raises(cd.CoreDcError):
        cd.read(CASES / "core_dc_garbled.dat")


def test_missing_column_fails(tmp_path):
    p = tmp_path / "c.dat"
    p.write_text("x u2 u3 u4 u5\n0 0 0 0 0\n1 1 1 1 1\n2 2 2 2 2\n")
    with pytest.raises(cd.CoreDcError):
        cd.read(p)


def test_short_or_coarse_sweep_fails():
    with pytest.raises(cd.CoreDcError):
        cd.analyse(sweep(lo=-0.3, hi=0.44))
    with pytest.raises(cd.CoreDcError):
        cd.analyse(sweep(step=5e-3))


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    write(tmp_path / "core_dc.dat", sweep(step=0.5e-3))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cd.main() == 0
    out = capsys.readouterr().out
    assert "static_missing_codes = 0" in out
    assert (tmp_path / "core_dc_bins.txt").is_file()


def test_main_fails_without_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cd.main() == 1
