# Crossed corners

The locked corners pair slow transistors with the low supply, cold and high resistors and
capacitors (ss), and fast transistors with the high supply, heat and low resistors and capacitors
(ff). The crossed corners of signoff/fritfold_crossings.toml pull those pairs apart:

| corner | transistors | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_1v62 | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | 0 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

Slow and cold is the ss corner itself. Each block's shortest bench ran once at each crossed corner
(`signoff sim signoff/fritfold_crossings.toml BENCH --corner CORNER`, comp_offset with 5 samples),
on the schematics of the revision before stage 1 was drawn.

| block | bench | figure | ff_1v62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| fold stage 1 | stage_fold | max-cell error (row 4, at most 8 mV) | 6.35 mV | 1.59 mV | 3.82 mV |
| | | hysteresis (at most 2 mV) | 0.28 mV | 0.36 mV | 0.37 mV |
| | | gain error against 0.75 | -9.1% | -2.2% | -6.8% |
| | | stage delay | 3.02 ns | 2.64 ns | 3.59 ns |
| strobe line | tap_delay | tap spacing | 3.82 to 3.89 ns | 4.46 to 4.51 ns | 9.19 to 9.36 ns |
| | | s6 after s1 | 19.3 ns | 22.4 ns | 46.5 ns |
| calibration switch | switch_inject | peak injection on the bus | 17.9 mV | 16.6 mV | 24.9 mV |
| | | leakage into the pre-fold node | 0.47 pA | 0.001 pA | 0.34 pA |
| comparators | comp_offset | sign comparator offset, sigma of 5 (at most 2 mV) | 0.89 mV | 0.33 mV | 1.22 mV |
| | | detector offset, sigma of 5 (at most 2 mV) | 0.76 mV | 0.79 mV | 0.79 mV |
| core | core_dc | static missing codes, trims at code 8 | 14 | not run | not run |

Run times: stage_fold 57 to 84 s, tap_delay about 2 minutes, switch_inject 6 s, comp_offset
50 to 78 s, core_dc 19 minutes (left out at the other two corners for its length).

## On the drawn stage 1

The same runs on this revision (stage 1 and trim_dac1 from their merged extraction, the rest from
the schematics), with the mismatch rows that stage_fold and stage1_trim carry run over their 30
seeds at each crossed corner, and comp_offset over 5 seeds. Six runs side by side on 8 cores.

| block | bench | figure | ff_1v62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| fold stage 1 | stage_fold | max-cell error, nominal (row 4, at most 8 mV) | 5.72 mV | 4.02 mV | 2.73 mV |
| | | max-cell error, 30 seeds | 2.30 to 9.42 mV, 2 above 8 | 0.63 to 7.94 mV | 0.30 to 7.38 mV |
| | | hysteresis, 30 seeds (at most 2 mV) | 0.66 to 0.88 mV | 0.65 to 1.01 mV | 0.90 to 1.45 mV |
| | | gain error against 0.75 | -2.52% | -1.09% | +0.31% |
| | | stage delay | 6.53 ns | 5.52 ns | 7.90 ns |
| stage 1 and its trim | stage1_trim | fold error after trim, 30 seeds (row 3, +-5 mV) | -3.27 to +2.50 mV | -1.92 to +1.62 mV | -3.32 to +1.63 mV |
| | | fold error before trim | -11.7 to +12.1 mV | -13.1 to +14.2 mV | -13.0 to +13.9 mV |
| | | seeds ending at a range end (range_flag) | 1 of 30 | 1 of 30 | 1 of 30 |
| strobe line | tap_delay | tap spacing | 3.82 to 3.89 ns | 4.46 to 4.51 ns | 9.19 to 9.36 ns |
| calibration switch | switch_inject | peak injection on the bus | 17.8 mV | 16.6 mV | 24.9 mV |
| | | leakage into the pre-fold node | 0.47 pA | 0.001 pA | 0.34 pA |
| comparators | comp_offset | sign comparator offset, sigma of 5 (at most 2 mV) | 0.83 mV | 0.61 mV | 1.03 mV |
| | | detector offset, sigma of 5 (at most 2 mV) | 0.82 mV | 1.14 mV | 0.89 mV |
| | | bit comparator at 0.68 V, sigma of 5 | 0.32 mV | 0.44 mV | 0.53 mV |

The stage_fold, stage1_trim, tap_delay and switch_inject rows were run before the comparators'
preamplifier tail came from the bias tree (stage1_trim carries comparators 1 and 2 as loads and
was not re-run); the comparator rows are from the revision whose tail comes from the tree (with
the resistor tail the bit comparator at 0.68 V read 3.54, 3.04 and 4.52 mV); the bench's added
bias tree changes which mismatch draw each device gets, so 5 seeds compare only roughly.
Run times: stage_fold about 280 s and stage1_trim about 870 s for their 31 runs each, tap_delay
about 620 s, switch_inject 7 s, comp_offset about 30 s for 5 seeds.

Row 4's corrected max-cell error over 30 seeds reaches 9.42 mV at ff_1v62 (2 of 30 above the
8 mV of maxcell_error_seeds, whose rows run at ss); it stands in signoff/pending
(maxcell_error_seeds_ff_1v62). Row 3 holds at every crossed corner. With trims 2 and 3 on c,
stage 2's trim current no longer joins the max pair's tail, and stage_fold at ff_1v62 over 30
seeds reads 3.44 to 10.46 mV, 6 of 30 above 8 mV, nominal 6.83 mV (hysteresis 0.74 to 1.03 mV;
137 s for the 31 runs with adc_sine beside it).

## Trims 2 and 3 on the fold reference gate

stage_gain on the revision whose trims 2 and 3 enter c (`signoff sim
signoff/fritfold_crossings.toml stage_gain --corner CORNER`, drawn stage 1 as extracted, seed 1),
beside the locked corners:

| figure | tt | ss | ff | ff_1v62 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| trim 2 step, mV (at most 3.4) | 3.398 | 3.387 | 3.364 | 3.226 | 2.973 | 3.645 |
| trim 2 half span, mV (+-24) | 25.49 | 25.41 | 25.23 | 24.20 | 22.30 | 27.33 |
| trim 3 step, mV (at most 4.2) | 4.111 | 4.167 | 3.994 | 3.829 | 3.653 | 4.320 |
| trim 3 half span, mV (+-30) | 30.83 | 31.25 | 29.95 | 28.71 | 27.39 | 32.40 |

The step is Iu times the impedance at c, RC1 and RC2 in parallel (res_high_po W=0.35), and Iu is
a copy of iref, which the benches make from a res_high_po W=1: the narrow resistor moves further
with the resistor corner than the wide one, so the step follows the resistor corner by about
+-9% where the transistor corner moves it by 1%. Low resistors with slow transistors
(ss_rc_low) leave trim 2 22.3 mV and trim 3 27.4 mV about their centres, short of +-24 and
+-30 mV; high resistors (ff_rc_high) take both steps over their limits. Listed in
signoff/pending (trim_range_rc_corner). Run time about 3 minutes a corner, three side by side.
The trim 3 figures here are from trim_dac3 with MN2 at W=0.97; at W=0.975, its present width,
tt, ss and ff read steps of 4.129, 4.188 and 4.009 mV and half spans of 30.97, 31.41 and 30.07
mV (the crossed corners were not re-run).

## What the crossings show

The strobe line does not track the stages where resistors and transistors part. With high
resistors and fast transistors the taps are 9.2 ns apart against a 3.6 ns stage delay, so bit 6
strobes about 28 ns after its signal arrives; this is R1's residual skew, open in
signoff/pending (r1_strobe_skew). The stage's gain error at ff_1v62 (-9.1%) is that of the ff
corner (L4), worse at the low supply. The other blocks hold their rows at the crossed corners.

## Strobe line against the chain

chain_timing on the merged extraction of stage 1 and the schematics of the rest (`signoff sim
signoff/fritfold.toml chain_timing`, and signoff/fritfold_crossings.toml for the crossed corners),
a 1 mV step at x = +212 mV: the taps' spacing (s2 after s1) and the five stages' delays added.
The tt, ss and ff rows are from the revision with the comparators' tail from the bias tree and
the trims of stages 2 and 3 on c (run times 208 to 218 s, six runs side by side); the crossed
corners' rows are from before those two changes.

| corner | tap spacing | taps, s6 after s1 | stages 1 to 5 | residual skew, largest |
|---|---|---|---|---|
| tt | 5.86 ns | 29.2 ns | 33.3 ns (6.1, 8.4, 7.2, 5.6, 6.1) | 4.1 ns |
| ss | 8.13 ns | 40.6 ns | 35.0 ns (6.3, 7.5, 8.5, 5.8, 6.8) | 5.6 ns |
| ff | 4.80 ns | 23.9 ns | 35.4 ns (6.1, 10.9, 6.8, 5.3, 6.4) | 11.4 ns |
| ff_1v62 | 4.01 ns | 19.9 ns | 36.8 ns | 16.9 ns |
| ss_rc_low | 4.73 ns | 23.6 ns | 33.3 ns | 9.7 ns |
| ff_rc_high | 9.12 ns | 45.7 ns | 44.6 ns | 2.7 ns |

The taps move as R x C x vdd (a starved current from a V/R reference into a MIM capacitor, to
half the supply): the resistor and capacitor corner moves them by 1.7 to
1.9 times at one transistor corner (ss_rc_low against ss, ff against ff_rc_high), the supply in
proportion (ff_1v62 against ff). The stages move by 1.1 to 1.3 times with the resistor and
capacitor corner and by a few percent with the supply. Run time: about 2 minutes a corner with
other runs beside it.

## Comparator kick and offset without comp_filter

The comparators' shortest benches at the crossings after the kick was cured inside the comparator
(M2, M3 at W=4 L=0.5, the strobe line on its own bias, no comp_filter): `signoff sim
signoff/fritfold_crossings.toml core_kick --corner C` and, at ff_1v62, comp_offset over 30 seeds.

| corner | kick at x (project row core_kick_x, at most 1 mV) | MK least Vds | sign comparator sigma | detector sigma | decision at 1 mV |
|---|---|---|---|---|---|
| ff_1v62 | 0.24 mV | -0.15 V | 1.33 mV | 1.49 mV | 0.68 ns (sign), 1.77 ns (detector) |
| ss_rc_low | 0.13 mV | 0.06 V | not run | not run | not run |
| ff_rc_high | 0.68 mV | -0.26 V | not run | not run | not run |

All within their limits; run time about 8 minutes a corner for core_kick with four runs side by
side, 5 minutes for the 30 comparator seeds.

## Detector in circuit and calibration switch at W=8.4

After the calibration switch was widened (M1 to M4 at W=8.4 in four fingers) and comp_offset
came to measure the detector through stage 1's pre-fold pair and its switch
(`signoff sim signoff/fritfold_crossings.toml comp_offset --corner C --samples 8`, eight runs side
by side, 190 to 255 s a sample with the bench's ramps then run to their ends and two lead reads;
the present bench gives the same sigmas to 0.01 mV at tt, ss and ff; switch_inject alone, seed 1):

| figure | ff_1v62 | ss_rc_low | ff_rc_high |
|---|---|---|---|
| detector offset in circuit, sigma of 8 (at most 2 mV) | 1.71 mV | 1.79 mV | 1.31 mV |
| detector alone (its own draws), sigma of 8 | 1.66 mV | 1.78 mV | 1.63 mV |
| bus below the static pre-fold difference at the threshold | 0.38 to 1.16 mV | 0.12 to 0.56 mV | 1.85 to 4.89 mV |
| sign comparator offset, sigma of 8 (at most 2 mV) | 1.27 mV | 1.11 mV | 1.48 mV |
| switch injection 50 ns after the edge; peak at the edge | 0; 89.6 mV | 0; 73.4 mV | 0; 120.2 mV |
| switch leakage times 10 kohm | 6.2e-5 mV | 5.4e-7 mV | 7.8e-5 mV |

The first eight seeds draw a wide detector: at ss they read 1.84 mV in circuit against 1.35 mV over
all 30. At ff_rc_high the strobes' kicks leave the bus up to 4.9 mV below the static pre-fold
difference before the next strobe, about 1.2 mV at x through the pre-fold gain; row 3 was not run
there.

## Start-up

adc_startup at the three crossed corners beside tt, ss and ff (doc/benches.md, Start-up): every
node within 1 mV of a steady supply's operating point 9.74, 10.14 and 11.24 us after vdd at
ff_1v62, ss_rc_low and ff_rc_high, against 9.64 to 11.34 us at the locked corners, and the
trims found 20 us after the ramp equal those of a steady supply at all six.
