"""stage1_trim: stage 1's fold point before and after the trim search (row 3), a command bench.

One run is one mismatch sample (signoff sets SIGNOFF_SEED in the header it writes). In one
ngspice session, with one mismatch draw throughout:
  1. before: trim at code 8 with the half step off; a slow DC sweep of x across 0 through the
     50 ohm legs; stage 1's output pair is written to before.dat;
  2. the search, as the engine does it: the instrument holds x = 0 (the calibration level),
     the calibration switch routes stage 1's pre-fold pair to the detector, code 8 with the half
     step on; four steps MSB first: set the bit, strobe the detector on a clock through a kit
     buffer, read its latch, keep the bit when it says the code must grow;
  3. after: the found code with the half step off, the same sweep, written to after.dat.
The fold point is where the lines fitted to the two arms of the stage's output cross
(fritfold.foldfit), input-referred in mV. Figures: fold_error_mv (after), fold_error_before_mv,
trim_code.

Stage 1 is loaded as in the core: stage 2 and comparator 2 on its output pair, comparator 1 on
the input, the calibration switch and an off switch of another stage on the detector bus.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fritfold import foldfit
from fritfold.benchnet import NetlistError, includes

TRIM1_OUT = ("p1a", "p1b")   # trim_dac1 (ioutp, ioutn) as adc_core connects them
DET_IN = ("busb", "busa")     # detector (inp, inn) as adc_core connects them
SWEEP_MV = 60.0       # half-width of the sweep across the fold, at x
SWEEP_STEP_MV = 0.5
WINDOW_V = 0.015      # left out of the arms' line fits around x = 0: the rounded fold plus the
                      # largest untrimmed fold error the trim covers (+-12 mV)
IREF_L_UM = 182       # res_high_po W = 1 um: 60 kohm at tt, 1.2 V across it gives 20 uA


class BenchError(Exception):
    pass


CELLS = ("bias_tree", "fold_stage1", "fold_stage", "comparator", "trim_dac1", "cal_switch",
         "detector")


def deck(vdd, header, netlists):
    """The deck's text; the search runs in its control block."""
    # the same connections as spice/adc_core.spice (xtrim1, xdet)
    tp, tn = TRIM1_OUT
    dp, dn = DET_IN
    return f"""* stage1_trim: stage 1, its trim DAC, the calibration switch and the detector
.include {header}
""" + "".join(f".include {p}\n" for p in netlists) + f"""Vdd vdd 0 {vdd}
* iref: the instrument's 1.2 V over a kit res_high_po, its current copied into the IP
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L={IREF_L_UM} mult=1 m=1
Firef vdd iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd 0 bias_tree
* the instrument: x through 50 ohm a leg at 1.1 V common mode
Vx xi 0 DC 0
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p
* stage 1 and its loads as in the core
xst1 inp inn o1 f1 p1a p1b vbn vbnc vbp vbpc vdd 0 fold_stage1
xst2 f1 o1 o2 f2 p2a p2b vbn vbnc vbp vbpc vdd 0 fold_stage
xc1 inp inn clkb q1 qb1 vdd 0 comparator
xc2 o1 f1 clkb q2 qb2 vdd 0 comparator
* the trim code's lines from kit cells, as in the core
Vt0 t0 0 DC 0
Vt1 t1 0 DC 0
Vt2 t2 0 DC 0
Vt3 t3 0 DC {vdd}
Vh h 0 DC 0
xtb0 t0 0 0 vdd vdd tb0 sky130_fd_sc_hd__buf_1
xtb1 t1 0 0 vdd vdd tb1 sky130_fd_sc_hd__buf_1
xtb2 t2 0 0 vdd vdd tb2 sky130_fd_sc_hd__buf_1
xtb3 t3 0 0 vdd vdd tb3 sky130_fd_sc_hd__buf_1
xhb h 0 0 vdd vdd hb sky130_fd_sc_hd__buf_1
xtrim tb3 tb2 tb1 tb0 hb {tp} {tn} vbp vbpc vdd 0 trim_dac1
* the calibration switch on, and one of another stage's switches off on the same bus
Vcal cal 0 DC {vdd}
xcb cal 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xci cal 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xsw1 p1a p1b en enb busa busb vdd 0 cal_switch
xsw2 p2a p2b 0 vdd busa busb vdd 0 cal_switch
cw_busa busa 0 25f
cw_busb busb 0 25f
* the detector, strobed by a 10 MHz clock through 50 ohm and a kit buffer
Vclk clkg 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clkg clk 50
xclkb clk 0 0 vdd vdd clkb sky130_fd_sc_hd__buf_2
xdet {dp} {dn} clkb qd qbd vdd 0 detector
xdb qd 0 0 vdd vdd det sky130_fd_sc_hd__buf_1
.control
set num_threads=1
* 1. before trim: code 8, half step off
dc Vx {-SWEEP_MV}m {SWEEP_MV}m {SWEEP_STEP_MV}m
let d = v(f1) - v(o1)
wrdata before.dat d
* 2. the search at x = 0: code 8 with the half step on, four steps MSB first.
* Loop state lives in shell variables: each analysis makes a new current plot, and vectors
* made with let stay behind in the old one.
alter Vh dc = {vdd}
set code = 0
set bit = 8
while $bit ge 1
  let trial = $code + $bit
  let v3 = (floor(trial/8) - 2*floor(trial/16))*{vdd}
  let v2 = (floor(trial/4) - 2*floor(trial/8))*{vdd}
  let v1 = (floor(trial/2) - 2*floor(trial/4))*{vdd}
  let v0 = (trial - 2*floor(trial/2))*{vdd}
  alter Vt3 dc = $&v3
  alter Vt2 dc = $&v2
  alter Vt1 dc = $&v1
  alter Vt0 dc = $&v0
  tran 0.1n 300n
  let qlast = -999
  meas tran qlast FIND v(det) AT=299n
  if qlast lt -900
    echo "stage1_trim: the detector's output was not measured"
    quit 1
  end
  let trial = $code + $bit
  echo "search_step trial=$&trial det=$&qlast"
  if qlast gt {vdd / 2}
    set code = "$&trial"
  end
  let nbit = floor($bit/2)
  set bit = "$&nbit"
end
echo "trim_code = $code"
* 3. after trim: the found code, half step off
let v3 = (floor($code/8) - 2*floor($code/16))*{vdd}
let v2 = (floor($code/4) - 2*floor($code/8))*{vdd}
let v1 = (floor($code/2) - 2*floor($code/4))*{vdd}
let v0 = ($code - 2*floor($code/2))*{vdd}
alter Vt3 dc = $&v3
alter Vt2 dc = $&v2
alter Vt1 dc = $&v1
alter Vt0 dc = $&v0
alter Vh dc = 0
dc Vx {-SWEEP_MV}m {SWEEP_MV}m {SWEEP_STEP_MV}m
let d = v(f1) - v(o1)
wrdata after.dat d
.endc
.end
"""


def read_sweep(path):
    """(x in V, d in V) from a wrdata file of one vector against the sweep."""
    p = Path(path)
    if not p.is_file():
        raise BenchError(f"no sweep file {p}")
    rows = []
    for line in p.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(v) for v in line.split()])
        except ValueError:
            raise BenchError(f"{p}: unparsed line '{line}'") from None
    a = np.array(rows)
    if a.ndim != 2 or a.shape[1] < 2 or len(a) < 20:
        raise BenchError(f"{p}: too few points")
    return a[:, 0], a[:, 1]


def run():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = os.environ["SIGNOFF_HEADER"]
    nets = includes(os.environ["SIGNOFF_NETLIST"], header, CELLS)
    (work / "stage1_trim.sp").write_text(deck(vdd, header, nets))
    r = subprocess.run(["ngspice", "-b", "stage1_trim.sp"], cwd=work, capture_output=True,
                       text=True)
    (work / "stage1_trim.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or re.search(r"^\s*Error|error:", r.stdout + r.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed (exit {r.returncode}); see {work / 'stage1_trim.log'}")
    m = re.findall(r"^trim_code = (\S+)", r.stdout, re.M)
    steps = re.findall(r"^search_step trial=(\S+) det=(\S+)", r.stdout, re.M)
    if len(m) != 1 or len(steps) != 4:
        raise BenchError("the search did not run its four steps")
    code = int(round(float(m[0])))
    before = foldfit.fold_fit(*read_sweep(work / "before.dat"), window=WINDOW_V).x_fold
    after = foldfit.fold_fit(*read_sweep(work / "after.dat"), window=WINDOW_V).x_fold
    return {"fold_error_mv": after * 1e3, "fold_error_before_mv": before * 1e3,
            "trim_code": code}


def main():
    try:
        figs = run()
    except (BenchError, NetlistError, ValueError, KeyError) as e:
        print(f"stage1_trim: {e}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
