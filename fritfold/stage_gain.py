"""Command bench stage_gain: the fold stages' gain, the max pair's room, the max-cell loop gain and
the reach of trims 2 and 3 at their stages' inputs."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fritfold.benchnet import NetlistError, includes
from fritfold.wrdata import read_columns

V_R = 0.15
FULL_SCALE = 0.4
TARGET_GAIN = 2.0
CM = 1.1
RREF_L = 152.8

# arm windows in units of full scale from the fold: stage 2's input cannot reach its far end
# beside stage 1's fold, where stage 1's output rounds off
ARM_START = 0.25
STAGE1_ARM_END = 1.0
STAGE2_ARM_END = 0.85

COARSE = (-0.45, 0.45, 1e-3)
FINE = (-4e-3, 6e-3, 2e-5)
T_HOLD = 2e-6
T_COARSE = 90e-6
T_FINE = 10e-6
T_STEP = 20e-9
OPEN_START = 0.08
OPEN_END = 0.4
FOLD_SPAN = 3e-4
MIN_ARM_POINTS = 10

CELLS = ("bias_tree", "fold_stage1", "fold_stage", "trim_dac1", "trim_dac2", "trim_dac3",
         "comparator")
CODES = {"c": (1, 0, 0, 0), "a": (0, 0, 0, 0), "b": (1, 1, 1, 1), "d": (1, 0, 0, 0), "e": (1, 0, 0, 0)}
TRIM3_CODES = {"d": (0, 0, 0, 0), "e": (1, 1, 1, 1)}
PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

COLUMNS = ("x", "out1", "ref1", "out2", "ref2", "pa1", "pb1", "m1", "fa1", "fb1",
           "pa2", "pb2", "m2", "fa2", "fb2", "pa1a", "pb1a", "pa1b", "pb1b",
           "out2a", "ref2a", "out2b", "ref2b", "out3", "ref3", "out3d", "ref3d", "out3e", "ref3e")


class StageGainError(Exception):
    """A sweep can't give the figures: missing, garbled, or without a fold."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise StageGainError(f"{name} is not set")
    return value


def line_fit(x, y, mask, what):
    if mask.sum() < MIN_ARM_POINTS:
        raise StageGainError(f"{what}: {int(mask.sum())} points, need {MIN_ARM_POINTS}")
    slope, offset = np.polyfit(x[mask], y[mask], 1)
    return slope, offset


def arm_slopes(x, d, fold, start, end, what):
    """Slopes of the left and right arms, each fitted over start <= |x - fold| <= end."""
    x = np.asarray(x, float)
    d = np.asarray(d, float)
    left = (x <= fold - start) & (x >= fold - end)
    right = (x >= fold + start) & (x <= fold + end)
    sl, bl = line_fit(x, d, left, f"{what} left arm")
    sr, br = line_fit(x, d, right, f"{what} right arm")
    if not sl * sr < 0:
        raise StageGainError(f"{what}: arms of one sign ({sl:.4g}, {sr:.4g}), no fold")
    return sl, sr, (br - bl) / (sl - sr)


def stage_fit(x, d, start, end, what, guess=0.0):
    """Arm slopes about the arms' own crossing (two passes from the guess)."""
    x = np.asarray(x, float)
    d = np.asarray(d, float)
    if x.ndim != 1 or x.shape != d.shape or len(x) < 2 * MIN_ARM_POINTS:
        raise StageGainError(f"{what}: x and d must be equal 1-D arrays of data")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(d))):
        raise StageGainError(f"{what}: non-finite values")
    fold = guess
    for _ in range(2):
        sl, sr, fold = arm_slopes(x, d, fold, start, end, what)
        if not x.min() < fold < x.max():
            raise StageGainError(f"{what}: arms cross at {fold:.4g}, outside the sweep")
    return sl, sr, fold


def gain_figures(slopes, unit_slope):
    """Gain of each arm in units of the chain's u (|slope| / unit_slope), and the errors in %."""
    gains = [abs(s) / unit_slope for s in slopes]
    errors = [(g / TARGET_GAIN - 1) * 100 for g in gains]
    return gains, errors


def winner_vsd(row, pa, pb, m, fa, fb):
    """Source-drain voltage of the max pair's feedback device on the winning (lower-gate) side."""
    return row[m] - (row[fa] if row[pa] < row[pb] else row[fb])


def row_at(w, x_value, step):
    i = int(np.argmin(np.abs(w["x"] - x_value)))
    if abs(w["x"][i] - x_value) > step / 2:
        raise StageGainError(f"the sweep has no point at x = {x_value * 1e3:g} mV")
    return {k: v[i] for k, v in w.items()}


def open_gain(x, vdiff, fold):
    """Pre-fold gain d(v2 - v1)/dx at the fold without the loop: the arms, where one side of the
    pair carries all of I0 and the feedback current is constant, fitted by a cubic in x - fold
    plus a step at the fold, and the linear term taken."""
    x = np.asarray(x, float)
    vdiff = np.asarray(vdiff, float)
    t = x - fold
    arms = (np.abs(t) >= OPEN_START) & (np.abs(t) <= OPEN_END)
    if (arms & (t < 0)).sum() < MIN_ARM_POINTS or (arms & (t > 0)).sum() < MIN_ARM_POINTS:
        raise StageGainError("too few arm points for the open-loop pre-fold gain")
    t = t[arms]
    basis = np.column_stack([np.ones_like(t), t, t ** 2, t ** 3, np.sign(t)])
    coef, *_ = np.linalg.lstsq(basis, vdiff[arms], rcond=None)
    return coef[1]


def fold_gain(x, vdiff):
    """Pre-fold gain at the balance point v1 = v2, from a cubic through the points within
    FOLD_SPAN of the one zero crossing; returns (x at the crossing, gain)."""
    x = np.asarray(x, float)
    vdiff = np.asarray(vdiff, float)
    if np.any(np.diff(x) <= 0):
        raise StageGainError("the fine sweep does not rise")
    cross = np.flatnonzero(np.sign(vdiff[1:]) != np.sign(vdiff[:-1]))
    if len(cross) != 1:
        raise StageGainError(f"v2 - v1 crosses zero {len(cross)} times in the fine sweep "
                             "(none: the fold is outside it; several: the loop gain is 1 or more)")
    i = cross[0]
    x0 = x[i] - vdiff[i] * (x[i + 1] - x[i]) / (vdiff[i + 1] - vdiff[i])
    near = np.abs(x - x0) <= FOLD_SPAN
    if near.sum() < 6:
        raise StageGainError("too few fine points about the balance point")
    p = np.polyfit(x[near] - x0, vdiff[near], 3)
    return x0, p[2]


def loop_gain(x_coarse, vdiff_coarse, x_fine, vdiff_fine):
    """Return ratio of the max cell's positive feedback at the fold: the loop multiplies the
    pre-fold gain by 1 / (1 - T) there, so T = 1 - A_open / A_fold."""
    x0, a_fold = fold_gain(x_fine, vdiff_fine)
    a_open = open_gain(x_coarse, vdiff_coarse, x0)
    if a_open <= 0 or a_fold <= 0:
        raise StageGainError(f"pre-fold gains of the wrong sign (open {a_open:.4g}, fold {a_fold:.4g})")
    return 1 - a_open / a_fold, a_open, a_fold, x0


def copy_deck(k, chain):
    """One copy: its own bias tree, stage 1 with both trims, stage 2 and the comparator loads;
    a chain copy adds stage 3 with stage 2's trim and the comparators that follow."""
    t = " ".join(f"hi{k}" if b else f"lo{k}" for b in CODES[k])
    eight = f"hi{k} lo{k} lo{k} lo{k}"
    t3 = " ".join(f"hi{k}" if b else f"lo{k}" for b in TRIM3_CODES.get(k, (1, 0, 0, 0)))
    text = f"""
* copy {k}
Vbg{k} bg{k} 0 1.0
Vsen{k} bg{k} rb{k} 0
Xrref{k} rb{k} 0 0 sky130_fd_pr__res_high_po W=1 L={RREF_L}
Fcp{k} vinst iref{k} Vsen{k} 1
Xb{k} iref{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 bias_tree
Rp{k} inpg inp{k} 50
Rn{k} inng inn{k} 50
Xtie{k} 0 0 vdd vdd hi{k} lo{k} sky130_fd_sc_hd__conb_1
xst1{k} inp{k} inn{k} o1{k} f1{k} p1a{k} p1b{k} c1{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 fold_stage1
xst2{k} f1{k} o1{k} o2{k} f2{k} p2a{k} p2b{k} c2{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 fold_stage
xtrim1{k} {eight} lo{k} p1a{k} p1b{k} vbp{k} vbpc{k} vdd 0 trim_dac1
xtrim2{k} {t} lo{k} c1{k} vbp{k} vdd 0 trim_dac2
xc1{k} inp{k} inn{k} clk vbn{k} q1{k} qb1{k} vdd 0 comparator
xc2{k} o1{k} f1{k} clk vbn{k} q2{k} qb2{k} vdd 0 comparator
"""
    if chain:
        text += f"""xst3{k} f2{k} o2{k} o3{k} f3{k} p3a{k} p3b{k} c3{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 fold_stage
xtrim3{k} {t3} lo{k} c2{k} vbp{k} vdd 0 trim_dac3
xc3{k} o2{k} f2{k} clk vbn{k} q3{k} qb3{k} vdd 0 comparator
xc4{k} o3{k} f3{k} clk vbn{k} q4{k} qb4{k} vdd 0 comparator
"""
    return text


def device(k, name, quantity):
    return f"@m.xst1{k}.{name}.m{PAIR_MODEL}[{quantity}]"


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def schedule():
    """x(t): a hold, the coarse ramp over the whole input, a move to the fine ramp's start, a
    hold, and the fine ramp across stage 1's fold. Both ramps are slow against the stages'
    few-ns delay, so the transient reads the DC transfer."""
    t1 = T_HOLD
    t2 = t1 + T_COARSE
    t3 = t2 + T_HOLD / 2
    t4 = t3 + T_HOLD / 2
    t5 = t4 + T_FINE
    points = [(0, COARSE[0]), (t1, COARSE[0]), (t2, COARSE[1]), (t3, FINE[0]), (t4, FINE[0]),
              (t5, FINE[1])]
    return points, (t1, t2), (t4, t5)


def common(vdd, header, netlists, source):
    lines = [f".include {header}"] + [f".include {p}" for p in netlists] + [
        f"Vdd vdd 0 {vdd}", f"Vinst vinst 0 {vdd}",
        "Vclk clkg 0 0", "Rclk clkg clk 50",
        source,
        f"Bp inpg 0 V = {CM} + v(xi)/2",
        f"Bn inng 0 V = {CM} - v(xi)/2"]
    return lines + [copy_deck("c", True), copy_deck("a", False), copy_deck("b", False),
                    copy_deck("d", True), copy_deck("e", True)]


def sweep_deck(vdd, header, netlists):
    points, _, _ = schedule()
    lines = ["* stage_gain: slow ramps of x through the chain, trim 2 at codes 0, 8 and 15, trim 3 at 0, 8 and 15"]
    lines += common(vdd, header, netlists, f"Vx xi 0 PWL({pwl(points)})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {T_STEP:.4g} {points[-1][0]:.6g} 0 {T_STEP:.4g}",
              "let x = v(xi)",
              "let out1 = v(o1c)", "let ref1 = v(f1c)", "let out2 = v(o2c)", "let ref2 = v(f2c)",
              "let pa1 = v(p1ac)", "let pb1 = v(p1bc)",
              "let m1 = v(xst1c.m)", "let fa1 = v(xst1c.f1)", "let fb1 = v(xst1c.f2)",
              "let pa2 = v(p2ac)", "let pb2 = v(p2bc)",
              "let m2 = v(xst2c.m)", "let fa2 = v(xst2c.f1)", "let fb2 = v(xst2c.f2)",
              "let pa1a = v(p1aa)", "let pb1a = v(p1ba)", "let pa1b = v(p1ab)", "let pb1b = v(p1bb)",
              "let out2a = v(o2a)", "let ref2a = v(f2a)", "let out2b = v(o2b)", "let ref2b = v(f2b)",
              "let out3 = v(o3c)", "let ref3 = v(f3c)", "let out3d = v(o3d)", "let ref3d = v(f3d)",
              "let out3e = v(o3e)", "let ref3e = v(f3e)",
              "wrdata stage_gain_sweep.dat " + " ".join(COLUMNS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(vdd, header, netlists, x_balance):
    lines = ["* stage_gain: operating point of stage 1's max pair at its balance point"]
    lines += common(vdd, header, netlists, f"Vx xi 0 {x_balance:.9g}")
    lines += [".control", "set num_threads=1", "op",
              f"let gside = {device('c', 'xmx1', 'gm')} + {device('c', 'xmx1b', 'gm')}",
              f"let iside = abs({device('c', 'xmx1', 'id')}) + abs({device('c', 'xmx1b', 'id')})",
              f"let kshare = {device('c', 'xmx1', 'gm')} / gside",
              "let gmid = gside / iside",
              "let unbalance = v(p1bc) - v(p1ac)",
              "echo RESULT maxpair_gm_id = $&gmid",
              "echo RESULT maxpair_side_a = $&iside",
              "echo RESULT maxpair_k = $&kshare",
              "echo RESULT unbalance = $&unbalance",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resample(w):
    """The two ramps on regular grids of x (x is linear in time on each)."""
    _, coarse_span, fine_span = schedule()
    t = w["time"]
    if t[-1] < fine_span[1] * (1 - 1e-6):
        raise StageGainError(f"the transient ended early at {t[-1]:g} s")
    out = []
    for (ta, tb), (xa, xb, step) in ((coarse_span, COARSE), (fine_span, FINE)):
        n = int(round((xb - xa) / step)) + 1
        grid = np.linspace(ta, tb, n)
        out.append({k: np.interp(grid, t, v) for k, v in w.items() if k in COLUMNS})
    return out


def run_ngspice(path, log):
    with open(log, "w") as out:
        r = subprocess.run(["ngspice", "-b", path.name], stdout=out, stderr=subprocess.STDOUT,
                           cwd=path.parent)
    text = Path(log).read_text(errors="replace")
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small|no such vector", l, re.I)]
    if r.returncode != 0 or bad:
        raise StageGainError(f"ngspice failed on {path.name} (rc {r.returncode}): " + "; ".join(bad[:5]))
    return text


def results(text, names):
    found = dict(re.findall(r"^RESULT (\w+) = (\S+)", text, re.M))
    missing = [n for n in names if n not in found]
    if missing:
        raise StageGainError(f"ngspice printed no {missing}")
    return {n: float(found[n]) for n in names}


def trim_reach(k, x2, d2_by_code, fold_mid):
    """Trim k's reach at stage k's input, from stage k's fold on the code-8 copy's input axis
    with trim k at codes 0 and 15 (the trim shifts the previous stage's output pair, so the fold
    moves against it on that axis): the shift at each end code from code 8, the step, the smaller
    reach of the two ends, and the half span, the reach about the DAC's centre (printed only)."""
    folds = {code: stage_fit(x2, d, ARM_START * V_R, STAGE2_ARM_END * V_R,
                             f"stage {k} at trim {k} code {code}", guess=fold_mid)[2]
             for code, d in d2_by_code.items()}
    lo, hi = folds[0] - fold_mid, folds[15] - fold_mid
    if lo * hi >= 0:
        raise StageGainError(f"trim {k}'s end codes move stage {k}'s fold the same way "
                             f"({lo * 1e3:.3f}, {hi * 1e3:.3f} mV)")
    return [(f"trim{k}_shift_code0_mv", lo * 1e3, ".3f"),
            (f"trim{k}_shift_code15_mv", hi * 1e3, ".3f"),
            (f"trim{k}_step_mv", abs(hi - lo) / 15 * 1e3, ".3f"),
            (f"trim{k}_reach_mv", min(abs(lo), abs(hi)) * 1e3, ".3f"),
            (f"trim{k}_half_span_mv", abs(hi - lo) / 2 * 1e3, ".3f")]


def trim2_reach(x2, d2_by_code, fold_mid):
    return trim_reach(2, x2, d2_by_code, fold_mid)


def analyse(coarse, fine):
    """Every printed figure from the two sweeps, as (name, value, format) rows."""
    x = coarse["x"]
    step = COARSE[2]
    d1 = coarse["out1"] - coarse["ref1"]
    s1 = stage_fit(x, d1, ARM_START * FULL_SCALE, STAGE1_ARM_END * FULL_SCALE, "stage 1")

    # stage 2 takes (ref1, out1): its input rises with x on the half above stage 1's fold
    upper = x > s1[2] + 0.02
    x2 = (coarse["ref1"] - coarse["out1"])[upper]
    d2 = (coarse["out2"] - coarse["ref2"])[upper]
    s2 = stage_fit(x2, d2, ARM_START * V_R, STAGE2_ARM_END * V_R, "stage 2")

    rows = []
    for stage, fit, unit in ((1, s1, V_R / FULL_SCALE), (2, s2, 1.0)):
        gains, errors = gain_figures(fit[:2], unit)
        rows += [(f"stage{stage}_slope_left", fit[0], ".5f"),
                 (f"stage{stage}_slope_right", fit[1], ".5f"),
                 (f"stage{stage}_gain", np.mean(gains), ".5f"),
                 (f"stage{stage}_gain_error_pct", (np.mean(gains) / TARGET_GAIN - 1) * 100, ".3f"),
                 (f"stage{stage}_gain_error_left_pct", errors[0], ".3f"),
                 (f"stage{stage}_gain_error_right_pct", errors[1], ".3f"),
                 (f"stage{stage}_gain_error_worst_pct", max(errors, key=abs), ".3f")]
    rows.append(("stage1_fold_x_mv", s1[2] * 1e3, ".3f"))
    rows += trim2_reach(x2, {0: (coarse["out2a"] - coarse["ref2a"])[upper],
                             15: (coarse["out2b"] - coarse["ref2b"])[upper]}, s2[2])

    # stage 3 takes (ref2, out2): its input rises with x2 on the half above stage 2's fold
    upper3 = np.zeros_like(upper)
    upper3[upper] = x2 > s2[2] + 0.1 * V_R
    x3 = (coarse["ref2"] - coarse["out2"])[upper3]
    d3 = (coarse["out3"] - coarse["ref3"])[upper3]
    s3 = stage_fit(x3, d3, ARM_START * V_R, STAGE2_ARM_END * V_R, "stage 3")
    rows.append(("stage3_fold_mv", s3[2] * 1e3, ".3f"))
    rows += trim_reach(3, x3, {0: (coarse["out3d"] - coarse["ref3d"])[upper3],
                               15: (coarse["out3e"] - coarse["ref3e"])[upper3]}, s3[2])

    one = ("pa1", "pb1", "m1", "fa1", "fb1")
    two = ("pa2", "pb2", "m2", "fa2", "fb2")
    vsd1 = [winner_vsd(row_at(coarse, xv, step), *one) for xv in (-FULL_SCALE, FULL_SCALE)]
    vsd2 = [winner_vsd(row_at(coarse, xv, step), *two) for xv in (0.0, FULL_SCALE)]
    rows += [("stage1_maxpair_vsd_m400_mv", vsd1[0] * 1e3, ".1f"),
             ("stage1_maxpair_vsd_p400_mv", vsd1[1] * 1e3, ".1f"),
             ("stage2_maxpair_vsd_low_mv", vsd2[0] * 1e3, ".1f"),
             ("stage2_maxpair_vsd_high_mv", vsd2[1] * 1e3, ".1f"),
             ("maxpair_vsd_min_mv", min(vsd1 + vsd2) * 1e3, ".1f")]

    for suffix, code in (("a", 0), ("b", 15), ("", 8)):
        vc = coarse[f"pb1{suffix}"] - coarse[f"pa1{suffix}"]
        vf = fine[f"pb1{suffix}"] - fine[f"pa1{suffix}"]
        t, a_open, a_fold, _ = loop_gain(x, vc, fine["x"], vf)
        rows += [(f"maxcell_loop_gain_trim2_{code}", t, ".4f"),
                 (f"prefold_gain_open_trim2_{code}", a_open, ".4f"),
                 (f"prefold_gain_fold_trim2_{code}", a_fold, ".3f")]
    rows.append(("maxcell_loop_gain_max", max(v for n, v, _ in rows if n.startswith("maxcell_loop_gain_trim2")), ".4f"))
    return rows


def main():
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    temp = env("SIGNOFF_TEMP")
    header = env("SIGNOFF_HEADER")
    try:
        netlists = includes(env("SIGNOFF_NETLIST"), header, CELLS)
    except NetlistError as e:
        raise StageGainError(str(e)) from None

    path = work / "stage_gain_sweep.sp"
    path.write_text(sweep_deck(vdd, header, netlists))
    run_ngspice(path, work / "stage_gain_sweep.log")
    coarse, fine = resample(read_columns(work / "stage_gain_sweep.dat", ("time",) + COLUMNS,
                                         StageGainError))
    rows = analyse(coarse, fine)

    x_balance, _ = fold_gain(fine["x"], fine["pb1"] - fine["pa1"])
    # the extraction renames devices, so the pair's operating point is read on the schematic
    try:
        op_netlists = includes(str(Path("build/cells/fold_stage1.spice").resolve()), header, CELLS)
    except NetlistError as e:
        raise StageGainError(str(e)) from None
    path = work / "stage_gain_op.sp"
    path.write_text(op_deck(vdd, header, op_netlists, x_balance))
    op = results(run_ngspice(path, work / "stage_gain_op.log"),
                 ("maxpair_gm_id", "maxpair_side_a", "maxpair_k", "unbalance"))

    print("# gains and loop gains from the netlist signoff gave; maxpair_* from the schematic")
    print(f"# stage_gain at corner {corner}, {vdd} V, {temp} C; arms from {ARM_START:g} to "
          f"{STAGE1_ARM_END:g} (stage 1) and {STAGE2_ARM_END:g} (stage 2) of full scale from the fold")
    for name, value, fmt in rows:
        print(f"{name} = {value:{fmt}}")
    print(f"maxpair_gm_id = {op['maxpair_gm_id']:.2f}")
    print(f"maxpair_side_ua = {op['maxpair_side_a'] * 1e6:.2f}")
    print(f"maxpair_k = {op['maxpair_k']:.4f}")
    print(f"maxpair_unbalance_mv = {op['unbalance'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (StageGainError, ValueError, OSError) as e:
        print(f"stage_gain: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
