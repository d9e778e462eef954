# Fold stage, trim DACs and bias tree: design notes

Cells: `cells/fold_stage.cell` (cells `fold_stage` and `fold_stage1`), `cells/trim_dac.cell`
(`trim_dac1`, `trim_dac23`), `cells/bias_tree.cell`. Each device's size and its reason are in the
cell source. Figures below come from the schematic netlists (no layout yet) and say which run made
them. Benches: `fritfold/stage_fold.py` (row 4; `signoff sim signoff/fritfold.toml stage_fold
--corner C`), `benches/headroom.sp` (`signoff sim signoff/fritfold.toml headroom --corner C`,
table in doc/headroom.md).

## Revision: I1 = 100 uA and k = 0.5 (stage_chain, stage_fold)

The ramp at tt, after the comparator kicks were cured (doc/comparator.md), still lost codes 0 and
63 once calibration had set trim 2. The stages' arms were bowed: at I1 = 50 uA the +-30 uA signal
current was 60% of the tail and 2/gm most of the degeneration. Now I1 = 100 uA (MT x 20),
I_P = 170 uA (MP x 34, so the loads keep 55 uA mean), LRE = 6.75 (stages 2 to 5) and 27.2 (stage
1), 100 uA more a stage. The max cell's feedback fraction went from 0.42 to 0.5 (25 of 50 fingers)
with RC1, RC2 at 170 kohm, since row 4 was under-corrected at every corner (doc/failures.md).

Per-stage error of the stage_chain sweep at tt (stage k's output less 2|u_k| - 1, mV at its
output; `signoff sim signoff/fritfold.toml stage_chain --corner tt`, schematic, at LRE 6.9 / 26.9,
one step before the final lengths):

| | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| I1 = 50 uA, range at x = 0, +-20, 50, 100, 200, 300, 350, 400 mV | -1.7 .. +8.0 | -7.4 .. +10.8 | -3.9 .. +9.3 |
| I1 = 100 uA, same points | +1.1 .. +4.9 | -3.2 .. +2.3 | -3.8 .. +1.3 |
| arm gains left / right (ideal 2) | 2.017 / 2.017 | 1.990 / 1.981 | 1.990 / 1.981 |

Stage 1 alone (`stage_fold`, schematic, seed 1; tt at LRE 26.9, ss and ff at 27.2):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| corrected fold error, mV (signed) | -0.02 | +1.40 | -5.57 | magnitude <= 8 (row 4) |
| hysteresis, mV | 0.40 | 0.57 | 0.27 | <= 2 |
| uncorrected fold error, mV | -32.2 | -31.0 | -32.2 | printed |
| stage gain error, % | +0.37 | +0.53 | -7.4 | +-2 (budget) |
| nonlinearity, % of 2 V_R | 0.40 | 0.30 | 1.18 | 0.5 (budget) |
| delay, ns | 2.98 | 3.35 | 2.93 | |

Still open: the gain and linearity at ff (2/gm grows with temperature and is still a quarter of
the degeneration), listed in signoff/pending as stage_gain_linearity.

## Chain revision: output level shift (stage_chain)

out = m + I_F RT and fref = mr + I_F RT, where m is the max pair's common source, mr the replica's,
I_F = 15 uA (MOT, MORT: three PMOS units from vdd) and RT = res_high_po W=1 L=54 (about 22 kohm):
a shift of about 0.33 V that is a resistor ratio times V, so it holds over corners. The pair's own
tail MXT is one unit (5 uA), so I0 = 20 uA as before; the replica MXR is now a whole pair side at
20 uA (same density as a winning MX). The trim current of the next stage enters out/fref and flows
through RT into m and mr. Stage current 305 uA (design sum). LRE = 4.6 in `fold_stage` (stages 2
to 5). A second PMOS follower was tried first and failed over corners (doc/failures.md).

Figures from `benches/stage_chain.sp` (schematic netlists, seed 1), run by hand with a signoff-like
header in /tmp/ff_stage2 (`run.sh CORNER benches/stage_chain.sp`; the bench is not yet in the
configuration). Gains are -du(k+1)/du(k) (left arm) and +du(k+1)/du(k) (right arm), ideal 2.

| figure | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 85 C) |
|---|---|---|---|
| stage 1 gain left / right | 2.045 / 2.045 | 2.066 / 2.066 | 1.942 / 1.942 |
| stage 2 gain left / right | 2.056 / 1.973 | 2.121 / 2.044 | 1.882 / 1.782 |
| stage 3 gain left / right | 2.057 / 1.974 | 2.128 / 2.051 | 1.879 / 1.779 |
| stage 1 output common mode, fold / full scale (V) | 1.077 / 0.926 | 1.208 / 1.055 | 0.918 / 0.780 |
| stage 2 output common mode, min / max (V) | 0.916 / 1.075 | 1.035 / 1.203 | 0.788 / 0.921 |
| stage 3 output common mode, min / max (V) | 0.871 / 1.025 | 0.983 / 1.155 | 0.731 / 0.865 |
| chain_err_mv_max (u4 against the ideal chain, mV at x) | 23.4 | 30.2 | 57.9 |
| stage3_err_mv_max (u4 against 2 abs(u3) - 1, mV at its output) | 17.8 | 19.7 | 30.0 |
| supply current, bias + stages 1 to 4 + trims + 3 comparators (uA) | 1328 | 1142 | 1450 |

Stage 1 through `signoff sim signoff/fritfold.toml stage_fold --corner C` (schematic, seed 1):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| corrected fold error, mV (signed) | -1.77 | -1.15 | -10.36 | magnitude <= 8 (row 4) |
| hysteresis, mV | 0.395 | 0.533 | 0.308 | <= 2 |
| uncorrected fold error, mV | -32.4 | -31.1 | -32.5 | printed |
| stage gain (ideal 0.75), error % | 0.756, +0.8 | 0.766, +2.1 | 0.713, -4.9 | +-2 |
| delay, ns | 4.40 | 4.95 | 4.27 | about 3 |

Trims (scratch deck /tmp/ff_stage2/trim.sp, tt only): trim_dac2 and trim_dac3 (W=0.42 L=20) step
4.33 mV at the next stage's input, range +31.6 / -33.4 mV; half step 2.16 mV against the code's
direction (Idiff = (2c - 15 - half) Iu). Not met: stage 2's step <= 3.4 mV (needs a longer unit
than the model bins allow, e.g. two units in series), stage 3's <= 4.2 mV (4.33). trim_dac1 was not
re-measured after the half-step change (its unit is unchanged).

Open from this revision: delay rose to 4.3 to 4.4 ns (out behind RT, about 22 kohm, into the next
stage's gate); gain falls at ff (stage 2 arms -6 to -11%: its degeneration is mostly 2/gm, which
grows with temperature); the arms' left/right asymmetry in stages 2 and 3 (4%); row 4 at ff now
-10.4 mV (the cause in the section below is unchanged; the device-tracked feedback resistance was
not tried); headroom not re-tabulated for the new devices (see doc/headroom.md).

## Ports

| cell | ports, in order |
|---|---|
| bias_tree | iref (20 uA into the pin) vbn vbnc vbp vbpc vdd vss |
| fold_stage, fold_stage1 | inp inn out fref v1 v2 vbn vbnc vbp vbpc vdd vss |
| trim_dac1, trim_dac23 | t3 t2 t1 t0 half ioutp ioutn vbp vbpc vdd vss |

Bias lines (doc/conventions.md): vbn is the gate of nfet_01v8 W=1 L=2 at 5 uA; vbp of pfet_01v8
W=4 L=2 at 5 uA; vbnc and vbpc are the gates of their cascodes, nfet_01v8 W=1 L=1 and
**pfet_01v8_lvt W=4 L=1** (the lvt PMOS cascode leaves a cascoded PMOS unit about 0.45 V of Vsd,
which a pfet_01v8 cascode does not at 1.62 V). Multiples of a unit are parallel copies (`mult`): the
sky130 model gives a W=4 nf=4 device 24% less current than four W=1 devices at the same Vgs.

## Stage topology

```
 inp -> M1 (lvt) --a1--+-- MP1 (I_P = 120 uA, vbp) to vdd         MXT (I0 = 20 uA) from vdd
        |  RE          +-- MC1 (lvt CG, vbpc) -- v1 -- RL 10 k       |
 inn -> M2 (lvt) --a2--+-- ...                  v2 -- RL 10 k     out = min(v1, v2) + Vsg
        MT1, MT2: split tail I1 = 50 uA          MX1 (gate v1), MX2 (gate v2), n-wells on out
                                                 k = 0.425 of each MX's current -> f1 / f2
   f1: sink I_S = 15 uA, MG1 (lvt CG on nb) draws I_S - k I_X1 from a2   (cross-coupled feedback)
   fref: MXR (half MX, I0/2) on a replica load 2 RL carrying 20 uA
```

- Pre-fold: v1 = RL (I_P - I_D1 - I_S + k I_X2), v2 likewise. Each node swings about +-0.34 V about
  0.55 V at full scale (the follower's gain, about 0.93, is made up in RE).
- Max cell: the PMOS pair selects the lower node; out is its common source (the level shift).
- Localized positive feedback: the winning side's node falls, the loser's rises, by RL k I0 / 2
  about the fold; loop gain at the fold RL k gm = RL k I0 / (2 n V_T). RL I0 is a ratio of like
  resistors times a voltage (iref = V/R), so it holds over the resistor corners; it does not follow
  temperature (see "Open" below).
- Output polarity: **d = out - fref = -V_R (2|u| - 1)**: +V_R at the fold, -V_R at u = +-1.
  The core swaps out/fref where a stage must not invert.
- Stage 1 input common mode 1.1 V; the output common mode, stage 2's input, is about 0.85 to 0.95 V
  at tt.
- Supply current 295 uA at tt (design sum; a scratch operating point of five stage-1 + stage-2 +
  trim sets drew 3.15 mA from vdd, about 630 uA a set, consistent with 2 x 295 + bias + trims).

Why the feedback enters at the folding nodes: the first cut fed each MX drain into a tap of the
opposite load (the plan's wording). The winning device's drain then sits on the LOSING load, which
is high at full scale, and the winner lost its Vsd (follower gain 0.68, doc/failures.md). Sinking
a constant I_S at a low node f and passing I_S - k I_X through a common-gate device out of the
opposite folding node (about 1.3 V, low impedance) gives the same correction with f near 0.2 V.

## Measured (schematic, `signoff sim signoff/fritfold.toml stage_fold --corner C`, seed 1)

Arms fitted over 60 mV < |x| <= 240 mV (5 to 19 LSB from the fold); gain and nonlinearity from
fits over 60 mV < |x| <= 400 mV. Trims at mid code 8, half off.

| figure | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 85 C) | limit |
|---|---|---|---|---|
| corrected fold error at the output, mV (signed) | -1.56 | 1.98 | -8.38 | magnitude <= 8 (row 4) |
| hysteresis, corrected, mV | 0.195 | 0.292 | 0.131 | <= 2 (row 4) |
| fold error, uncorrected cell, mV | -32.6 | -31.6 | -32.8 | printed |
| hysteresis, uncorrected, mV | 0.125 | 0.133 | 0.113 | printed |
| fold point at x, mV (trims at code 8: +half a step) | 0.805 | 0.819 | 0.816 | trimmed |
| arms' lines at the fold, mV (ideal +150) | 151 | 155 | 143 |  |
| stage gain abs(dd/dx), full arms (ideal 0.75) | 0.76 | 0.775 | 0.717 |  |
| gain error, % | 1.4 | 3.27 | -4.37 | +-2 |
| largest arm residual, % of 2 V_R | 1.07 | 1.09 | 1.33 | <= 0.5 |
| delay, x step 0 to 200 mV and back, ns | 2.29 | 2.48 | 2.33 | about 3 (50 MHz) |

Headroom bench (`signoff sim signoff/fritfold.toml headroom --corner C`): max pair gm/Id at the
fold and the loop gain RL k gm:

| corner | gm/Id | Id a side (uA) | RL k gm (limit 0.8) |
|---|---|---|---|
| tt | 16.8 | 11.5 | 0.731 |
| ss | 18.4 | 10.2 | 0.800 |
| ff | 14.5 | 13.0 | 0.619 |

The max pair is in moderate inversion (gm/Id 14 to 18; weak inversion would be near 25), so exact
correction needs a loop gain somewhat above ln 2, and the loop gain falls with temperature.

## Trim DACs (scratch runs in /tmp with the signoff header and .spiceinit, seed 1)

Transfer (cell header): I(ioutp) = (c + half) Iu, I(ioutn) = (15 - c) Iu, Idiff = (2c - 15 + half) Iu;
a step is 2 Iu, half adds half a step. trim_dac1 on stage 1's v1/v2: a higher code moves the fold
toward positive x. trim_dac23 on the previous stage's out/fref: a higher code raises d at the stage
input.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trim_dac1 step at x, mV | 1.552 | 1.584 | 1.585 | <= 1.6 |
| trim_dac1 range at x, mV | +-11.64 | +-11.88 | +-11.89 | >= +-12 |
| trim_dac1 half step at x, mV | 0.777 | 0.793 | 0.793 | half a step |
| trim_dac23 step at stage 2's input, mV | 3.66 | 3.50 | 3.92 | <= 3.4 (stage 2), <= 4.2 (stage 3) |
| trim_dac23 range at stage 2's input, mV | -26.8 / +28.1 | -25.7 / +26.9 | -28.6 / +30.2 | >= +-24 (stage 2), >= +-30 (stage 3) |

trim_dac1: fold point of stage 1 (v1 = v2) from a DC sweep at codes 0, 7, 8, 15 and 7 with the half
step; step = (x(15) - x(0)) / 15. trim_dac23: d = out - fref of stage 1 at x = +200 mV (stage 2's
fold) at the same codes. Supply current 16 Iu: 2.1 uA (trim_dac1), 5.0 uA (trim_dac23), at tt.

With 4 bits and half off the range is exactly 7.5 steps, so a step <= 1.6 mV and a range >= 12 mV
can only both hold at exactly 1.6 mV: trim_dac1 was sized for the step. trim_dac23 injects into
follower outputs whose impedance is n V_T / I (about 1/gm of the max pair and of the replica), so
its step follows temperature (3.5 to 3.9 mV); one cell cannot meet stage 2 (<= 3.4) and stage 3
(>= 4.0 for +-30 mV) together. The injected current also adds up to 4.7 uA to stage 1's I0 (code
dependent), which moves stage 1's loop gain with stage 2's code.

## Bias tree

Supply current 43 to 46 uA at tt, ss, ff (with the 20 uA iref); unit copies within 1.7% of 5 uA
(scratch op, ideal 20 uA into iref). It has no loop: vbnc comes from a res_high_po and a weak diode,
everything else from iref, so iref forces every branch.

## Open (not met or not done)

- Row 4 at ff: corrected fold error -8.4 mV (limit 8). The loop gain RL k gm falls 1.3x from ss to
  ff (fixed RL k I0, growing n V_T, and moderate inversion at ff). k = 0.42 keeps ss at 0.800; a
  device-based feedback resistance (a current ratio, as the plan notes) is the fix in view.
- (Superseded by the chain revision above: stages 2 to 5 now fold at gain about 2 per arm at tt.)
- V-I nonlinearity 1.1 to 1.3% of 2 V_R (limit 0.5%): the lvt pair runs at Delta/I1 = 0.67 at full
  scale; no current-splitting compensation is in yet. Gain error +1.4% (tt), +3.3% (ss), -4.4% (ff;
  the max pair near triode at full scale), limit +-2%.
- Headroom: the 100 mV rule fails at ss (MC, MP at +-500 mV; MS; the tree's MN0, MN2) and at ff (the
  winning max-pair device at +-500 mV, in triode; MS). See doc/headroom.md.
- The max pair is in moderate inversion (gm/Id 14.5 to 18.4), not weak inversion.
- trim_dac1 range +-11.6 to +-11.9 mV (limit +-12); trim_dac23 step 3.5 to 3.9 mV (stage 2 limit
  3.4); stage 3's +-30 mV needs its own cell variant (not in the configuration's cell list).
- Not run: mismatch seeds; supply current from a bench (the 295 uA is the design sum); the delay at
  the next stage's real input (stage 2 is mis-biased, see above); corners of the bias tree inside
  the stage benches beyond tt, ss, ff.

## Revision after the converter ran (schematic, tt)

The first converter ramps (adc_ramp at tt, run by `signoff sim ... adc_ramp --corner tt`) missed
32 codes. Three changes followed, each described in cells/fold_stage.cell and doc/failures.md:

- **fref from the pre-fold mean.** The replica load is gone: the replica follower's gate is the
  mean of v1 and v2 (RC1, RC2, 165 kohm each) less a drop of 2.5 uA through their parallel
  resistance, set so the arms of every stage cross at d = +V_R. A common-mode move of the pre-fold
  nodes now cancels in d. A DC sweep of the whole core at trim code 8 (a scratch deck built from
  the chain_timing run folder) then followed 2|u| - 1 within 0.02 u at stage 1 and about 0.05 u
  at stages 2 and 3, except within about 20 mV of the folds of stages 2 and 3.
- **Low-impedance level shift.** 60 uA through 5.5 kohm (45 uA sunk again at m and mr, so the
  pair keeps I0 = 20 uA) in place of 15 uA through 22 kohm; the stage current rises to about
  375 uA (design sum). The stage delay fell from 4.4 to about 3 ns with a comparator as load.
- **Comparator filters** (cells/comp_filter.cell, in the core): 10 kohm a leg and 0.25 pF across,
  in front of every comparator. With them the stage delay on the loaded chain is 3.2 to 7.4 ns
  (chain_timing, tt; stage 1 is the fastest), and the strobe spacing was set to 5.9 ns.

stage_fold at tt after these changes: corrected fold error -5.24 mV (was -1.77), hysteresis
0.29 mV, uncorrected -31.7 mV, stage 1 gain error -1.6%, nonlinearity 1.29% of 2 V_R. The ramp at
tt then missed 6 codes (0, 1, 31, 32, 62, 63) with a largest error of 2 codes: the outer codes are
pulled in by the stages' compression near |u| = 1 (the V-I's nonlinearity), and the two codes
beside x = 0 by stage 1's rounding at its fold. Corners were not re-run on this revision before
the whole sign-off run; the README's table has that run's figures.
