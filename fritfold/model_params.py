"""The model's parameters from transistor runs at one corner and seed: the loaded core's slow
ramps (static transfer of every stage, trim steps), one small step of the core (stage and preamplifier
time constants, strobe taps, kicks) and the comparators' offsets at their common modes."""
import re
import subprocess
import time
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from fritfold import model_file
from fritfold.wrdata import read_columns

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias_tree", "fold_stage1", "fold_stage", "trim_dac1", "trim_dac2", "trim_dac3",
         "comparator", "detector", "cal_switch", "strobe_delay")

RAMP_FROM, RAMP_TO, RAMP_RATE = -0.45, 0.45, 20e3     # V, V, V/s
SETTLE = 1e-6
TRIM1_WINDOW = 0.06                                  # x either side of 0: fold error at ss and trim reach
TRIM_LEVELS = {2: 0.2, 3: 0.1}                       # x where trims 2 and 3 are read
HOLD = 0.6e-6
SETTINGS = ((0, 0), (15, 0), (8, 1))                 # (code, half step)
STEP_FROM, STEP_TO, T_STEP, T_CLOCK, T_END = 0.137, 0.138, 10e-9, 130e-9, 200e-9
COARSE = (-14e-3, 2e-3, 15)                          # first input, step, cycles
FINE_BELOW, FINE_STEP, FINE_CYCLES, FINE_SKIP = 3e-3, 0.2e-3, 30, 3
TPER = 100e-9
EXCLUDE_MV = model_file.KNOTS_MV[-1]
ARM_SPAN = 0.2          # V at a stage 2 to 5 input: beyond it only over-range inputs reach


class ParamError(Exception):
    pass


def supply(vdd):
    return f"""Vdd vdd 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1
"""


def instrument(pwl):
    return f"""Vx xi 0 PWL({pwl})
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p
"""


def core(lines):
    return f""".include {ROOT / 'spice/adc_core.spice'}
xadc inp inn iref clk g1 g2 g3 g4 g5 g6 det
+ {lines} vdd 0 adc_core
"""


def pwl(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def static_schedule():
    """x(t) and the trim lines' levels: the main ramp at code 8, then trim 1's ramps across
    stage 1's fold and trims 2 and 3 held at their levels, each setting in turn."""
    t_ramp = (RAMP_TO - RAMP_FROM) / RAMP_RATE
    x = [(0, RAMP_FROM), (SETTLE, RAMP_FROM), (SETTLE + t_ramp, RAMP_TO)]
    segments = [("main", 0.0, SETTLE, SETTLE + t_ramp)]
    t = SETTLE + t_ramp
    t_window = 2 * TRIM1_WINDOW / RAMP_RATE
    for code, half in SETTINGS:
        x += [(t + 10e-9, -TRIM1_WINDOW), (t + HOLD, -TRIM1_WINDOW), (t + HOLD + t_window, TRIM1_WINDOW)]
        segments.append((("trim", 1, code, half), t, t + HOLD, t + HOLD + t_window))
        t += HOLD + t_window
    for k, level in TRIM_LEVELS.items():
        for code, half in ((8, 0),) + SETTINGS:
            x += [(t + 10e-9, level), (t + HOLD, level)]
            segments.append((("trim", k, code, half), t, t + HOLD / 2, t + HOLD))
            t += HOLD
    return x, segments, t


def line_levels(vdd, segments):
    """PWL sources of the core's trim and half-step pins, 1 ns edges at each segment's start."""
    names = [f"t{k}_{b}" for k in (1, 2, 3) for b in range(4)] + ["half1", "half2", "half3"]
    levels = {n: [(0, 0.0)] for n in names}

    def setting(seg):
        codes, halves = {1: 8, 2: 8, 3: 8}, {1: 0, 2: 0, 3: 0}
        if seg[0] != "main":
            _, k, code, half = seg[0]
            codes[k], halves[k] = code, half
        return codes, halves

    for seg in segments:
        codes, halves = setting(seg)
        for k in (1, 2, 3):
            for b in range(4):
                levels[f"t{k}_{b}"].append((seg[1], vdd * ((codes[k] >> b) & 1)))
            levels[f"half{k}"].append((seg[1], vdd * halves[k]))
    lines = []
    for n in names:
        pts, last = [], None
        for t, v in levels[n]:
            if last is not None and v != last:
                pts += [(t, last), (t + 1e-9, v)]
            elif last is None:
                pts.append((t, v))
            last = v
        lines.append(f"V{n} {n} 0 PWL({pwl(pts)})")
    return "\n".join(lines) + "\n", " ".join(n for n in names[:12]) + " half1 half2 half3 lo lo lo"


STATIC_COLUMNS = ("x", "d1", "d2", "d3", "d4", "d5", "d6", "p1", "p2", "p3", "p4", "p5",
                  "cm2", "cm3", "cm4", "cm5", "cm6", "cmp1")


def static_deck(vdd, includes):
    x, segments, t_end = static_schedule()
    sources, pins = line_levels(vdd, segments)
    saves = ["v(xi)", "v(inp)", "v(inn)"] + [f"v(xadc.{n}{k})" for k in range(1, 6) for n in ("o", "f")]
    saves += [f"v(xadc.p{k}{s})" for k in range(1, 6) for s in ("a", "b")]
    lets = ["let x = v(xi)", "let d1 = v(inp) - v(inn)"]
    lets += [f"let d{k + 1} = v(xadc.f{k}) - v(xadc.o{k})" for k in range(1, 6)]
    lets += [f"let p{k} = v(xadc.p{k}b) - v(xadc.p{k}a)" for k in range(1, 6)]
    lets += [f"let cm{k + 1} = (v(xadc.f{k}) + v(xadc.o{k}))/2" for k in range(1, 6)]
    lets += ["let cmp1 = (v(xadc.p1b) + v(xadc.p1a))/2"]
    text = ["* model static: slow ramps of the loaded core, comparators in reset",
            *[f".include {p}" for p in includes], supply(vdd),
            "Vclk clkg 0 0", "Rclk clkg clk 50", "Vlo lo 0 0",
            instrument(pwl(x)), sources, core(pins),
            ".save " + " ".join(saves),
            ".control", "set num_threads=1", f"tran 20n {t_end:.9g} 0 20n", *lets,
            "set wr_singlescale", "set wr_vecnames",
            "wrdata model_static.dat " + " ".join(STATIC_COLUMNS), ".endc", ".end"]
    return "\n".join(text) + "\n", segments


STEP_COLUMNS = ("clk", "d1", "d2", "d3", "d4", "d5", "d6", *[f"z{k}" for k in range(1, 7)],
                *[f"y{k}" for k in range(1, 7)], *[f"s{k}" for k in range(1, 7)], "sdet")


def step_deck(vdd, includes):
    x = [(0, STEP_FROM), (T_STEP, STEP_FROM), (T_STEP + 1e-9, STEP_TO)]
    saves = ["v(clk)", "v(inp)", "v(inn)"] + [f"v(xadc.{n}{k})" for k in range(1, 6) for n in ("o", "f")]
    saves += [f"v(xadc.xc{k}.{n})" for k in range(1, 7) for n in ("pp", "pn")]
    saves += [f"v(xadc.s{k})" for k in range(1, 7)] + ["v(xadc.sdet)"]
    lets = ["let clk = v(clk)", "let d1 = v(inp) - v(inn)"]
    lets += [f"let d{k + 1} = v(xadc.f{k}) - v(xadc.o{k})" for k in range(1, 6)]
    lets += ["let z1 = v(inp) - v(inn)"]
    lets += [f"let z{k + 1} = v(xadc.o{k}) - v(xadc.f{k})" for k in range(1, 6)]
    lets += [f"let y{k} = v(xadc.xc{k}.pp) - v(xadc.xc{k}.pn)" for k in range(1, 7)]
    lets += [f"let s{k} = v(xadc.s{k})" for k in range(1, 7)] + ["let sdet = v(xadc.sdet)"]
    text = ["* model step: a 1 mV step of the loaded core with the clock low, then one strobe",
            *[f".include {p}" for p in includes], supply(vdd),
            f"Vclk clkg 0 PWL(0 0 {T_CLOCK:.9g} 0 {T_CLOCK + 0.5e-9:.9g} {vdd})", "Rclk clkg clk 50",
            "Vlo lo 0 0", f"Vhi hi 0 {vdd}",
            instrument(pwl(x)),
            core("lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo lo lo lo"),
            ".save " + " ".join(saves),
            ".control", "set num_threads=1", f"tran 0.05n {T_END:.9g} 0 0.05n", *lets,
            f"linearize {' '.join(STEP_COLUMNS)}",
            "set wr_singlescale", "set wr_vecnames",
            "wrdata model_step.dat " + " ".join(STEP_COLUMNS), ".endc", ".end"]
    return "\n".join(text) + "\n"


COMPARATORS = ("c1", "c2", "c3", "c4", "c5", "c6", "det")


def comparator_deck(vdd, includes, cms, starts, step, cycles):
    """Each comparator with a slow differential ramp about its common mode through 50 ohm a leg,
    strobed at 10 MS/s through a kit buffer; the decisions are read at the falling edges."""
    t_mid = 50e-9 + 0.5e-9
    t_stop = t_mid + cycles * TPER
    lines = ["* model comparators: offsets at the common modes the core gives them",
             *[f".include {p}" for p in includes], supply(vdd),
             "xbias iref vbn vbnc vbp vbpc vdd 0 bias_tree",
             f"Vck ck0 0 PULSE(0 {vdd} 50n 1n 1n {TPER / 2 - 1e-9:.9g} {TPER:.9g})",
             "xbck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2"]
    for name in COMPARATORS:
        cm, x0 = cms[name], starts[name]
        a = x0 - step * t_mid / TPER
        b = x0 + step * (t_stop - t_mid) / TPER
        lines += [f"Vp{name} xp{name} 0 PWL(0 {cm + a / 2:.9g} {t_stop:.9g} {cm + b / 2:.9g})",
                  f"Vn{name} xn{name} 0 PWL(0 {cm - a / 2:.9g} {t_stop:.9g} {cm - b / 2:.9g})",
                  f"Rp{name} xp{name} ip{name} 50", f"Rn{name} xn{name} in{name} 50"]
        if name == "det":
            lines.append(f"x{name} ip{name} in{name} clk q{name} qb{name} vdd 0 detector")
        else:
            lines.append(f"x{name} ip{name} in{name} clk vbn q{name} qb{name} vdd 0 comparator")
        lines += [f"xl{name} q{name} 0 0 vdd vdd nq{name} sky130_fd_sc_hd__inv_1",
                  f"xm{name} qb{name} 0 0 vdd vdd nqb{name} sky130_fd_sc_hd__inv_1"]
    cols = ["clk"] + [f"q{n}" for n in COMPARATORS]
    lines += [".option reltol=1e-4",
              ".save v(clk) " + " ".join(f"v(q{n})" for n in COMPARATORS),
              ".control", "set num_threads=1", f"tran 1n {t_stop:.9g} 0 5n",
              *[f"let {c} = v({c})" for c in cols], f"linearize {' '.join(cols)}",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata model_comparators.dat " + " ".join(cols), ".endc", ".end"]
    return "\n".join(lines) + "\n", t_mid


def ngspice(work, name, text):
    (work / name).write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / name.replace(".sp", ".log")).write_text(log)
    bad = [l for l in log.splitlines()
           if re.search(r"^\s*error|fatal|singular matrix|timestep too small|no such vector", l, re.I)]
    if done.returncode != 0 or bad:
        raise ParamError(f"ngspice failed on {name} (exit {done.returncode}): {'; '.join(bad[:3])}")
    return time.monotonic() - start


def crossings(v, rising=None):
    """Indices i where v changes sign between i and i + 1."""
    s = np.sign(v)
    i = np.flatnonzero(s[:-1] * s[1:] < 0)
    if rising is not None:
        i = i[(v[i + 1] > v[i]) == rising]
    return i


def fold_point(d, p):
    """Fold of a stage at its input: d where its pre-fold difference p crosses zero (mean over
    the ramp's crossings), and the pre-fold gain dp/dd there."""
    idx = crossings(p)
    if len(idx) == 0:
        raise ParamError("a pre-fold difference never crosses zero on the ramp")
    folds, gains = [], []
    for i in idx:
        w = slice(max(0, i - 3), i + 5)
        if np.ptp(d[w]) <= 0:
            continue
        g, c = np.polyfit(d[w], p[w], 1)
        folds.append(-c / g)
        gains.append(g)
    if not folds:
        raise ParamError("no pre-fold crossing could be fitted")
    return float(np.mean(folds)), float(np.mean(gains)), float(np.std(folds))


def stage_params(d_in, d_out, p, span=None):
    """fold, pre-fold gain, cubic arms outside the rounding region, swept range and the
    rounding table at the knots (the residual against the arms)."""
    fold, gain, spread = fold_point(d_in, p)
    t = d_in - fold
    if span is not None:
        keep = np.abs(t) <= span
        t, d_out, p = t[keep], d_out[keep], p[keep]
    exclude = EXCLUDE_MV * 1e-3 / abs(gain)
    left, right = t < -exclude, t > exclude
    if left.sum() < 20 or right.sum() < 20:
        raise ParamError(f"too few arm points ({left.sum()}, {right.sum()})")
    cl = np.polyfit(t[left], d_out[left], 3)[::-1]
    cr = np.polyfit(t[right], d_out[right], 3)[::-1]
    if not cl[1] < 0 < cr[1]:
        raise ParamError(f"the arms do not make a V (slopes {cl[1]:.4g}, {cr[1]:.4g})")
    arms = np.maximum(np.polyval(cl[::-1], t), np.polyval(cr[::-1], t))
    residual = d_out - arms
    rounding = knot_values(1e3 * gain * t, residual)
    fit_error = float(np.max(np.abs(residual[left | right])))
    gains = [float(np.polyfit(t[arm], d_out[arm], 1)[0]) for arm in (left, right)]
    return {"fold": fold, "prefold_gain": gain, "fold_spread": spread, "left": cl, "right": cr,
            "t_min": float(t.min()), "t_max": float(t.max()), "rounding": rounding,
            "arm_fit_error": fit_error, "arm_slopes": gains}


def knot_values(pmv, residual):
    """The residual at each rounding knot, interpolated along every pass of the ramp that
    crosses the knot and averaged over the passes; 0 at the end knots."""
    knots = model_file.KNOTS_MV
    turns = np.flatnonzero(np.diff(np.sign(np.diff(pmv))) != 0) + 1
    passes = np.split(np.arange(len(pmv)), turns)
    values = [0.0]
    for knot in knots[1:-1]:
        found = []
        for idx in passes:
            if len(idx) < 2 or not min(pmv[idx]) <= knot <= max(pmv[idx]):
                continue
            order = np.argsort(pmv[idx])
            found.append(np.interp(knot, pmv[idx][order], residual[idx][order]))
        if not found:
            raise ParamError(f"no pass of the ramp crosses the rounding knot {knot} mV")
        values.append(float(np.mean(found)))
    return values + [0.0]


def in_window(w, start, end):
    return (w["time"] >= start) & (w["time"] <= end)


def static_params(w, segments):
    main = in_window(w, segments[0][2], segments[0][3])
    stages = {}
    for k in range(1, 6):
        stages[k] = stage_params(w[f"d{k}"][main], w[f"d{k + 1}"][main], w[f"p{k}"][main],
                                 None if k == 1 else ARM_SPAN)

    # trim 1: its fold's shift on x; trims 2 and 3: the shift of their stage's input
    base1 = stages[1]["fold"]
    shifts = {1: {}, 2: {}, 3: {}}
    base = {}
    for seg in segments[1:]:
        _, k, code, half = seg[0]
        sel = in_window(w, seg[2], seg[3])
        if k == 1:
            fold, _, _ = fold_point(w["d1"][sel], w["p1"][sel])
            shifts[1][(code, half)] = fold - base1
        elif (code, half) == (8, 0):
            base[k] = float(np.mean(w[f"d{k}"][sel]))
        else:
            shifts[k][(code, half)] = float(np.mean(w[f"d{k}"][sel])) - base[k]
    trims = {k: {"low": s[(0, 0)] / -8, "high": s[(15, 0)] / 7, "half": s[(8, 1)]}
             for k, s in shifts.items()}

    cms = {"c1": 1.1}
    for k in range(2, 7):
        cms[f"c{k}"] = float(np.mean(w[f"cm{k}"][main]))
    near = main & (np.abs(w["p1"]) < 0.02)
    if near.sum() < 2:
        raise ParamError("no ramp points at stage 1's fold for the detector's common mode")
    cms["det"] = float(np.mean(w["cmp1"][near]))
    return stages, trims, cms


FIT_DT = 0.02e-9
FIT_TAU = (0.01e-9, 50e-9)


def settled_step(t, v, start, end, grid):
    """A node's step response on the grid, 0 before the step and 1 where it has settled."""
    before = float(np.interp(start - 1e-9, t, v))
    after = float(np.interp(end, t, v))
    if abs(after - before) < 1e-5:
        raise ParamError("a node did not move with the step")
    return (np.interp(grid, t, v) - before) / (after - before)


def one_pole(u, tau):
    k = np.exp(-FIT_DT / tau)
    return lfilter([1 - k], [1, -k], u)


def pole_fit(t, v_in, v_out, start, end):
    """Time constant of the one pole that best takes the input's step response to the output's
    (least squares): the slow tails that both nodes share cancel, as they do not in a difference
    of centroid delays."""
    grid = np.arange(start - 1e-9, end, FIT_DT)
    u = settled_step(t, v_in, start, end, grid)
    y = settled_step(t, v_out, start, end, grid)

    def err(log_tau):
        return float(np.sum((one_pole(u, np.exp(log_tau)) - y) ** 2))

    lo, hi = np.log(FIT_TAU[0]), np.log(FIT_TAU[1])
    coarse = np.linspace(lo, hi, 61)
    best = int(np.argmin([err(x) for x in coarse]))
    step = coarse[1] - coarse[0]
    res = minimize_scalar(err, bounds=(max(lo, coarse[best] - step), min(hi, coarse[best] + step)),
                          method="bounded", options={"xatol": 1e-4})
    return float(np.exp(res.x))


def dynamic_params(w):
    t = w["time"]
    span = (T_STEP, T_CLOCK - 5e-9)
    tau = {k: pole_fit(t, w[f"d{k}"], w[f"d{k + 1}"], *span) * 1e9 for k in range(1, 6)}
    tau_preamp = {k: pole_fit(t, w[f"d{k}"], w[f"y{k}"], *span) * 1e9 for k in range(1, 7)}
    vdd = float(np.max(w["clk"]))
    t_clk = edge(t, w["clk"], vdd / 2, T_CLOCK - 1e-9)
    taps, kicks = {}, {}
    for k in range(1, 7):
        ts = edge(t, w[f"s{k}"], vdd / 2, T_CLOCK - 1e-9)
        taps[k] = (ts - t_clk) * 1e9
        kicks[k] = float(np.interp(ts, t, w[f"z{k}"]) - np.interp(T_CLOCK - 1e-9, t, w[f"z{k}"]))
    det_tap = (edge(t, w["sdet"], vdd / 2, T_CLOCK - 1e-9) - t_clk) * 1e9
    return tau, tau_preamp, taps, kicks, det_tap


def edge(t, v, level, after):
    i = np.flatnonzero((t[:-1] >= after) & (v[:-1] < level) & (v[1:] >= level))
    if len(i) == 0:
        raise ParamError("a strobe edge is missing")
    i = i[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def first_one(w, t_mid, starts, step, cycles, skip):
    """The input at which each comparator first reads 1, from the decisions read at each falling
    edge, midway between the strobes before and after; None where it reads 1 at the first counted
    read or never."""
    t = w["time"]
    vdd = float(np.max(w["clk"]))
    found = {}
    for name in COMPARATORS:
        reads = [np.interp(t_mid + k * TPER + TPER / 2, t, w[f"q{name}"]) > vdd / 2
                 for k in range(cycles)]
        undecided = [k for k in range(cycles)
                     if 0.2 * vdd < np.interp(t_mid + k * TPER + TPER / 2, t, w[f"q{name}"]) < 0.8 * vdd]
        if undecided:
            raise ParamError(f"comparator {name} undecided at reads {undecided}")
        ones = [k for k in range(skip, cycles) if reads[k]]
        if not ones or ones[0] == skip or not reads[-1]:
            found[name] = None
            continue
        k = ones[0]
        found[name] = starts[name] + (k - 0.5) * step
    return found


def comparator_offsets(work, vdd, includes, cms):
    x0, step, cycles = COARSE
    starts = {n: x0 for n in COMPARATORS}
    deck, t_mid = comparator_deck(vdd, includes, cms, starts, step, cycles)
    ngspice(work, "model_comparators_coarse.sp", deck)
    cols = ("time", "clk") + tuple(f"q{n}" for n in COMPARATORS)
    coarse = first_one(read_columns(work / "model_comparators.dat", cols, ParamError),
                       t_mid, starts, step, cycles, 0)
    void = [n for n, v in coarse.items() if v is None]
    if void:
        raise ParamError(f"comparators {void} did not cross within the coarse ramp")
    starts = {n: v - FINE_BELOW - FINE_SKIP * FINE_STEP for n, v in coarse.items()}
    deck, t_mid = comparator_deck(vdd, includes, cms, starts, FINE_STEP, FINE_CYCLES)
    ngspice(work, "model_comparators_fine.sp", deck)
    fine = first_one(read_columns(work / "model_comparators.dat", cols, ParamError),
                     t_mid, starts, FINE_STEP, FINE_CYCLES, FINE_SKIP)
    void = [n for n, v in fine.items() if v is None]
    if void:
        raise ParamError(f"comparators {void} did not cross within the fine ramp")
    return fine


def measure(work, vdd, includes):
    """-> (model parameters, a dict of figures to print, wall seconds of each deck)."""
    work = Path(work)
    walls = {}
    deck, segments = static_deck(vdd, includes)
    walls["static"] = ngspice(work, "model_static.sp", deck)
    w = read_columns(work / "model_static.dat", ("time",) + STATIC_COLUMNS, ParamError)
    stages, trims, cms = static_params(w, segments)

    walls["step"] = ngspice(work, "model_step.sp", step_deck(vdd, includes))
    tau, tau_preamp, taps, kicks, det_tap = dynamic_params(
        read_columns(work / "model_step.dat", ("time",) + STEP_COLUMNS, ParamError))

    start = time.monotonic()
    offsets = comparator_offsets(work, vdd, includes, cms)
    walls["comparators"] = time.monotonic() - start

    p = {}
    for k, s in stages.items():
        p[("fold", k, 0)] = s["fold"]
        p[("prefold_gain", k, 0)] = s["prefold_gain"]
        p[("tau_ns", k, 0)] = tau[k]
        p[("t_min", k, 0)] = s["t_min"]
        p[("t_max", k, 0)] = s["t_max"]
        for i in range(4):
            p[("left", k, i)] = float(s["left"][i])
            p[("right", k, i)] = float(s["right"][i])
        for i, r in enumerate(s["rounding"]):
            p[("rounding", k, i)] = r
    for k in range(1, 7):
        p[("offset", k, 0)] = offsets[f"c{k}"]
        p[("kick", k, 0)] = kicks[k]
        p[("tap_ns", k, 0)] = taps[k]
        p[("tau_preamp_ns", k, 0)] = tau_preamp[k]
    p[("det_offset", 0, 0)] = offsets["det"]
    p[("det_tap_ns", 0, 0)] = det_tap
    for k, t in trims.items():
        p[("trim_low", k, 0)] = t["low"]
        p[("trim_high", k, 0)] = t["high"]
        p[("trim_half", k, 0)] = t["half"]
    model_file.check(p)

    figures = {}
    for k, s in stages.items():
        unit = 2 * model_file.V_R / model_file.FULL_SCALE / 2 if k == 1 else 1.0
        figures[f"stage{k}_arm_gain_left"] = -s["arm_slopes"][0] / unit
        figures[f"stage{k}_arm_gain_right"] = s["arm_slopes"][1] / unit
        figures[f"stage{k}_fold_slope_left"] = -s["left"][1] / unit
        figures[f"stage{k}_fold_slope_right"] = s["right"][1] / unit
        figures[f"stage{k}_fold_mv"] = 1e3 * s["fold"]
        figures[f"stage{k}_fold_spread_mv"] = 1e3 * s["fold_spread"]
        figures[f"stage{k}_rounding_mv"] = 1e3 * s["rounding"][7]
        figures[f"stage{k}_arm_fit_error_mv"] = 1e3 * s["arm_fit_error"]
        figures[f"stage{k}_tau_ns"] = tau[k]
    for k in range(1, 7):
        figures[f"comparator{k}_offset_mv"] = 1e3 * offsets[f"c{k}"]
        figures[f"comparator{k}_kick_mv"] = 1e3 * kicks[k]
        figures[f"comparator{k}_tap_ns"] = taps[k]
        figures[f"comparator{k}_preamp_tau_ns"] = tau_preamp[k]
    figures["detector_offset_mv"] = 1e3 * offsets["det"]
    for k, t in trims.items():
        figures[f"trim{k}_step_low_mv"] = 1e3 * t["low"]
        figures[f"trim{k}_step_high_mv"] = 1e3 * t["high"]
        figures[f"trim{k}_half_mv"] = 1e3 * t["half"]
    return p, figures, walls
