"""Static and dynamic figures of a converter's codes: missing codes, DNL and INL from a slow ramp
(histogram method, terminal-based INL), SNDR of a coherent sine record."""
import numpy as np

LSB_V = 12.5e-3
FULL_SCALE_V = 0.4
NCODES = 64


class LinearityError(Exception):
    pass


def ideal_code(x):
    return np.clip(np.floor((np.asarray(x, float) + FULL_SCALE_V) / LSB_V), 0, NCODES - 1).astype(int)


def ramp_figures(x, codes, per_code_min=16):
    """x: a uniform ascending ramp over the full scale, codes: the converter's codes there.
    DNL of codes 1 to 62 from their counts against the mean count, INL of the transitions 1 to
    63 against the line through the first and last."""
    x = np.asarray(x, float)
    codes = np.asarray(codes)
    if x.ndim != 1 or x.shape != codes.shape or len(x) < NCODES * per_code_min:
        raise LinearityError(f"a ramp needs at least {NCODES * per_code_min} conversions, got {len(x)}")
    step = np.diff(x)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise LinearityError("the ramp's input does not rise in equal steps")
    if np.mean(step) > LSB_V / per_code_min * 1.001:
        raise LinearityError(f"the ramp has fewer than {per_code_min} points a code")
    if x[0] > -FULL_SCALE_V + LSB_V or x[-1] < FULL_SCALE_V - LSB_V:
        raise LinearityError("the ramp does not cover codes 0 and 63")
    if np.any((codes < 0) | (codes >= NCODES)):
        raise LinearityError("a code outside 0..63")
    counts = np.bincount(codes, minlength=NCODES)
    missing = int(np.count_nonzero(counts == 0))
    inner = counts[1:NCODES - 1].astype(float)
    dnl = inner / inner.mean() - 1
    edges = np.cumsum(counts)[:NCODES - 1].astype(float)       # transitions 1..63, in steps
    line = edges[0] + (edges[-1] - edges[0]) * np.arange(NCODES - 1) / (NCODES - 2)
    inl = (edges - line) / inner.mean()
    nonmonotonic = int(np.count_nonzero(np.diff(codes) < 0))
    return {"missing_codes": missing, "dnl_max_lsb": float(np.max(np.abs(dnl))),
            "inl_max_lsb": float(np.max(np.abs(inl))), "nonmonotonic_steps": nonmonotonic,
            "dnl": dnl, "inl": inl}


def sndr_db(values, cycles):
    """The signal's bin against every other bin but DC, of a coherent record of `cycles` whole
    periods."""
    v = np.asarray(values, float)
    n = len(v)
    if n < 8 or not 0 < cycles < n / 2:
        raise LinearityError(f"no coherent record: {n} points, {cycles} cycles")
    if np.gcd(int(cycles), n) != 1:
        raise LinearityError(f"{cycles} cycles in {n} points repeat the same samples")
    power = np.abs(np.fft.rfft(v - np.mean(v))) ** 2
    signal = power[cycles]
    rest = float(np.sum(power[1:])) - signal
    if signal <= 0 or rest <= 0:
        raise LinearityError("no signal or no error in the record")
    return float(10 * np.log10(signal / rest))
