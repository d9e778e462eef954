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
From the whole `signoff run signoff/fritfold.toml` of commit 9d1a1e5 on a clean clone (2026-12-22, by .ci/run with an empty HOME; SIGNOFF OPEN, faults 2 of 2 caught, 90 tests passed; later commits changed only documents and pending reasons); written by tools/results.py from that run's report.

| row | worst figure | limit | where (worst) | source | state |
|---|---|---|---|---|---|
| cal_cycles | 22 | <= 40 | tt | schematic | met |
| ramp_nonmonotonic | 0 | <= 0 | tt | schematic | met |
| ramp_code_error | 2 | <= 1 | ff | schematic | missed |
| missing_codes | 0 | <= 0 | tt | schematic | met |
| stage1_fold_error | 13.05 | >= -5 and <= 5 | ss sample 11 | schematic | missed |
| maxcell_error | 5.569 | <= 8 | ff | schematic | met |
| maxcell_hysteresis | 0.5712 | <= 2 | ss | schematic | met |
| power | 4.649 | <= 5 | tt | schematic | met |
| sign_comparator_offset | 1.634 | sigma <= 2 | ff, sigma of 30 samples | schematic | met |
| detector_offset | 0.8102 | sigma <= 2 | tt, sigma of 30 samples | schematic | met |
| model_missing_codes | - | <= 0 | - | - | not built |
| model_dnl | - | <= 0.8 | - | - | not built |
| model_inl | - | <= 0.5 | - | - | not built |
| model_sndr | - | >= 33 | - | - | not built |
| model_agreement_conversions | - | <= 6 | - | - | not built |
| model_agreement_codes | - | <= 1 | - | - | not built |
| logic_bench | - | <= 0 | - | - | not built |
| logic_reset | 0 | <= 0 | tt | configured | met |
| logic_setup_slow | 17.49 | >= 0 | tt | configured | met |
| logic_hold_slow | 0.5393 | >= 0 | tt | configured | met |
| logic_setup_fast | 18.96 | >= 0 | tt | configured | met |
| logic_hold_fast | 0.1289 | >= 0 | tt | configured | met |
| logic_route | 0 | <= 0 | tt | configured | met |
| missing_codes_20msps | 5 | <= 0 | tt | schematic | missed (stretch) |
| model_sndr_nyquist | - | >= 33 | - | - | not built |
<!-- results:end -->

Since that run (a whole run of the present revision on a clean clone started at 07:02 on
2026-12-23, by .ci/run with an empty HOME; the table above is not yet rewritten from it):
signoff/fritfold_stage1.toml ended SIGNOFF PASS, with stage 1 drawn and extracted
(stage1_maxcell_error 0.84, 0.93 and 4.68 mV at tt, ss and ff, limit 8 mV; fold_stage1
30,843 um2 with 2,149 fF of wiring, trim_dac1 11,171 um2; DRC and LVS clean; both planted faults
caught). In the converter configuration on the drawn stage, row 1 (ramp_code_error) read 1 LSB at
tt, ss and ff and row 2 (missing_codes) 0 at tt; row 4 (maxcell_error) read 0.84, 0.93 and 4.68 mV
with hysteresis at most 1.18 mV; row 5 (power) read 4.654 mW at tt, plus 73 to 103 uW of logic
from the flow; row 3 read -9.4 to +12.9 mV at ss on 29 seeds
(signoff/pending).

Sources: "schematic" is the xschem leaf cells netlisted with their junction areas, under the
hand-written SPICE core with estimated wire loads; "layout" is stage 1 and its trim DAC as
drawn and extracted (capacitance only), which every converter bench now simulates; the
real-number model is not built. Every unmet row, cell and fault is listed in
[signoff/pending](signoff/pending) with its best figure and reason.

## Two commands

On a fresh machine of this kind (`chip`: ngspice, xschem, Icarus, Yosys, the sky130A kit under
`$PDK_ROOT`, and `signoff`):

    make main      # the main job: calibration then row 2's 128-step ramp at typical, on transistors
    make test      # the tests: the whole `signoff run signoff/fritfold.toml`, then pytest

`make main` takes about 7 minutes on four idle cores and prints where the codes are
(build/main/spec/adc_ramp/tt/ramp_codes.txt: input, code, ideal code). `make test` runs pytest
even when the sign-off fails, and fails if either did.

`.ci/run` installs what the project uses (pip: `requirements.txt`) and runs `make test`.

The project's design benches, which no row uses and `signoff run` therefore leaves out, run one
at a time: `signoff sim signoff/fritfold.toml BENCH --corner tt` for BENCH in `chain_timing`
(stage and strobe-tap delays), `stage_chain` (stages 1 to 3 against 2|u| - 1), `headroom`
(saturation margins, ss and ff), `tap_delay`, `switch_inject`, `core_dc`, `core_kick`. Longer
records are make targets: `make sine` (a 1.09 MHz sine beside an ideal quantizer, tt) and
`make quarter` (row 1's ramp at quarter-LSB steps, ss). The crossed corners are in
`signoff/fritfold_crossings.toml` (doc/crossings.md).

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
| `tools/` | the headroom-deck generator (`make decks`), the README's results table |
| `rtl/` | calibration engine and Gray decode (SystemVerilog), co-simulation wrapper |
| `benches/` | ngspice decks of the benches |
| `fritfold/` | command benches and measurements (Python) |
| `tests/` | pytest tests; `tests/cases/` inputs the project wrote, `tests/fixtures/` files from the tools, `tests/faults/` planted faults |
| `signoff/` | the sign-off configurations (the converter, stage 1 as drawn, the crossed corners), the locked limits' copies, the pending list |
| `doc/` | design notes, the review table (design_review.rst), design failures, bench notes, crossed corners |
