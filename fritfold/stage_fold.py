"""Command bench: stage 1's max cell, corrected and uncorrected, on a slow up-down sweep."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fritfold.foldfit import fold_fit

SPAN = 0.4          # triangle amplitude at x (V): full scale
T_SETTLE = 2e-6     # hold at -SPAN before the up ramp
T_RAMP = 20e-6      # each leg
N_LEG = 400         # samples a leg
WINDOW = 0.06       # arms fitted over WINDOW < |x| <= REACH (5 to 19 LSB from the fold)
REACH = 0.24
CM = 1.1
IDEAL_SLOPE = 0.75  # |d d / d x| of stage 1: 2 V_R / 400 mV
FS_OUT = 0.3        # output full scale 2 V_R (V)
RREF_L = 152.8      # res_high_po W=1: 50 kohm nominal, 20 uA at 1.0 V
NEEDED = ("bias_tree", "fold_stage1", "fold_stage", "trim_dac1", "trim_dac2")


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set")
    return v


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def uncorrected(netlist_text):
    """fold_stage1 renamed fold_stage1_nofb, with the max pair's feedback drains moved to vss.

    The feedback devices are found by what they connect, so that the schematic netlist (XMX1,
    XMX2) and an extracted one (any number of fingers, renumbered, either diffusion named first)
    give the same copy: every PMOS with a diffusion on f1 or f2 has that diffusion moved to vss.
    """
    m = re.search(r"^\s*\.subckt\s+fold_stage1\s.*?^\s*\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not m:
        raise BenchError("no fold_stage1 subcircuit in the netlist")
    body = m.group(0)
    body = re.sub(r"(\.subckt\s+)fold_stage1\b", r"\1fold_stage1_nofb", body, count=1, flags=re.I)
    ports = re.search(r"\.subckt\s+\S+\s+([^\n]*)", body, re.I).group(1).split()
    vss = ports[-1]
    moved = {"f1": 0, "f2": 0}
    gate_of = {"f1": "v1", "f2": "v2"}
    lines = body.split("\n")
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) < 6 or tok[0][0].upper() not in "XM" or "pfet" not in tok[5].lower():
            continue
        for k in (1, 3):
            node = tok[k].lower()
            if node in moved:
                if tok[2].lower() != gate_of[node]:
                    raise BenchError(f"{tok[0]} has a diffusion on {node} but its gate on {tok[2]}")
                tok[k] = vss
                moved[node] += 1
        lines[i] = " ".join(tok)
    if not moved["f1"] or not moved["f2"]:
        raise BenchError(f"max-pair feedback devices found on f1, f2: {moved['f1']}, {moved['f2']}")
    return "\n".join(lines) + "\n"


def includes(sdir, netlist):
    """.include lines: the netlist, plus build/cells/* for needed cells it lacks, plus kit cells."""
    text = Path(netlist).read_text()
    have = subckt_names(text) | subckt_names(Path(env("SIGNOFF_HEADER")).read_text())
    inc = [netlist]
    for cell in NEEDED:
        if cell not in have:
            p = Path("build/cells") / f"{cell}.spice"
            if not p.exists():
                raise BenchError(f"cell {cell} is neither in the netlist nor built ({p})")
            inc.append(str(p.resolve()))
    if "sky130_fd_sc_hd__inv_1" not in have:
        std = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        inc.append(str(std))
    nofb = Path(sdir) / "fold_stage1_nofb.spice"
    nofb.write_text("* bench-only copy of fold_stage1 without its feedback paths (stage_fold.py)\n"
                    + uncorrected(text))
    inc.append(str(nofb))
    return inc


def dut(k, cell, vdd, src):
    """One stage-1 copy with its bias, trims, loads and 50-ohm input; src gives the x(t) PWL."""
    return f"""
* copy {k}: {cell}
Vbg{k} bg{k} 0 1.0
Vsen{k} bg{k} rb{k} 0
Xrref{k} rb{k} 0 0 sky130_fd_pr__res_high_po W=1 L={RREF_L}
Fcp{k} vinst iref{k} Vsen{k} 1
Xb{k} iref{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 bias_tree
Vip{k} ip{k} 0 PWL({src(+1)})
Vin{k} in{k} 0 PWL({src(-1)})
Rp{k} ip{k} inp{k} 50
Rn{k} in{k} inn{k} 50
X1{k} inp{k} inn{k} out{k} fref{k} v1{k} v2{k} c1{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 {cell}
Xtie{k} 0 0 vdd vdd hi{k} lo{k} sky130_fd_sc_hd__conb_1
Xt1{k} hi{k} lo{k} lo{k} lo{k} lo{k} v1{k} v2{k} vbp{k} vbpc{k} vdd 0 trim_dac1
Xt2{k} hi{k} lo{k} lo{k} lo{k} lo{k} c1{k} vbp{k} vdd 0 trim_dac2
X2{k} out{k} fref{k} o2{k} f2{k} w1{k} w2{k} c2{k} vbn{k} vbnc{k} vbp{k} vbpc{k} vdd 0 fold_stage
Xca{k} 0 out{k} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcb{k} 0 fref{k} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcc{k} 0 o2{k} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcd{k} 0 f2{k} 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
"""


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def run(deck_path, log_path):
    with open(log_path, "w") as log:
        r = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                           cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    bad = [l for l in text.splitlines() if re.search(r"\berror\b|failed|singular|timestep too small", l, re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck_path.name} (rc {r.returncode}): " + "; ".join(bad[:5]))
    return text


def sweep(sdir, inc, vdd):
    t1, t2, t3 = T_SETTLE, T_SETTLE + T_RAMP, T_SETTLE + 2 * T_RAMP
    pts = [(0, -SPAN), (t1, -SPAN), (t2, SPAN), (t3, -SPAN)]
    src = lambda s: pwl([(t, CM + s * x / 2) for t, x in pts])
    step = T_RAMP / N_LEG
    deck = ["* stage_fold: slow up-down triangle, corrected and uncorrected max cell",
            f".include {env('SIGNOFF_HEADER')}"] + [f".include {p}" for p in inc] + [
        f"Vdd vdd 0 {vdd}", f"Vinst vinst 0 {vdd}",
        dut("c", "fold_stage1", vdd, src), dut("u", "fold_stage1_nofb", vdd, src),
        ".control", "set num_threads=1",
        f"tran {step / 4:.4g} {t3:.6g}",
        f"linearize", 
        f"let xc = v(inpc) - v(innc)", "let dc = v(outc) - v(frefc)",
        f"let xu = v(inpu) - v(innu)", "let du = v(outu) - v(frefu)",
        "wrdata sweep.dat xc dc xu du",
        ".endc", ".end"]
    p = Path(sdir) / "stage_fold_sweep.sp"
    p.write_text("\n".join(deck) + "\n")
    run(p, Path(sdir) / "stage_fold_sweep.log")
    data = np.loadtxt(Path(sdir) / "sweep.dat")
    if data.ndim != 2 or data.shape[1] != 8:
        raise BenchError(f"sweep.dat has shape {data.shape}, expected 8 columns")
    t = data[:, 0]
    keep = t >= T_SETTLE
    # resample each leg at N_LEG + 1 equal steps of time (the PWL makes x linear in time)
    tg = np.concatenate([np.linspace(t1, t2, N_LEG + 1), np.linspace(t2, t3, N_LEG + 1)[1:]])
    cols = {name: np.interp(tg, t[keep], data[keep, i]) for name, i in
            (("xc", 1), ("dc", 3), ("xu", 5), ("du", 7))}
    if len(t) < 2 * N_LEG or t[-1] < t3 * (1 - 1e-6):
        raise BenchError(f"transient ended early at {t[-1]:g} s")
    return cols


def arm_linearity(x, d):
    """Full-arm line fits (WINDOW < |x| <= SPAN): mean |slope| and the largest residual in % of
    the output full scale 2 V_R (both legs, both arms)."""
    out = []
    for sgn in (-1, 1):
        m = (sgn * x > WINDOW) & (sgn * x <= SPAN)
        if m.sum() < 20:
            raise BenchError("too few points on an arm for the linearity fit")
        p = np.polyfit(x[m], d[m], 1)
        out.append((abs(p[0]), np.max(np.abs(d[m] - np.polyval(p, x[m])))))
    return np.mean([o[0] for o in out]), max(o[1] for o in out) / FS_OUT * 100


def delay(sdir, inc, vdd):
    t0, tr, th = 0.1e-6, 0.5e-9, 100e-9
    pts = [(0, 0.0), (t0, 0.0), (t0 + tr, 0.2), (t0 + th, 0.2), (t0 + th + tr, 0.0), (t0 + 2 * th, 0.0)]
    src = lambda s: pwl([(t, CM + s * x / 2) for t, x in pts])
    deck = ["* stage_fold: step delay of stage 1",
            f".include {env('SIGNOFF_HEADER')}"] + [f".include {p}" for p in inc] + [
        f"Vdd vdd 0 {vdd}", f"Vinst vinst 0 {vdd}",
        dut("c", "fold_stage1", vdd, src),
        ".control", "set num_threads=1",
        f"tran 0.02n {t0 + 2 * th:.6g} {t0 - 20e-9:.6g}",
        "let dc = v(outc) - v(frefc)", "let xc = v(inpc) - v(innc)",
        f"meas tran d0 find dc at={t0 - 1e-9:.6g}",
        f"meas tran d1 find dc at={t0 + th - 1e-9:.6g}",
        "let mid = (d0 + d1) / 2",
        f"meas tran tin1 when xc=0.1 cross=1 from={t0 - 5e-9:.6g}",
        f"meas tran tout1 when dc=mid cross=1 from={t0:.6g}",
        f"meas tran tin2 when xc=0.1 cross=1 from={t0 + th - 5e-9:.6g}",
        f"meas tran tout2 when dc=mid cross=1 from={t0 + th:.6g}",
        "echo RESULT d0 = $&d0", "echo RESULT d1 = $&d1",
        "echo RESULT tin1 = $&tin1", "echo RESULT tout1 = $&tout1",
        "echo RESULT tin2 = $&tin2", "echo RESULT tout2 = $&tout2",
        ".endc", ".end"]
    p = Path(sdir) / "stage_fold_delay.sp"
    p.write_text("\n".join(deck) + "\n")
    text = run(p, Path(sdir) / "stage_fold_delay.log")
    vals = dict(re.findall(r"^RESULT (\w+) = (\S+)", text, re.M))
    need = ("d0", "d1", "tin1", "tout1", "tin2", "tout2")
    if any(k not in vals for k in need):
        raise BenchError(f"delay measures missing: {[k for k in need if k not in vals]}")
    v = {k: float(vals[k]) for k in need}
    # each measure must be a fresh, ordered value (a failed meas keeps an old one)
    if not (t0 - 5e-9 < v["tin1"] < v["tout1"] < t0 + th and t0 + th - 5e-9 < v["tin2"] < v["tout2"] < t0 + 2 * th):
        raise BenchError(f"delay measures out of order: {v}")
    if abs(v["d0"] - v["d1"]) < 0.05:
        raise BenchError(f"output did not move on the step: {v['d0']:g} to {v['d1']:g}")
    return max(v["tout1"] - v["tin1"], v["tout2"] - v["tin2"])


def main():
    sdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    env("SIGNOFF_TEMP")
    inc = includes(sdir, env("SIGNOFF_NETLIST"))
    cols = sweep(sdir, inc, vdd)
    fc = fold_fit(cols["xc"], cols["dc"], window=WINDOW, reach=REACH)
    fu = fold_fit(cols["xu"], cols["du"], window=WINDOW, reach=REACH)
    if fc.hysteresis is None or fu.hysteresis is None:
        raise BenchError("sweep has no down leg")
    lin = arm_linearity(cols["xc"], cols["dc"])
    dl = delay(sdir, inc, vdd)
    source = "extracted" if "extracted by Magic" in Path(env("SIGNOFF_NETLIST")).read_text() else "schematic"
    print(f"# stage_fold at corner {corner}, {vdd} V, {env('SIGNOFF_TEMP')} C ({source} netlist)")
    print(f"maxcell_error_mv = {abs(fc.fold_error) * 1e3:.4f}")
    print(f"hysteresis_mv = {fc.hysteresis * 1e3:.4f}")
    print(f"maxcell_error_uncorrected_mv = {abs(fu.fold_error) * 1e3:.4f}")
    print(f"hysteresis_uncorrected_mv = {fu.hysteresis * 1e3:.4f}")
    print(f"maxcell_error_signed_mv = {fc.fold_error * 1e3:.4f}")
    print(f"maxcell_error_uncorrected_signed_mv = {fu.fold_error * 1e3:.4f}")
    print(f"fold_point_x_mv = {fc.x_fold * 1e3:.4f}")
    print(f"fold_level_mv = {fc.d_line * 1e3:.4f}")
    print(f"slope_left = {fc.slope_left:.5f}")
    print(f"slope_right = {fc.slope_right:.5f}")
    print(f"stage_delay_ns = {dl * 1e9:.4f}")
    print(f"stage_gain = {lin[0]:.5f}")
    print(f"gain_error_pct = {(lin[0] / IDEAL_SLOPE - 1) * 100:.3f}")
    print(f"nonlinearity_pct_fs = {lin[1]:.3f}")
    np.savetxt(sdir / "stage_fold_sweep.txt", np.column_stack([cols[k] for k in ("xc", "dc", "xu", "du")]),
               header="x_corrected d_corrected x_uncorrected d_uncorrected (V)")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as e:
        print(f"stage_fold: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
