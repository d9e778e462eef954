import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from fritfold import foldfit, wrdata
from fritfold.benchnet import NetlistError, includes
from fritfold.core_kick import falls, rises
from fritfold.wrdata import read_columns

CELLS = ("bias_tree", "fold_stage1", "fold_stage", "comparator", "trim_dac1",
         "trim_dac2", "cal_switch", "detector", "strobe_delay")

PERIOD_S = 100e-9
RESET_CYCLES = 1.2          # rst_n rises 0.2 period after the first falling edge
SEARCH_READS = (6, 7, 8, 9)  # falling edges after reset release that read det for bits 3 .. 0
STOP_CYCLES = 10.5          # F9 is at 10 periods; the last half period lets the lines settle
WAVE_STEP_S = 0.2e-9        # the grid of the written waveforms
SEARCH_MAX_STEP_S = 1e-9    # the transient's longest step; the edges set their own
MID_CODE = 8

SWEEP_MV = 60.0
# the transfer from slow ramps of x in a transient: a dc sweep on this circuit starts gmin
# stepping at every point (about 2 s a point); at 2.5 mV/us the stage lags by about 0.05 mV
RAMP_HOLD_S = 0.5e-6
RAMP_S = 48e-6
RAMP_STEP_S = 40e-9
# left out of the arms' line fits around x = 0: the rounded fold plus the largest untrimmed fold
# error the trim covers (+-12 mV)
WINDOW_V = 0.015
IREF_L_UM = 182
GAIN_SPAN_V = 3e-3

# the search transient before the switch closes (code 8, half step and switch off, x = 0) and the
# before sweep at x = 0 are one state of one circuit, so their pre-fold differences agree when the
# two decks carry one mismatch draw; the margin covers the trim DAC, which settles over about
# 200 ns from the bridges' unknown level at time 0, and the strobes, which move the pre-fold pair
# by a few tenths of a millivolt
DRAW_MATCH_V = 1e-3

SEARCH_COLUMNS = ("time", "clk", "sdet", "det", "tb1_0", "tb1_1", "tb1_2", "tb1_3", "hb1", "en1",
                  "busa", "busb", "fl1", "xdet.sp", "xdet.sn", "p1a", "p1b")
SWEEP_COLUMNS = ("time", "x", "d", "pf")
DEBUG_NODES = ("xdet.tail", "xdet.dp", "xdet.dn", "xdet.op", "xdet.on", "qd", "qbd",
               "xst1.m", "xst1.f1", "xst1.f2", "xst1.c", "xst1.mr", "p1a", "p1b", "o1", "f1",
               "inp", "inn", "s1", "s2")


class BenchError(Exception):
    pass


def core_part(vdd, header, netlists):
    """Stage 1 and what adc_core puts around it, up to stage 3.

    Both decks put these instances first and in this order: ngspice draws mismatch in instance
    order, so both carry one draw."""
    return f""".include {header}
""" + "".join(f".include {p}\n" for p in netlists) + f"""
Vdd vdd 0 {vdd}

* iref: the instrument's 1.2 V over a kit res_high_po, its current copied into the IP
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L={IREF_L_UM} mult=1 m=1
Firef vdd iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd 0 bias_tree

* the chain, its comparators, trims and switches as adc_core connects them
xst1 inp inn o1 f1 p1a p1b c1 vbn vbnc vbp vbpc vdd 0 fold_stage1
xst2 f1 o1 o2 f2 p2a p2b c2 vbn vbnc vbp vbpc vdd 0 fold_stage
xc1 inp inn s1 vbn q1 qb1 vdd 0 comparator
xc2 o1 f1 s2 vbn q2 qb2 vdd 0 comparator
xtb10 t1_0 0 0 vdd vdd tb1_0 sky130_fd_sc_hd__buf_1
xtb11 t1_1 0 0 vdd vdd tb1_1 sky130_fd_sc_hd__buf_1
xtb12 t1_2 0 0 vdd vdd tb1_2 sky130_fd_sc_hd__buf_1
xtb13 t1_3 0 0 vdd vdd tb1_3 sky130_fd_sc_hd__buf_1
xhb1 half1 0 0 vdd vdd hb1 sky130_fd_sc_hd__buf_1
xtrim1 tb1_3 tb1_2 tb1_1 tb1_0 hb1 p1a p1b vbp vbpc vdd 0 trim_dac1
xcb1 cal1 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_1
xci1 cal1 0 0 vdd vdd enb1 sky130_fd_sc_hd__inv_1
xsw1 p1a p1b en1 enb1 busa busb vdd 0 cal_switch
xsw2 p2a p2b en2 enb2 busa busb vdd 0 cal_switch
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__buf_2
xdet busb busa sdet qd qbd vdd 0 detector
xdb qd 0 0 vdd vdd det sky130_fd_sc_hd__buf_1
xdl qbd 0 0 vdd vdd nc_dl sky130_fd_sc_hd__buf_1
xdelay clkb vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd 0 strobe_delay
xgb1 q1 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_1
xgb2 q2 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_1
xgl1 qb1 0 0 vdd vdd nc_l1 sky130_fd_sc_hd__buf_1
xgl2 qb2 0 0 vdd vdd nc_l2 sky130_fd_sc_hd__buf_1
xtb20 t2_0 0 0 vdd vdd tb2_0 sky130_fd_sc_hd__buf_1
xtb21 t2_1 0 0 vdd vdd tb2_1 sky130_fd_sc_hd__buf_1
xtb22 t2_2 0 0 vdd vdd tb2_2 sky130_fd_sc_hd__buf_1
xtb23 t2_3 0 0 vdd vdd tb2_3 sky130_fd_sc_hd__buf_1
xhb2 half2 0 0 vdd vdd hb2 sky130_fd_sc_hd__buf_1
xtrim2 tb2_3 tb2_2 tb2_1 tb2_0 hb2 c1 vbp vdd 0 trim_dac2
cw_c1 c1 0 5f
xcb2 cal2 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_1
xci2 cal2 0 0 vdd vdd enb2 sky130_fd_sc_hd__inv_1

* stage 3 gives switch 3 its pre-fold nodes; trim 3, the comparators from 3 on and stages 4 and
* 5 load only stage 2 and later stages, and are left out
xst3 f2 o2 o3 f3 p3a p3b c3 vbn vbnc vbp vbpc vdd 0 fold_stage
xcb3 cal3 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_1
xci3 cal3 0 0 vdd vdd enb3 sky130_fd_sc_hd__inv_1
xsw3 p3a p3b en3 enb3 busa busb vdd 0 cal_switch

* wire loads as in adc_core
cw_s1 s1 0 10f
cw_s2 s2 0 15f
cw_s3 s3 0 20f
cw_s4 s4 0 25f
cw_s5 s5 0 30f
cw_s6 s6 0 35f
cw_sdet sdet 0 20f
cw_o2 o2 0 8f
cw_f2 f2 0 8f
cw_o3 o3 0 8f
cw_f3 f3 0 8f
cw_p2a p2a 0 5f
cw_p2b p2b 0 5f
cw_p3a p3a 0 5f
cw_p3b p3b 0 5f
cw_busa busa 0 25f
cw_busb busb 0 25f
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p
"""


def search_deck(vdd, header, netlists, image, save_nodes=False):
    """One clocked transient: the engine co-simulated from reset through stage 1's four reads."""
    tstop = STOP_CYCLES * PERIOD_S
    trst = RESET_CYCLES * PERIOD_S
    debug = ""
    if save_nodes:
        debug = ("save " + " ".join(f"v({n})" for n in DEBUG_NODES) + "\n"
                 "set filetype=binary\n")
    saved = " ".join(SEARCH_COLUMNS[1:])
    return "* stage1_trim search: stage 1's trim search with the engine in the transient\n" \
        + core_part(vdd, header, netlists) + f"""
* clock and reset as in the converter benches
Vclk clkg 0 PULSE(0 {vdd} {PERIOD_S / 2} 0.5n 0.5n {PERIOD_S / 2 - 0.5e-9} {PERIOD_S})
Rclk clkg clk 50
Vrst rstn 0 PWL(0 0 {trst} 0 {trst + 0.5e-9} {vdd})
Vlo lo 0 0

* the instrument plays the level the engine asks for (0 mV for stage 1) through 50 ohm a leg
Bx xi 0 V = v(rs1)*(0.2 - 0.1*v(rs0))
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50

* the engine (rtl/fritfold_cosim.sv) with the converter benches' bridges and delays
.model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
Abr_in [clk rstn det g1 g2 lo lo lo lo] [dclk drst ddet dg1 dg2 dg3 dg4 dg5 dg6] adcb
Aeng [dg6 dg5 dg4 dg3 dg2 dg1 ddet drst dclk]
+ [dfl3 dfl2 dfl1 ddone drs1 drs0 dcal3 dcal2 dcal1 dh3 dh2 dh1 dt3_3 dt3_2 dt3_1 dt3_0
+  dt2_3 dt2_2 dt2_1 dt2_0 dt1_3 dt1_2 dt1_1 dt1_0 dvalid dc5 dc4 dc3 dc2 dc1 dc0] engine
.model engine d_cosim simulation="ivlng" sim_args=["{image}"] delay=1p
.model dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n
+ input_load=1f)
Abr_ctl [dt1_0 dt1_1 dt1_2 dt1_3 dt2_0 dt2_1 dt2_2 dt2_3 dt3_0 dt3_1 dt3_2 dt3_3
+ dh1 dh2 dh3 dcal1 dcal2 dcal3]
+ [t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 half1 half2 half3 cal1 cal2 cal3]
+ dacv
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n input_load=1f)
Abr_obs [drs0 drs1 dfl1] [rs0 rs1 fl1] dac1

* default reltol: 1e-4 gave the same codes and figures on 30 seeds at ss

.control
set num_threads=1
save {" ".join(f"v({c})" for c in SEARCH_COLUMNS[1:])}
{debug}tran {WAVE_STEP_S} {tstop} 0 {SEARCH_MAX_STEP_S}
{"write search_nodes.raw" if save_nodes else ""}
linearize {saved}
set wr_singlescale
set wr_vecnames
wrdata search.dat {saved}
.endc
.end
"""


def sweep_deck(vdd, header, netlists, code):
    """The fold before trim (code 8) and after (the searched code), half step and switch off, and
    one operating point in the search's first state."""
    def lines(c, half, cal):
        bits = [(c >> k) & 1 for k in range(4)]
        out = [f"alter Vt1_{k} dc = {vdd * b}" for k, b in enumerate(bits)]
        return "\n".join(out + [f"alter Vh1 dc = {vdd * half}", f"alter Vcal1 dc = {vdd * cal}"])

    sweep = f"tran {RAMP_STEP_S:.4g} {RAMP_HOLD_S + RAMP_S:.4g} 0 {RAMP_STEP_S:.4g}"
    write = ("let x = v(xi)\nlet d = v(f1) - v(o1)\nlet pf = v(p1b) - v(p1a)\n"
             "set wr_singlescale\nset wr_vecnames\n")
    mid = "\n".join(f"Vt{s}_{k} t{s}_{k} 0 DC {vdd if k == 3 else 0}"
                    for s in (1, 2) for k in range(4))
    return "* stage1_trim ramps: stage 1's fold before and after the search\n" \
        + core_part(vdd, header, netlists) + f"""
* the engine's lines held: clock low, trim 2 at code 8
Vclk clk 0 0
{mid}
Vh1 half1 0 0
Vh2 half2 0 0
Vcal1 cal1 0 0
Vcal2 cal2 0 0
Vcal3 cal3 0 0

* the instrument: x through 50 ohm a leg at 1.1 V common mode; 0 at the operating point, a slow
* ramp across the fold in the transients
Vx xi 0 DC 0 PWL(0 {-SWEEP_MV}m {RAMP_HOLD_S:.4g} {-SWEEP_MV}m {RAMP_HOLD_S + RAMP_S:.4g} {SWEEP_MV}m)
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50

.control
set num_threads=1
* the search's first state: x = 0, code 8, half step and switch on
{lines(MID_CODE, 1, 1)}
op
let prefold_diff_v = v(p1b) - v(p1a)
let prefold_mid_v = (v(p1a) + v(p1b))/2
print prefold_diff_v prefold_mid_v

{lines(MID_CODE, 0, 0)}
{sweep}
{write}wrdata before.dat x d pf

{lines(code, 0, 0)}
{sweep}
{write}wrdata after.dat x d pf
.endc
.end
"""


def logic_level(value, vdd, what):
    return wrdata.logic_level(value, vdd, what, BenchError)


def read_code(w, at, vdd):
    return sum(logic_level(np.interp(at, w["time"], w[f"tb1_{k}"]), vdd, f"trim line {k}") << k
               for k in range(4))


def search_trace(w, vdd, t_reset):
    """The engine's reads of stage 1's search from the transient's waveforms.

    -> (steps, code, range_flag): steps are (trial code, det, bus differential in V at the
    detector's strobe, decision time in s) for bits 3 .. 0, the decision time None where neither
    buffer after the detector's latch nodes (sp, sn) rose before the read; code is the trim code
    the lines hold at the end. det is read at the clock's falling edge itself: a detector that
    decides in the last nanosecond of the high phase is read by the engine."""
    t = np.asarray(w["time"], float)
    if len(t) < 10 or np.any(np.diff(t) <= 0):
        raise BenchError("the search waveform's time does not increase")
    half = vdd / 2
    edges = falls(t, np.asarray(w["clk"], float), half)
    edges = edges[edges > t_reset]
    strobes = rises(t, np.asarray(w["sdet"], float), half)
    if len(edges) < max(SEARCH_READS):
        raise BenchError(f"{len(edges)} falling clock edges after reset, "
                         f"the search needs {max(SEARCH_READS)}")
    steps = []
    for n in SEARCH_READS:
        te = edges[n - 1]
        before = te - 1e-9
        for name in ("hb1", "en1"):
            if logic_level(np.interp(before, t, w[name]), vdd, name) != 1:
                raise BenchError(f"{name} is low at the read on falling edge {n}")
        trial = read_code(w, before, vdd)
        det = logic_level(np.interp(te, t, w["det"]), vdd, f"det at falling edge {n}")
        strobe = strobes[(strobes < te) & (strobes > te - PERIOD_S)]
        if len(strobe) != 1:
            raise BenchError(f"{len(strobe)} detector strobes before falling edge {n}")
        ts = strobe[0] - 0.1e-9
        bus = float(np.interp(ts, t, w["busb"]) - np.interp(ts, t, w["busa"]))
        high = (t > strobe[0]) & (t <= te + WAVE_STEP_S)
        up = [rises(t[high], np.asarray(w[f"xdet.{side}"], float)[high], half)
              for side in ("sp", "sn")]
        first = min((r[0] for r in up if len(r) and r[0] <= te), default=None)
        steps.append((trial, det, bus, None if first is None else first - strobe[0]))
    code = MID_CODE
    for n, (trial, det, *_) in enumerate(steps):
        if trial != code:
            raise BenchError(f"bit {3 - n} was tried at code {trial}, the reads before give {code}")
        if not det:
            code -= 1 << (3 - n)
        if n < 3:
            code += 1 << (2 - n)
    held = read_code(w, t[-1], vdd)
    if held != code:
        raise BenchError(f"the lines hold code {held} after the search, its reads give {code}")
    flag = logic_level(float(w["fl1"][-1]), 1.0, "range flag 1")
    return steps, code, flag


def zero_cross(x, v):
    """x where v, a monotonic sweep against x, crosses zero (linear interpolation)."""
    x = np.asarray(x, float)
    v = np.asarray(v, float)
    i = np.nonzero(np.sign(v[:-1]) * np.sign(v[1:]) <= 0)[0]
    if len(i) != 1:
        raise BenchError(f"the pre-fold difference crosses zero {len(i)} times in the sweep")
    k = i[0]
    if v[k] == v[k + 1]:
        return float(x[k])
    return float(x[k] - v[k] * (x[k + 1] - x[k]) / (v[k + 1] - v[k]))


def draw_check(wave, before_sweep, vdd):
    """Raise unless the search transient 1 ns before the last clock edge ahead of the switch's
    closing and the before sweep at x = 0 agree."""
    t = np.asarray(wave["time"], float)
    closing = rises(t, np.asarray(wave["en1"], float), vdd / 2)
    edges = rises(t, np.asarray(wave["clk"], float), vdd / 2)
    if not len(closing) or not np.any(edges < closing[0]):
        raise BenchError("no clock edge before the switch closes in the search")
    before_edge = edges[edges < closing[0]][-1] - 1e-9
    at_start = float(np.interp(before_edge, t, wave["p1b"])
                     - np.interp(before_edge, t, wave["p1a"]))
    at_zero = float(np.interp(0.0, before_sweep["x"], before_sweep["pf"]))
    if abs(at_start - at_zero) > DRAW_MATCH_V:
        raise BenchError(f"the pre-fold difference is {at_start * 1e3:.4f} mV before the search's "
                         f"switch closes and {at_zero * 1e3:.4f} mV in the before sweep at x = 0: "
                         "the decks do not carry one mismatch draw")
    return at_start - at_zero


def read_sweep(path):
    """The ramp's part of a transient: from the end of the hold on, x rising."""
    w = read_columns(path, SWEEP_COLUMNS, BenchError)
    on = np.asarray(w["time"], float) >= RAMP_HOLD_S
    w = {k: np.asarray(v, float)[on] for k, v in w.items()}
    if len(w["x"]) < 20:
        raise BenchError(f"{path}: too few points")
    if np.any(np.diff(w["x"]) <= 0):
        raise BenchError(f"{path}: x does not rise along the ramp")
    if w["x"][-1] < 0.99e-3 * SWEEP_MV:
        raise BenchError(f"{path}: the ramp ends at {w['x'][-1] * 1e3:.1f} mV, short of +{SWEEP_MV:g} mV")
    return w


def sweep_figures(w):
    """(fold point, pre-fold null, pre-fold gain at the null) of one sweep: x in V, gain in V/V.
    The gain is a line's slope within GAIN_SPAN_V of the null: the max cell's correction makes
    the pre-fold pair steepest near its fold."""
    x = np.asarray(w["x"], float)
    fold = foldfit.fold_fit(x, w["d"], window=WINDOW_V).x_fold
    null = zero_cross(x, w["pf"])
    near = np.abs(x - null) <= GAIN_SPAN_V
    if near.sum() < 3:
        raise BenchError("fewer than 3 sweep points near the pre-fold null")
    gain = float(np.polyfit(x[near], np.asarray(w["pf"], float)[near], 1)[0])
    return fold, null, gain


def ngspice(work, deck_name, text):
    (work / deck_name).write_text(text)
    log = work / deck_name.replace(".sp", ".log")
    r = subprocess.run(["ngspice", "-b", deck_name], cwd=work, capture_output=True, text=True)
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*Error|error:", r.stdout + r.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed (exit {r.returncode}); see {log}")
    return r.stdout


def printed(stdout, name):
    m = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
    if len(m) != 1:
        raise BenchError(f"{name} printed {len(m)} times")
    return float(m[0])


def run(save_nodes=False):
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    nets = includes(os.environ["SIGNOFF_NETLIST"], header, CELLS)
    image = Path("build/logic/fritfold_cosim.vvp").resolve()
    if not image.is_file():
        raise BenchError(f"no engine image {image} (make logic)")
    start = time.monotonic()

    ngspice(work, "stage1_trim_search.sp", search_deck(vdd, header, nets, image, save_nodes))
    wave = read_columns(work / "search.dat", SEARCH_COLUMNS, BenchError)
    steps, code, flag = search_trace(wave, vdd, RESET_CYCLES * PERIOD_S)
    t_search = time.monotonic() - start

    out = ngspice(work, "stage1_trim_sweep.sp", sweep_deck(vdd, header, nets, code))
    op_diff = printed(out, "prefold_diff_v")
    before_sweep = read_sweep(work / "before.dat")
    draw_check(wave, before_sweep, vdd)
    before = sweep_figures(before_sweep)
    after = sweep_figures(read_sweep(work / "after.dat"))
    wall = time.monotonic() - start

    decided = [s[3] for s in steps if s[3] is not None]
    for n, (trial, det, bus, decision) in enumerate(steps):
        took = "none" if decision is None else f"{decision * 1e9:.2f}"
        print(f"search_step bit={3 - n} trial={trial} det={det} bus_mv={bus * 1e3:.3f} "
              f"decision_ns={took}")
    figures = {"fold_error_mv": after[0] * 1e3, "fold_error_before_mv": before[0] * 1e3,
               "trim_code": code, "range_flag": flag,
               "prefold_null_before_mv": before[1] * 1e3, "prefold_null_mv": after[1] * 1e3,
               "fold_minus_null_mv": (after[0] - after[1]) * 1e3,
               "prefold_gain_at_null": after[2],
               "prefold_mid_v": printed(out, "prefold_mid_v"),
               "op_prefold_diff_mv": op_diff * 1e3,
               "det_undecided_reads": len(steps) - len(decided),
               "search_wall_s": t_search, "wall_s": wall}
    if decided:
        figures["det_decision_ns_max"] = max(decided) * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fritfold.stage1_trim")
    # the environment variable reaches the bench through signoff sim
    parser.add_argument("--save-nodes", action="store_true",
                        default=os.environ.get("STAGE1_TRIM_SAVE_NODES") == "1",
                        help="also write the detector's and the max pair's nodes "
                             "(search_nodes.raw); STAGE1_TRIM_SAVE_NODES=1 does the same")
    args = parser.parse_args(argv)
    try:
        figs = run(args.save_nodes)
    except (BenchError, NetlistError, ValueError, KeyError) as e:
        print(f"stage1_trim: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
