"""Post of the model_agree bench (row 2's ramp) and of adc_sine (the sine near 1 MHz): the same
record on the model, with parameters measured on this run's corner and netlists, against the
transistors' codes of the same run."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from fritfold import linearity, model_params, model_run
from fritfold.model_file import ModelFileError
from fritfold.ramp_segments import SINE, SINE_AMP_V, SegmentError, deck_parts

FINE = (128, 0.5, 0.25)      # conversions, step and first input in LSB, as row 2's ramp


class AgreeError(Exception):
    pass


def transistor_codes(path):
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["x_mv", "code", "ideal"]:
        raise AgreeError(f"{path}: not a ramp_codes file")
    try:
        rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise AgreeError(f"{path}: unparsed line") from None
    if rows.ndim != 2 or rows.shape[1] != 3:
        raise AgreeError(f"{path}: rows of other than three columns")
    return rows[:, 0] * 1e-3, rows[:, 1].astype(int)


def compare(model_codes, transistor_codes):
    a, b = np.asarray(model_codes), np.asarray(transistor_codes)
    if a.shape != b.shape or a.ndim != 1 or len(a) == 0:
        raise AgreeError(f"code records of different lengths ({a.shape}, {b.shape})")
    diff = np.abs(a - b)
    return {"differing_conversions": int(np.count_nonzero(diff)),
            "max_code_difference_lsb": int(diff.max())}


def gray(codes):
    c = np.asarray(codes, int)
    return c ^ (c >> 1)


def bit_errors(codes, ideal):
    """Wrong Gray bits against an ideal quantizer, bit 1 (the sign) to bit 6."""
    wrong = gray(codes) ^ gray(ideal)
    return [int(np.count_nonzero((wrong >> (5 - b)) & 1)) for b in range(6)]


def record(x_tr, sine):
    """The model's record on the transistors' instants."""
    if sine:
        count, cycles = SINE
        if len(x_tr) != count:
            raise AgreeError(f"the transistor sine has {len(x_tr)} conversions, not {count}")
        tper = 100e-9
        fin = cycles / (count * tper)
        # the transistor fixture's sine has phase 2 pi fin (n + 1/2) tper at strobe n
        expect = SINE_AMP_V * np.sin(2 * np.pi * fin * (np.arange(count) + 0.5) * tper)
        if np.max(np.abs(x_tr - expect)) > 2e-3:
            raise AgreeError("the transistor sine's inputs are not the fixture's")
        return ("sine", SINE_AMP_V, fin, count, tper / 2)
    count, step_lsb, first_lsb = FINE
    if len(x_tr) != count:
        raise AgreeError(f"the transistor ramp has {len(x_tr)} conversions, not {count}")
    first = -linearity.FULL_SCALE_V + first_lsb * linearity.LSB_V
    step = step_lsb * linearity.LSB_V
    if np.max(np.abs(x_tr - (first + step * np.arange(count)))) > 1e-5:
        raise AgreeError("the transistor ramp's inputs are not row 2's")
    return ("ramp", first, step, count)


def main(argv=None):
    ap = argparse.ArgumentParser(description="a transistor record on the model")
    ap.add_argument("--sine", action="store_true", help="the sine near 1 MHz of adc_sine")
    a = ap.parse_args(argv)
    start = time.monotonic()
    try:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        x_tr, codes_tr = transistor_codes(work / "ramp_codes.txt")
        spec = record(x_tr, a.sine)
        header, _ = deck_parts(work / "run.sp", work / "cells.spice")
        folder = work / "model"
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(header)
        params, measured, walls = model_params.measure(folder, vdd, [folder / "header.spice"])
        result = model_run.run(folder, params, [spec])
        codes_model = result["records"][0]["code"]
        figs = compare(codes_model, codes_tr)
        if a.sine:
            ideal = linearity.ideal_code(x_tr)
            figs["model_sndr_db"] = round(linearity.sndr_db(codes_model, SINE[1]), 2)
            figs["transistor_sndr_db"] = round(linearity.sndr_db(codes_tr, SINE[1]), 2)
            for who, codes in (("model", codes_model), ("transistor", codes_tr)):
                for b, n in enumerate(bit_errors(codes, ideal), 1):
                    figs[f"{who}_bit{b}_errors"] = n
    except (AgreeError, SegmentError, model_params.ParamError, model_run.ModelRunError,
            ModelFileError, KeyError, ValueError, OSError) as e:
        print(f"model_agree: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v}")
    for k in range(3):
        print(f"model_trim{k + 1}_code = {result['trims'][k]}")
    print(f"model_cal_cycles = {result['cal_cycles']}")
    for k in ("stage1_tau_ns", "stage2_tau_ns", "comparator6_tap_ns", "detector_offset_mv"):
        print(f"param_{k} = {measured[k]:.6g}")
    print(f"model_wall_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
