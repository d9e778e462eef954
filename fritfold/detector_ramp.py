"""The detector's threshold from a ramp of its bus difference (benches/detector_offset.sp)."""
import numpy as np

from fritfold.core_kick import falls, rises
from fritfold.wrdata import logic_level, read_columns

COLUMNS = ("time", "clk", "sdet", "det", "busa", "busb")
# the bus is read this long before the detector's strobe crosses mid supply, ahead of the clock's
# own edge and of any kick
PRE_STROBE_S = 1e-9


class RampError(Exception):
    """The record can't give a threshold: missing, garbled, short or undecided."""


def read(path):
    w = read_columns(path, COLUMNS, RampError)
    if np.any(np.diff(w["time"]) <= 0):
        raise RampError(f"{path}: time does not increase")
    return w


def reads(w, vdd, period):
    """-> (time, bus, det) a strobe: the time just before each detector strobe, busb - busa in V
    there, and det as the engine reads it on the clock's next falling edge, which must come
    within three quarters of a period."""
    t = np.asarray(w["time"], float)
    half = vdd / 2
    strobes = rises(t, np.asarray(w["sdet"], float), half)
    edges = falls(t, np.asarray(w["clk"], float), half)
    at, bus, det = [], [], []
    for ts in strobes:
        if ts - PRE_STROBE_S < t[0]:
            continue
        after = edges[edges > ts]
        if not len(after):
            break
        if after[0] - ts > 0.75 * period:
            raise RampError(f"no falling clock edge within 0.75 period of the strobe at "
                            f"{ts * 1e9:.2f} ns")
        tb = ts - PRE_STROBE_S
        at.append(tb)
        bus.append(float(np.interp(tb, t, w["busb"]) - np.interp(tb, t, w["busa"])))
        det.append(logic_level(float(np.interp(after[0], t, w["det"])), vdd,
                               f"det at {after[0] * 1e9:.2f} ns", RampError))
    return np.array(at), np.array(bus), np.array(det, int)


def threshold(bus, det, skip):
    """-> (offset, band) in V from reads along a rising ramp, the first `skip` left out: the
    offset is halfway between the last read of 0 and the first read of 1, and the band their
    distance, one step where the reads turn once."""
    bus = np.asarray(bus, float)[skip:]
    det = np.asarray(det, int)[skip:]
    if len(bus) < 2:
        raise RampError(f"{len(bus)} reads after the first {skip}")
    if np.any(np.diff(bus) <= 0):
        raise RampError("the bus difference does not rise from read to read")
    if det[0] != 0:
        raise RampError(f"det reads 1 at {bus[0] * 1e3:.3f} mV, the ramp's first counted read")
    if det[-1] != 1:
        raise RampError(f"det reads 0 at {bus[-1] * 1e3:.3f} mV, the ramp's last read")
    last0 = bus[np.nonzero(det == 0)[0][-1]]
    first1 = bus[np.nonzero(det == 1)[0][0]]
    return (last0 + first1) / 2, abs(last0 - first1)
