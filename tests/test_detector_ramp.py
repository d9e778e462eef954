import numpy as np
import pytest

from fritfold import detector_ramp as dr

VDD = 1.8
PERIOD = 100e-9
STROBE_LAG = 0.4e-9     # sdet after clk's rising edge
DECIDE = 3e-9           # det settles this long after the strobe
STEP = 0.25e-3


def record(offset, n=14, start=-2e-3, step=STEP, decide=DECIDE, swap=False, mid_det=None):
    """A clocked record: clk rising at (k + 0.5) periods, sdet STROBE_LAG later, the bus
    difference a ramp that is start + k step at strobe k, and det = [bus > offset] from
    `decide` after each strobe to the next one."""
    t = np.arange(0.0, n * PERIOD + 5e-9, 0.1e-9)
    clk = np.where((t / PERIOD) % 1.0 >= 0.5, VDD, 0.0)
    sdet = np.zeros_like(t)
    det = np.zeros_like(t)
    diff = start + step * (t / PERIOD - 0.5)
    for k in range(n):
        ts = (k + 0.5) * PERIOD + STROBE_LAG
        high = (t >= ts) & (t < ts + PERIOD / 2)
        sdet[high] = VDD
        decided = (t >= ts + decide) & (t < ts + PERIOD + decide)
        if start + step * k > offset:
            det[decided] = VDD
    if mid_det is not None:
        det[(t > mid_det - 5e-9) & (t < mid_det + 5e-9)] = VDD / 2
    busa, busb = 0.6 - diff / 2, 0.6 + diff / 2
    if swap:
        busa, busb = busb, busa
    return {"time": t, "clk": clk, "sdet": sdet, "det": det, "busa": busa, "busb": busb}


def write(path, w):
    names = list(dr.COLUMNS)
    lines = [" ".join(names)]
    lines += [" ".join(f"{w[n][i]:.12e}" for n in names) for i in range(len(w["time"]))]
    path.write_text("\n".join(lines) + "\n")


def test_threshold_of_a_known_offset():
    at, bus, det = dr.reads(record(offset=0.6e-3), VDD, PERIOD)
    assert len(bus) == 14
    offset, band = dr.threshold(bus, det, 2)
    # reads at -2 + 0.25 k mV: the last 0 at 0.5 mV, the first 1 at 0.75 mV
    assert offset == pytest.approx(0.625e-3, abs=2e-6)
    assert band == pytest.approx(STEP, rel=1e-3)
    assert at[0] == pytest.approx(0.5 * PERIOD + STROBE_LAG - dr.PRE_STROBE_S, abs=0.2e-9)


def test_negative_offset_and_a_swapped_bus():
    offset, _ = dr.threshold(*dr.reads(record(offset=-1.1e-3), VDD, PERIOD)[1:], 2)
    assert offset == pytest.approx(-1.125e-3, abs=2e-6)
    # the bus swapped: the same decisions against a falling difference
    with pytest.raises(dr.RampError, match="does not rise"):
        dr.threshold(*dr.reads(record(offset=-1.1e-3, swap=True), VDD, PERIOD)[1:], 2)


def test_det_is_read_on_the_falling_edge():
    # a detector that settles 30 ns after its strobe is read by the engine at the falling edge,
    # 50 ns after the rising one; a read at the next strobe would give the same, a read at the
    # strobe itself the previous decision
    late = dr.reads(record(offset=0.6e-3, decide=30e-9), VDD, PERIOD)
    offset, _ = dr.threshold(*late[1:], 2)
    assert offset == pytest.approx(0.625e-3, abs=2e-6)
    # settled only after the falling edge: every read is the previous decision, one step late
    after = dr.reads(record(offset=0.6e-3, decide=60e-9), VDD, PERIOD)
    offset, _ = dr.threshold(*after[1:], 2)
    assert offset == pytest.approx(0.875e-3, abs=2e-6)


def test_lead_reads_are_left_out():
    bus = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]) * 1e-3
    det = np.array([1, 0, 0, 0, 1, 1])
    with pytest.raises(dr.RampError, match="first counted read"):
        dr.threshold(bus, det, 0)
    assert dr.threshold(bus, det, 1)[0] == pytest.approx(0.5e-3)


def test_reads_that_turn_twice_widen_the_band():
    bus = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]) * 1e-3
    det = np.array([0, 0, 1, 0, 1, 1])
    offset, band = dr.threshold(bus, det, 0)
    # last 0 at 1 mV, first 1 at 0 mV
    assert offset == pytest.approx(0.5e-3)
    assert band == pytest.approx(1e-3)
    # and in the other order of the same two turns
    det = np.array([0, 1, 0, 0, 1, 1])
    offset, band = dr.threshold(bus, det, 0)
    assert offset == pytest.approx(0.0)
    assert band == pytest.approx(2e-3)


def test_a_ramp_that_never_crosses_fails():
    bus, det = dr.reads(record(offset=10e-3), VDD, PERIOD)[1:]
    with pytest.raises(dr.RampError, match="last read"):
        dr.threshold(bus, det, 2)
    bus, det = dr.reads(record(offset=-10e-3), VDD, PERIOD)[1:]
    with pytest.raises(dr.RampError, match="first counted read"):
        dr.threshold(bus, det, 2)
    with pytest.raises(dr.RampError, match="reads after"):
        dr.threshold(bus[:3], det[:3], 2)


def test_an_undecided_det_fails():
    with pytest.raises(dr.RampError, match="neither low nor high"):
        dr.reads(record(offset=0.6e-3, mid_det=6 * PERIOD), VDD, PERIOD)


def test_file_round_trip_and_bad_files(tmp_path):
    write(tmp_path / "ramp.dat", record(offset=0.6e-3))
    w = dr.read(tmp_path / "ramp.dat")
    assert dr.threshold(*dr.reads(w, VDD, PERIOD)[1:], 2)[0] == pytest.approx(0.625e-3, abs=2e-6)
    with pytest.raises(dr.RampError, match="no waveform file"):
        dr.read(tmp_path / "missing.dat")
    text = (tmp_path / "ramp.dat").read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(text[:50] + ["1.0 x 2 3 4 5"] + text[51:]))
    with pytest.raises(dr.RampError, match="unparsed"):
        dr.read(tmp_path / "garbled.dat")
    (tmp_path / "short.dat").write_text("\n".join([text[0].replace("sdet", "s1")] + text[1:]))
    with pytest.raises(dr.RampError, match="missing columns"):
        dr.read(tmp_path / "short.dat")


def test_a_strobe_without_its_read_fails():
    w = record(offset=0.6e-3)
    t = w["time"]
    # the clock stuck high from the fifth cycle on: the strobe there has no falling edge to read
    w["clk"] = np.where(t > 4.6 * PERIOD, VDD, w["clk"])
    w["clk"][-1] = 0.0
    with pytest.raises(dr.RampError, match="no falling clock edge"):
        dr.reads(w, VDD, PERIOD)
