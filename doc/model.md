# Real-number model

The model (rtl/model/fritfold_model.sv) is the converter in SystemVerilog with real values: five
fold stages, six comparators with their preamplifiers' poles and strobe taps, the calibration detector,
and the product's own engine (rtl/fritfold_logic.sv) in place of a model of it. It runs in Icarus
under rtl/model/model_tb.sv, which plays the instrument (the calibration levels on ref_sel, then
ramps and sines through 1 ns edges) and writes every conversion. Rows 6 and 7, their stretch row
and the agreement rows are judged on it.

## Equations

Each stage k takes the difference d(k) at its input (d(1) = x) and gives

    d(k+1) = max(A_k-(t), A_k+(t)) + R_k(P_k t),    t = d(k) - f_k

where A_k- and A_k+ are the left and right arms (cubics in t, fitted on each side outside the
rounding region and continued along their end slope beyond the swept range), f_k is the fold
point, P_k the pre-fold gain at the fold and R_k the rounding left by the max cell, a table in
the pre-fold difference P_k t at 0, ±4, ±8, ±12, ±16, ±24, ±36 and ±48 mV (zero beyond). The
output follows d(k+1) through one pole of time constant tau_k, integrated exactly for a target
that moves linearly over each 0.5 ns step. This pole sits after the fold: a fold that rounds the
corner of a slow output is what costs SNDR at 1 MHz, and a pure delay would hide it.

Trim 1 moves f_1 by s_1(code) = (code - 8) times its step below or above code 8, plus the half
step while the half unit is on. Trims 2 and 3 add s_2 and s_3 to d(2) and d(3), the inputs that
comparators 2 and 3 also see.

Comparator k takes its input (x for k = 1, -d(k) for the others, the core's polarity) through
its preamplifier's pole and decides, at clk's rising edge plus its tap delay, whether that
value plus its kick exceeds its offset. The detector decides P_k (d(k) - f_k) > its offset for
the stage that cal_sel selects, at its own tap. Noise is not added: the comparators decide
without it.

## Parameters

The `model` bench measures every parameter at the corner and seed of its run, on the same
netlists as the converter benches (stage 1 as extracted, the other cells from their
schematics), and writes them to model_params.txt in its run folder.

| parameter | run (fritfold/model_params.py) |
|---|---|
| arms, fold points, pre-fold gains, rounding | the whole core at DC through a slow ramp of x from -450 to +450 mV at 20 mV/us, clock low, trims at code 8; d(k) and the pre-fold differences of all five stages saved. f_k is the mean of the pre-fold zero crossings on d(k); the arms are fitted beyond ±48 mV of pre-fold difference, over ±200 mV of input for stages 2 to 5 |
| trim steps and half steps | the same run after the ramp: trim 1 at codes 0 and 15 and at code 8 with the half step, each across stage 1's fold (fold shift on x); trims 2 and 3 at the same settings with x held at +200 and +100 mV (shift of d(2) and d(3)) |
| stage and preamplifier time constants | a 1 mV step of x from +137 mV, clock low: tau_k is the time constant of the one pole that best takes the step response of a stage's input d(k) to that of its output d(k+1) (least squares over 115 ns, each response scaled to its settled step), and a comparator's the same from its input to its preamplifier's output (pp - pn). Slow tails that input and output share (fref's) cancel in the fit; a difference of centroid delays did not cancel them and went negative on 10 of 30 seeds at ss once the comparator filters were gone. At +137 mV every stage sits at least a quarter of V_R from its fold |
| strobe taps, kicks | one clock edge 120 ns after that step: each tap's delay from clk, and each comparator's input at its strobe against its value before the edge |
| comparator and detector offsets | the comparator cell at the common mode that each stage output has on the ramp (1.1 V for comparator 1) and the detector at stage 1's pre-fold common mode, each with its own bias tree copy, 2 mV then 0.2 mV ramps read at the falling edges |

The kicks come from one input level only, and the detector reads stages 2 and 3 at stage 1's
pre-fold common mode. Trim 1's effect on stage 1's output level is not carried.

## Figures

The `model` bench calibrates the model, then converts a ramp from -410 to +410 mV in 1/16 LSB
steps (1050 conversions), a coherent 1024-point sine of 0.39 V amplitude with 101 periods
(0.986 MHz) and one with 511 periods (4.99 MHz). A mismatch sample runs the ramp alone, as rows
6 and 7 ask SNDR at the nominal corners only.

| figure | definition (fritfold/linearity.py) |
|---|---|
| missing_codes | codes of 0 to 63 never read on the ramp |
| dnl_max_lsb | largest absolute DNL of codes 1 to 62, from the code counts against their mean |
| inl_max_lsb | largest absolute INL of transitions 1 to 63 against the line through the first and last |
| sndr_1mhz_db, sndr_nyquist_db | the signal bin against every other bin but DC |
| sndr_ideal_1mhz_db, sndr_ideal_nyquist_db | the same for an ideal quantizer on the instants of comparator 1's strobe |

The bench also prints every measured parameter (param_*) and the wall time of each run.

## Agreement with the transistors

`model_agree` runs row 2's ramp on the transistors (the adc_ramp deck and its segments), then
measures the model's parameters from the same run's header and netlists and converts the same
128 inputs on the model after its own calibration. It prints the conversions whose codes differ
and the largest difference, with the trims each found.

## What-if runs

`python3 tools/model_whatif.py RUN... --variant CHANGES` runs the model of `model` runs (each
folder holding the bench's model_params.txt and command.log) as measured and with some
parameters changed, and prints DNL, INL, missing codes, trims and range flags (with `--sines`
also row 7's SNDRs). A change is one of: `straight=1` (every arm a line of its measured gain
through its value at the fold), `gain=E` (every arm's slope 2 (1 + E/100), curvature kept),
`levels=FILE` (every stage's output level at the fold, a0 of both arms, from another parameter
set), `zero=offset|kick|det_offset|rounding|fold:K+K`, `tau=NS`, `preamp=NS`, `taps=NS`.

## Budget rules

The figures below come from the `model` runs of 37a36b7 and tools/model_whatif.py on their
parameters.

Stage gain (review case 1). On the model of the ss corner, with every arm set to one gain and
nothing else changed, the largest DNL reads 0.44, 0.25, 0.38, 0.52, 0.81, 0.83 and 0.99 LSB at
-2, -1, -0.5, 0, +0.5, +1 and +2% from 2; at ff 1.00 (2 missing codes), 0.63, 0.38, 0.16, 0.17,
0.24 and 0.73. A shared gain error costs about 0.3 LSB a percent and the optimum moves with the
corner (about -1% at ss, 0 to +1% at ff), so the stages' gain against their fold reference must
hold within about +-0.5% of it at every corner: the specification's tolerance. The gains
measured (arm gains 2.03 to 2.07 at ss, 1.94 to 1.98 at ff) give 1.03 LSB at ss and 1.00 LSB with
codes 31 and 32 missing at ff.

Mismatch. Over the 30 seeds at ss (`signoff sim signoff/fritfold.toml model` on the sources of
37a36b7, whose whole run gives the same figures; tools/model_whatif.py on each seed's parameters) the largest DNL reads 0.56 to 2.81 LSB, 28 seeds over 0.8; with
every arm's gain set to 2, 0.33 to 1.82 (16 over); with straight arms as well, 0.32 to 1.47 (11
over); and with every stage's output level at the fold also set to the nominal corner's, 0.19 to
1.09 (4 over). The output levels (a0, about -146 mV) vary with sigma 7.0 to 8.6 mV a stage; those
of stages 1 and 2 are trimmed by trims 2 and 3, whose searches end at code 15 on 6 seeds (trim
2 on seeds 8, 11 and 19, trim 3 on 6, 16 and 18), and those of stages 3 to 5 are not trimmed. The widest codes are always beside the folds of stages 1
and 2 (codes 15, 16, 31, 32, 47, 48), where the thresholds come from the far ends of stages 3 to
5, |u| near 1.

Stage 1's fold (review case 2). Its fold error x_f moves every negative threshold by 2 x_f,
because trims 2 and 3 are set at +200 and +100 mV: the bin below zero is 1 LSB + x_c - 2 x_f.
After trim 1, |x_f| is within half a step (about 1.1 mV) unless the search ends at code 0 or 15.
Over the 30 seeds codes 31 and 32 read DNL between +0.06 and +2.81, wider than 1 LSB on every
seed, and within 0.43 LSB of each other on all but seed 10, whose untrimmed fold of +20.8 mV is
beyond trim 1's reach (code 0, range flag set): code 31 +0.06 and code 32 +0.63 there. The bin
below zero is set by the stage errors above except where trim 1 runs out.

Speed (row 7). At tt the model reads 30.75 dB at 0.986 MHz against 37.45 dB for an ideal
quantizer on the same instants (`signoff sim signoff/fritfold.toml model --corner tt --samples 0`,
without comp_filter, 155 s); its stages take 5.8, 3.9, 3.7, 3.8 and 3.0 ns and the comparators'
preamplifiers 0.5 to 1.1 ns. With every stage at 3 ns and the taps 3 ns apart it reads 35.2 dB;
with 3 ns stages and the present taps (5.7 to 5.8 ns apart) 29.1 dB, comparator 6 reading the
input some 14 ns after comparator 1; with the kicks zeroed 30.9 dB. With the comparator filters
(runs of 37a36b7) it read 30.40 dB, 35.36 dB with 3 ns stages, 0.5 ns filters and 3 ns taps, and
30.79 dB with the kicks zeroed.
