# Fritfold

Fritfold is a 6-bit, 10 MS/s Gray-code cascaded-folding analog-to-digital converter on SKY130
(1.62 to 1.98 V, 0 to 85 C). Five absolute-value (fold) stages, each with a max cell whose
rounding at the fold is corrected by localized positive feedback, feed six comparators (a
cascoded preamplifier, then a strongARM), one per Gray bit, with no track-and-hold. A SystemVerilog engine trims the fold
points of stages 1 to 3 at power-up against three levels that the instrument plays.

The technique is the precision absolute-value converter of Yi Mingquan ("A Precision Monolithic
Video Absolute-Value Converter", 1983, sections 2.2 and 3.2), rebuilt in 1.8 V MOS: a
source-degenerated V-I stage on nfet_01v8_lvt, folded into PMOS current-splitting devices over
res_high_po loads; a PMOS source-coupled pair selects the lower pre-fold node, and each pair
device's drain current is fed back into the opposite load.

```
 inp,inn ──┬────────────────────────────────── CMP1 ── g1           strobe taps s1..s6:
 (50 ohm)  │  ┌─────────┐ d2 ┌─────────┐ d3        ┌─────────┐ d6     s(k) = clk + (k-1) t_stage
           └──┤ STAGE 1 ├─┬──┤ STAGE 2 ├─┬── ... ──┤ STAGE 5 ├────── CMP6 ── g6
              └─┬─────┬─┘ │  └────┬────┘ └─ CMP3   └─────────┘
         trim1 ─┘     │   └─ CMP2 │ pre-fold v1,v2 of stages 1..3
                      │  trim2 ───┘ (on stage 2's input; trim3 likewise on stage 3's)
                      └─────────── CALSW (cal_sel) ── DET ── det
 iref (V/R) ── BIAS TREE ── tails, cascodes, fold references, trim units, strobe delay bias
 clk ── STROBE DELAY ── s1..s6, sdet       ENGINE (SystemVerilog): g1..g6, det -> code,
                                           trim1..3, cal_sel, ref_sel, cal_done
```

## Results

<!-- results:begin -->
From the whole run of commit 20d7e9d on a clean clone (2026-12-26, .ci/run with an empty HOME, 72 minutes on 8 cores: fritfold_stage1 SIGNOFF PASS, fritfold SIGNOFF OPEN, faults caught, 286 tests passed); written by tools/results.py from that run's reports.

| row | worst figure | limit | where (worst) | source | state |
|---|---|---|---|---|---|
| cal_cycles | 22 | <= 40 | tt | schematic | met |
| ramp_nonmonotonic | 0 | <= 0 | tt | schematic | met |
| ramp_code_error | 1 | <= 1 | tt | schematic | met |
| missing_codes | 0 | <= 0 | tt | schematic | met |
| stage1_fold_error | -2.382 | >= -5 and <= 5 | ss sample 29 | configured | met |
| maxcell_error | 5.844 | <= 8 | ff | configured | met |
| maxcell_hysteresis | 1.231 | <= 2 | ss | configured | met |
| power | 4.7 | <= 5 | tt | schematic | met |
| sign_comparator_offset | 1.625 | sigma <= 2 | ff, sigma of 30 samples | configured | met |
| detector_offset | 1.346 | sigma <= 2 | ss, sigma of 30 samples | configured | met |
| model_missing_codes | 0 | <= 0 | ss sample 1 | configured | met |
| model_dnl | 2.344 | <= 0.8 | ss sample 6 | configured | missed |
| model_inl | 0.6748 | <= 0.5 | tt | configured | missed |
| model_sndr | 25.49 | >= 33 | ss | configured | missed |
| model_agreement_conversions | 3 | <= 6 | tt | schematic | met |
| model_agreement_codes | 1 | <= 1 | tt | schematic | met |
| logic_bench | 0 | <= 0 | tt | configured | met |
| logic_reset | 0 | <= 0 | tt | configured | met |
| logic_setup_slow | 1.491 | >= 0 | tt | configured | met |
| logic_hold_slow | 0.5393 | >= 0 | tt | configured | met |
| logic_setup_fast | 2.961 | >= 0 | tt | configured | met |
| logic_hold_fast | 0.1289 | >= 0 | tt | configured | met |
| logic_route | 0 | <= 0 | tt | configured | met |
| missing_codes_20msps | 6 | <= 0 | tt | schematic | missed (stretch) |
| model_sndr_nyquist | 16.05 | >= 33 | ss | configured | missed (stretch) |
| maxcell_hysteresis_seeds | 1.905 | <= 2 | ss sample 26 | configured | met |
| maxcell_error_seeds | 6.95 | <= 8 | ss sample 15 | configured | met |
| stage1_gain_error | 1.545 | >= -0.5 and <= 0.5 | tt | configured | missed |
| stage2_gain_error | -2.981 | >= -0.5 and <= 0.5 | ff | configured | missed |
| trim2_reach | 23.49 | >= 24 | ff | configured | missed |
| trim2_step | 3.398 | <= 3.4 | tt | configured | met |
| maxcell_loop_gain | 0.6989 | <= 0.8 | ss | configured | met |
| model_dnl_tt | 0.7064 | <= 0.8 | tt | configured | met |
| core_kick_x | 0.6736 | <= 1 | ff | schematic | met |
| stage_tau | 27.14 | <= 3 | ss | schematic | missed |
| stage1_maxcell_error | 5.844 | <= 8 | ff | layout | met |
<!-- results:end -->

In that run stage 1 and its trim DAC are drawn and extracted (fold_stage1 and trim_dac1; DRC and
LVS clean; both planted layout and schematic faults caught), and every converter bench simulates
them as extracted with parallel fingers merged; the comparator fault is caught by the model's DNL
at typical (project row model_dnl_tt) and the logic fault by its test. Bench wall times from that
run (8 cores, loaded): adc_cal 746 to 944 s and adc_ramp 977 s (limit 1800 each), adc_ramp_20m
966 s, adc_power about 530 s (limit 1800), model 114 to 175 s a run over 3 corners and 30 seeds
(limit 900), model_agree 1015 s (limit 1800), comp_offset 74 to 155 s a sample over 3 corners and
30 seeds (limit 600), stage1_trim 41 to 307 s a seed (limit 1200), stage_gain 299 to 382 s a
corner (limit 600), core_kick 877 to 908 s a corner (limit 1800), stage_tau 596 to 650 s a corner
(limit 1200), logic_flow 100 s (limit 900), logic_bench 13 s; 72 minutes in all (signoff/pending
ci_time). Row 5 reads 4.70 mW; the logic adds 73 to 103 uW to it (logic_flow, from the flow's power report).

Sources, as signoff labels them: "schematic" is a deck on the xschem leaf cells netlisted with
their junction areas under the hand-written SPICE core, with stage 1 and its trim DAC as drawn and
extracted (capacitance only, parallel fingers merged by `make pex`, doc/benches.md); "configured"
is a command bench on its cell's netlist (the drawn stage 1 as extracted and merged, the other
leaf cells from their schematics); "layout" is stage 1 alone as signoff extracts it. Rows 6
and 7 and the agreement rows are judged on the real-number model (rtl/model, doc/model.md),
whose parameters the `model` and `model_agree` benches measure on those netlists at the same
corner and seed. Every unmet row, cell and fault is listed in
[signoff/pending](signoff/pending) with its best figure and reason.

## Two commands

On a fresh machine of this kind (`chip`: ngspice, xschem, Icarus, Yosys, the sky130A kit under
`$PDK_ROOT`, and `signoff`):

    make main      # the main job: calibration then row 2's 128-step ramp at typical, on transistors
    make test      # the tests: the whole `signoff run` of both configurations, then pytest

`make main` (a calibration, then eight segments side by side; 21 to 25 minutes on the loaded
machine of the whole run, not timed idle) prints where the codes are
(build/main/spec/adc_ramp/tt/ramp_codes.txt: input, code, ideal code). `make test` runs pytest
even when the sign-off fails, and fails if either did.

`.ci/run` installs what the project uses (pip: `requirements.txt`) and runs `make test`.

The project's design benches, which no row uses and `signoff run` therefore leaves out, run one
at a time: `signoff sim signoff/fritfold.toml BENCH --corner tt` for BENCH in `chain_timing`
(stage and strobe-tap delays), `stage_chain` (stages 1 to 3 against 2|u| - 1), `headroom`
(saturation margins; with `--schematic`, since it reads stage 1's devices by their schematic
names), `tap_delay`, `switch_inject`, `core_dc`, `adc_startup` (vdd and iref up from 0, calibration
after the wait before rst_n; doc/benches.md, Start-up). Longer
records are make targets: `make sine` (a 1.09 MHz sine beside an ideal quantizer, tt) and
`make quarter` (row 1's ramp at quarter-LSB steps, ss); `make sine` also runs the model on the
sine's instants. `python3 tools/model_whatif.py` runs the model of a `model` run with parameters
changed (doc/model.md). The crossed corners are in `signoff/fritfold_crossings.toml`
(doc/crossings.md).

The datasheet (doc/datasheet.md) and its plots are written from a whole run in build/signoff:
`make datasheet RUN="commit, date, machine"` (plots by tools/plots.py and layout/png.py, then
tools/datasheet.py; the schematic's picture needs xvfb-run).

## The sign-off tool

The project needs `signoff` (installed on the machine; `signoff help`). It runs the benches at
the locked corners and seeds and holds each figure to the specification's limits, which are
locked in `signoff/fritfold.limits.toml`. Only its last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every failing item is on the pending list, which is not a sign-off.

## Layout of the tree

| path | what |
|---|---|
| `cells/*.sch` | leaf cells' sources: xschem schematics, the reason for each device's size beside it |
| `cells/*.sym` | the leaf cells' xschem symbols |
| `layout/` | stage 1 and its trim DAC drawn by a Magic Tcl script (`make layout`), the layout picture's script |
| `spice/adc_core.spice` | the converter core above the leaf cells |
| `tools/` | the headroom-deck generator (`make decks`), the README's results table, the datasheet and its plots, the model's what-if runs |
| `rtl/` | calibration engine and Gray decode (SystemVerilog), co-simulation wrapper; `rtl/model/` the real-number model and its benches |
| `benches/` | ngspice decks of the benches |
| `fritfold/` | command benches and measurements (Python) |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote, `tests/fixtures/` files from the tools, `tests/faults/` planted faults |
| `signoff/` | the sign-off configurations (the converter, stage 1 as drawn, the crossed corners), the locked limits' copies, the pending list |
| `doc/` | design notes, the review table (design_review.rst), design failures, bench notes, crossed corners |
