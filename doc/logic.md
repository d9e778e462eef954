# Fritfold logic: calibration engine and Gray decode

Source: `rtl/fritfold_logic.sv` (synthesisable SystemVerilog), its co-simulation wrapper
`rtl/fritfold_cosim.sv`, Icarus benches `rtl/tb/tb_cal.sv` and `rtl/tb/tb_reset.sv`, tests
`tests/test_logic.py`, image builder `fritfold/logic_build.py`, demo deck `benches/cosim_demo.sp`,
reset command bench `fritfold/logic_reset.py`, flow `fritfold/logic_flow.py` with `flow/`.

## Ports

```
module fritfold_logic #(parameter logic [6:1] POL = 6'b000000) (
  input  clk, rst_n, input [6:1] g, input det,
  output [5:0] code, output valid, output [3:0] trim1, trim2, trim3,
  output [3:1] half, output [3:1] cal_sel, output [1:0] ref_sel,
  output cal_done, output [3:1] range_flag);
```

Every register is clocked on clk's **falling** edge; all outputs change only there, except under
the asynchronous reset. g and det are read on the falling edge, half a period after the rising-edge
strobe (architecture, "Speed and timing"; design review R4).

Reset values: trims 8 (mid code), everything else 0, ref_sel 0 (normal input).

## Timeline

Falling edges counted from rst_n rising (F1 is the first falling edge after it):

| edge | action |
|---|---|
| F1, F2 | two-flop reset synchroniser (rst_n asserts asynchronously, releases on F2) |
| F3 | stage 1: ref_sel = 1 (0 mV), cal_sel = 001, trim1 = 8 (MSB on trial), half = 001 |
| F4, F5 | settling: the input level changes through 50 ohm and the switch closes |
| F6, F7, F8 | det read for trim1 bits 3, 2, 1: kept when det = 1, cleared otherwise; next bit set |
| F9 | det read for bit 0; stage 2 set up on the same edge: ref_sel = 2 (+200 mV), cal_sel = 010, trim2 = 8, half = 010 |
| F12..F15 | stage 2's four reads; stage 3 set up at F15 (ref_sel = 3, +100 mV) |
| F18..F21 | stage 3's four reads; at F21 the input is released: ref_sel = 0, cal_sel = 0, half = 0 |
| F22 | cal_done rises (22 cycles; the specification's limit is 40) |
| F23, ... | g registered on each falling edge; code and valid one falling edge later (first valid code at F24) |

The first decision of each stage comes 3 falling edges after its set-up (2.5 periods of settling
before the strobe); each later bit has the half period between the falling edge that sets it and
the rising edge that strobes it. A search that ends at code 0 or 15 sets range_flag[k] (sticky
until reset); calibration still finishes at F22.

## Search and the half step

The 4-bit search keeps a bit when det = 1 ("the code must grow"), so it returns the largest code
whose decision is still 1. For it to round rather than truncate (R5), the half-step unit, on during
the stage's search only, must move the detector's input **half a trim step against growth**:

    v = off + step (trim - 8) - step/2 · half      det = [v < 0]

Then the result is clip(floor(8 - off/step + 1/2), 0, 15), and with the half step off the residual
is within ±step/2. With the opposite sign the search returns one code too low at zero offset
(7 instead of 8). The trim DAC's half unit must be wired with this sign; the benches model it so.

## Gray decode

g1 = [u1 > 0], gk = [uk < 0] (k ≥ 2) is the reflected Gray code of the output code
(architecture, "Transfer"; checked for all 64 codes in `tests/test_logic.py`). With
gg = g XOR POL: b5 = gg1, b(i) = b(i+1) XOR gg(6 - i) for i = 4..0. POL[k] = 1 inverts bit k where
a stage's output pair is wired the other way round.

## Co-simulation in ngspice

`python3 -m fritfold.logic_build` compiles `rtl/fritfold_cosim.sv` and `rtl/fritfold_logic.sv` with
`iverilog -g2012 -Wall -s fritfold_cosim` into **build/logic/fritfold_cosim.vvp**. A deck loads it
with

```
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fritfold_cosim.vvp"] delay=10p
Alogic [d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q30 q29 ... q1 q0] logic
```

- `$ROOT` is replaced by the project's root in decks that signoff runs. Plain ngspice does not
  replace it; `python3 -m fritfold.logic_build --demo` writes a copy with the root filled in.
- **Bit order**: ngspice's Icarus interface maps an instance's vector onto a Verilog port MSB
  first. The first node of the input list is din[8] and the last din[0] (clk); the first node of
  the output list is dout[30] and the last dout[0]. Naming the nodes dN/qN after the wrapper's bit
  index, as above, keeps this straight. (Seen in the demo: listed the other way round, the engine
  saw g as its clock.)
- din[0] clk, din[1] rst_n, din[2] det, din[8:3] g[6:1]; dout[5:0] code, [6] valid, [10:7] trim1,
  [14:11] trim2, [18:15] trim3, [21:19] half[3:1], [24:22] cal_sel[3:1], [26:25] ref_sel,
  [27] cal_done, [30:28] range_flag[3:1].
- Icarus runs once per ngspice process: a deck can hold one d_cosim instance of it and one
  transient. A `.meas` with `par()` makes ngspice set the circuit up twice; the second set-up
  finds the simulation already started ("This VVP simulation has already run", then "mismatched
  XSPICE/co-simulator input counts: 9/0") and the outputs never move. Measure in `.control`.
- Bridges: adc_bridge with in_low = in_high = vdd/2 and 10 ps delays; dac_bridge with
  t_rise = t_fall = 100 ps and input_load = 1 fF; every output that reaches the analog goes
  through a kit cell (sky130_fd_sc_hd__buf_2), never straight from a bridge.

`benches/cosim_demo.sp` (run by `python3 -m fritfold.logic_build --demo`, about 5 s): clk and rst_n
as analog pulses with 1 ns edges through 50 ohm and kit buffers, g all 1 and det alternating from
plain sources, 13 outputs through dac_bridge into buf_2 cells with 20 fF loads, 32 cycles at
10 MHz, tt, 1.8 V, 27 C. It prints (run on this machine at tt only):

```
cal_done_cycle = 22   valid_cycle = 24   trim1_code = 5   code_bit5 = 1   code_bit0 = 0   range_flag1 = 0
```

## Icarus benches

`rtl/tb/tb_cal.sv` calibrates the engine against a behavioural detector (the search equation
above) and then runs an ideal full-scale ramp (x = -400 mV + 12.5 mV (c + 1/2) for code c) through
the chain equations and the Gray decode. It prints "name = value" lines and ends with
"errors = N". Its plusargs are:

| plusarg | meaning |
|---|---|
| +off1, +off2, +off3 | detector offsets of stages 1 to 3 (mV, default 0) |
| +step1, +step2, +step3 | trim steps of stages 1 to 3 (mV, default 1) |
| +mode | decision timing, window (default), late or steady |

In window mode the decisions are valid from the rising edge + 5 ns to the falling edge + 5 ns and
unknown outside. In late mode a new decision appears 0.5 ns before the falling edge, and in steady
mode 1 ns after the rising edge, held until the next. Compiled with GATE_LEVEL defined, the bench
runs the routed netlist, with POL at its default.

`rtl/tb/tb_reset.sv` takes rst_n from unknown to 0 at 1 ns, before any clock edge, and checks the
reset values at 2 ns. After release, g and det are pseudo-random from a fixed seed and unknown for
5 ns after each strobe. A second reset falls in mid-conversion, off any edge, and the reset values
must appear within 1 ns. Every output is checked at each change and 1 ns after each clock edge.
The bench prints unknown_outputs (checks that found an unknown output bit) and errors.

## Checks and what was run

`python3 -m pytest -q tests/test_logic.py`: 26 tests, all passing on this machine (Icarus 13.0,
ngspice 45, about 5 s):
rounding for five offset sets of both signs (one that a truncating search misses), offsets beyond
range (flags set, cal_done still at 22), decisions valid only from rise + 5 ns to fall + 5 ns and
decisions that change 0.5 ns before the fall, a rising-edge engine failing the bench, the 64-code
ramp through the decode for POL = 000000 and 101101, the reset bench (no unknown output, reset
values within 1 ns of an asynchronous reset in mid-conversion, calibration at F22 after each of two
resets), a reset bench self-check with an output left out of reset, a garbled source failing the
build, and the ngspice demo.

Also checked by the tests: `python3 -m fritfold.logic_reset` (command bench, no corners) prints
`unknown_outputs = 0` and `reset_errors = 0`; the route-violation reader takes the router's last
count or the DRC report's, whichever is larger, and fails on a missing or garbled log.

## Stock OpenROAD flow

`python3 -m fritfold.logic_flow` (command bench, no corners) runs the stock flow
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, NUM_CORES=2, TMPDIR=/tmp) in
build/flow/ from a clean folder: read_slang front end, sky130hd, CORNERS = slow fast with
sky130_fd_sc_hd__ss_100C_1v60 and __ff_n40C_1v95 (sign-off's sky130hd corners), HOLD_SLACK_MARGIN
0.1 ns, 30% utilisation with a 4 um core margin. `flow/constraint.sdc`: clk 100 ns; g and det
arrive at most 46 ns after the rising edge and are read on the falling edge. The latest is g6:
comparator 6 strobes 43.6 ns after the edge at ss (model bench, worst of 30 samples; 41.5 ns
nominal) and 45.0 ns at ff_rc_high (model bench on signoff/fritfold_crossings.toml, nominal), and
decides in 1.74 ns at ss and 0.4 ns at ff_rc_high with 1 mV at its input (comp_offset, nominal),
45.4 ns in all; outputs leave on the falling edge and are due 10 ns before the next rising edge;
rst_n is a false path into the synchroniser; 5% derate (early 0.95, late 1.05); clock uncertainty
0.5 ns setup, 0.05 ns hold. `flow/slack.tcl` then times 6_final.odb with the flow's extracted
6_final.spef at both corners, every path group (data and asynchronous recovery/removal) counted.
Finally the routed netlist 6_final.v runs the Icarus benches (three calibration cases and the reset
test) on the kit cells' functional Verilog models.

Run on this machine (`signoff sim signoff/fritfold.toml logic_flow`, 93 s; routed layout with the
flow's extracted parasitics):

| figure | value |
|---|---|
| setup_slack_slow_ns | 1.491 |
| hold_slack_slow_ns | 0.539 |
| setup_slack_fast_ns | 2.961 |
| hold_slack_fast_ns | 0.129 |
| route_violations | 0 |
| netlist_bench_errors | 0 |

46 flip-flops, 2059 um² of cells after synthesis; die 90.9 × 90.9 um. The flow's own power report
(default activity) gives 73 uW at the slow corner and 103 uW at the fast; it is not a figure of any row.

Not done here: the self-checking bench around the real-number model (logic_bench), and row 1's
calibration with the engine against the transistor-level core, belong to other benches. The flow's
LVS (`make lvs`) is not run (it fails as installed). The netlist bench uses zero-delay functional
cell models; timing is judged by the slacks above, not by a timed gate-level simulation.

## Bench around the model

`python3 -m fritfold.logic_bench` (command bench, no corners) runs the engine inside the
real-number model (`rtl/model/fritfold_model.sv`) in Icarus and checks calibration, the range flags,
reset and conversion against answers worked out from the model's equations. It works in
$SIGNOFF_DIR, or in a temporary folder when that is not set, runs two simulations at a time and
takes about 30 s of processor time. `--logic PATH` runs another engine source in place of
`rtl/fritfold_logic.sv`, and `--groups` runs a subset of the groups below. The bench prints the
failed cases of each group, two figures, and finally `failures`, their sum. When Icarus is missing
or fails, or a simulation's output is missing or garbled, it exits non-zero and prints no
`failures` line.

Calibration, range and ramp cases run in the records bench `rtl/model/model_tb.sv` (through
`fritfold/model_run.py`), one calibration a run. Reset cases run in `rtl/model/logic_bench.sv`.
Every case starts from the model's ideal parameter set with a detector offset of 0.3 mV.

### Expected codes

A larger code lowers the detector's input by one trim step in all three stages. Trim 1 moves
stage 1's fold up by 2.0 mV a code, and trims 2 and 3 add -3.4 and -4.2 mV a code to the input of
stages 2 and 3, which the detector reads less the stage's fold. In the search's convention
(section "Search and the half step") the steps are therefore +2.0, +3.4 and +4.2 mV, and the
offset of stage k is

    off = fold_k + det_offset / prefold_gain_k - d_k

where d_k is the stage's input at its instrument level, computed from the model's static
equations with the trims that the stages before it found. The expected code is
clip(floor(8 - off/step + 1/2), 0, 15), so a positive fold error lowers the code. Taking the
earlier stages' trims as found keeps an error in stage 1 from being counted again in stages 2
and 3.

Once trimmed, a fold error of stage 2 or 3 moves comparator 2's or 3's threshold by the same
amount, because the model adds trims 2 and 3 to the input that the comparator also reads. Where
a group converts, those stages' errors are therefore set as the output offset of the stage
before, which the trims remove at every input.

### Groups

| group | cases | errors | pass |
|---|---|---|---|
| cal_code | 21: 7 runs of 3 stages | folds of stages 1 to 3 at the centres of codes 0, 2, 5, 8, 11, 13 and 15 | found code within 1 of the expected |
| cal_rounding | 12: 4 runs of 3 stages | stage 1's fold, output offsets of stages 1 and 2, a quarter step above or below the centres of codes 3, 6, 9, 10 and 12 | found code equal to the expected |
| range_flag | 6 runs | one stage's fold three steps past the reach of code 0 or 15, the others at codes 6 and 10 | that stage's flag alone set, its trim at 0 or 15, calibration count at most 40 |
| reset | 5 | errors that give trims 5, 11 and 0 and set range_flag[3], comparator offsets as for the ramp, the input held at the centre of code 41 | see below |
| ramp | 1024 points | stage 1's fold +8.6 mV, output offsets of stages 1 and 2 of -5.0 and +4.0 mV, comparator offsets of 0.8, -0.6, 0.5, -0.7, 0.6 and -0.5 mV | code within 1 of floor((x + 0.4 V) / 12.5 mV), clipped to 0..63 |

A quarter step above a code's centre a truncating search returns the code below, and a quarter
step below it a half step of the wrong sign does the same, so cal_rounding fails on either. The
records bench counts the rising clock edges from the release of rst_n to cal_done, as row 1's
bench does (22 for a calibration that ends at F22), and range_flag applies its limit of 40 to
that count.

The ramp holds 16 points a code, from half a point above -400 mV to half a point below +400 mV,
converted after calibration in two runs of 512. Each point is a case, with x taken at comparator
1's strobe.

### Reset cases

The reset bench resets the model before any clock edge, releases rst_n 320 ns later, calibrates
and converts a held input. It then resets it four times, calibrates again and converts after
each.

| case | rst_n low |
|---|---|
| conversion_short | 30 ns inside the high phase, while converting |
| conversion_long | 250 ns from 20 ns after a falling edge, while converting |
| calibration_short | 30 ns inside the low phase after F14, in stage 2's search |
| calibration_long | 120 ns across F5, in stage 1's settling |

A case passes when every output (code, valid, cal_done, ref_sel, trim1 to trim3, range_flag)
equals its reset value 1 ns into the reset and at the release, no output bit is unknown on any
change or 1 ns after any clock edge, cal_done rises within 40 falling edges of the release, and
the trims, flags and code then equal those of the first calibration. The first calibration is
also a case, whose trims must lie within 1 of the expected codes, whose flags must follow them,
and whose code must lie within 1 of 41.

### Figures

From the whole run of 37a36b7 on a clean clone (logic_bench, 15 s), with the product's engine:

| figure | meaning | value |
|---|---|---|
| cal_code_failures | failed cal_code cases | 0 |
| cal_rounding_failures | failed cal_rounding cases | 0 |
| range_flag_failures | failed range_flag cases | 0 |
| reset_failures | failed reset cases | 0 |
| cal_done_edge | latest falling edge after the release at which cal_done rose, over the reset cases | 22 |
| ramp_failures | ramp points more than 1 code from the ideal | 0 |
| ramp_error_max_lsb | largest difference from the ideal code on the ramp | 1 |
| failures | sum of the failed cases | 0 |

`python3 -m pytest -q tests/test_logic_bench.py` (18 tests, about 45 s) checks the expected codes
against hand-worked values, shows that a doubled or reversed trim step fails the check, and runs
the bench on the product and on six broken engines, each of which fails its group: the half
step never on, the range flag never set, det inverted, trim 3 reset to 0, code left out of the
reset, and a binary decode in place of the Gray decode. A missing or garbled simulation output, a missing Icarus and an engine
source that does not compile each make the bench exit non-zero.
