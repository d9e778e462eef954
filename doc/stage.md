# Fold stage, trim DACs and bias tree: design notes

Cells: `cells/fold_stage1.sch` (stage 1) and `cells/fold_stage.sch` (stages 2 to 5), one circuit
with RE of L = 28.3 and 7.2; `cells/trim_dac1.sch` (stage 1's trim), `cells/trim_dac2.sch` and `cells/trim_dac3.sch` (the
trims of stages 2 and 3, one circuit with a different unit fraction); `cells/bias_tree.sch`. Each
schematic gives the reason for a device's size beside it, and the device tables at the end of this
note give them in full. Figures below come from the schematic netlists (no layout yet) and say which run made
them. Benches: `fritfold/stage_fold.py` (row 4; `signoff sim signoff/fritfold.toml stage_fold
--corner C`), `benches/headroom.sp` (`signoff sim signoff/fritfold.toml headroom --corner C`,
table in doc/headroom.md).

## Revision: I1 = 100 uA and k = 0.5 (stage_chain, stage_fold)

The ramp at tt, after the comparator kicks were cured (doc/comparator.md), still lost codes 0 and
63 once calibration had set trim 2. The stages' arms were bowed: at I1 = 50 uA the +-30 uA signal
current was 60% of the tail and 2/gm most of the degeneration. Now I1 = 100 uA (MT x 20),
I_P = 170 uA (MP x 34, so the loads keep 55 uA mean), LRE = 7.2 (stages 2 to 5) and 28.3 (stage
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
a shift of about 0.15 V that is a resistor ratio times V, so it holds over corners. The pair's own
tail MXT is one unit (5 uA), so I0 = 20 uA as before; the replica MXR is now a whole pair side at
20 uA (same density as a winning MX). The trim current of the next stage entered out/fref and flowed
through RT into m and mr (it now enters c, see Trim DACs). Stage current 305 uA (design sum). LRE = 4.6 in `fold_stage` (stages 2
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

Trims (scratch deck /tmp/ff_stage2/trim.sp, tt only): trim_dac2 (W=0.42 L=20) steps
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
| fold_stage, fold_stage1 (c) | c is the fold reference gate, where the next stage's trim enters |
| trim_dac1 | t3 t2 t1 t0 half ioutp ioutn vbp vbpc vdd vss (vbpc is not used) |
| trim_dac2, trim_dac3 | t3 t2 t1 t0 half iout vbp vdd vss |

Bias lines (doc/conventions.md): vbn is the gate of nfet_01v8 W=1 L=2 at 5 uA; vbp of pfet_01v8
W=4 L=2 at 5 uA; vbnc and vbpc are the gates of their cascodes, nfet_01v8 W=1 L=1 and
**pfet_01v8_lvt W=4 L=1** (the lvt PMOS cascode leaves a cascoded PMOS unit about 0.45 V of Vsd,
which a pfet_01v8 cascode does not at 1.62 V). Multiples of a unit are parallel copies (`mult`): the
sky130 model gives a W=4 nf=4 device 24% less current than four W=1 devices at the same Vgs.

## Stage topology

```
 inp -> M1 (lvt) --a1--+-- MP1 (I_P = 170 uA, vbp) to vdd       MOT (I_F = 60 uA) -> out -- RTO -- m
        |  RE          +-- MC1 (lvt CG, vbpc) -- v1 -- RL 10 k     MXT (5 uA) and MSM (45 uA) at m
 inn -> M2 (lvt) --a2--+-- ...                  v2 -- RL 10 k
        MT1, MT2: split tail I1 = 100 uA        MX1 + MX1B (gate v1), MX2 + MX2B (gate v2), source m
                                                25 of each side's 50 fingers (k = 0.5) -> f1 / f2
   f1: sink I_S = 15 uA, MG1 (lvt CG on nb) draws I_S - k I_X1 from a2   (cross-coupled feedback)
   fref: replica follower MXR (gate c = mean of v1, v2 less V_R + RL k I0 / 2), its own RTR shift
```

- V-I: a split-tail, source-degenerated pair. The pre-fold differential gain (v1 - v2) / x =
  2 RL / (RE + 2/gm) is 1.5 / 0.93 in stage 1, so that d follows x with slope 0.75 through the
  follower's gain of about 0.93, and 4 / 0.93 in stages 2 to 5 (chain u(k+1) = 2|u(k)| - 1).
- Folding: the drain currents are folded by MP1/MC1 and MP2/MC2 into the loads RL = 4 x 2.5 kohm,
  whose tops are the pre-fold nodes v1 and v2. A local NMOS reference (MB1, MB1C, MB2 on nb) biases
  the tails, the feedback sinks and the common-gate devices.
- Max cell: a PMOS source-coupled pair (tail I0 = 20 uA) takes the lower of v1 and v2; its common
  source m, shifted up by I_F RT, is out. The pair's n-wells are on m (no body effect).
- Localized positive feedback: a fraction k of each pair device's current is taken out of the sink
  I_S at f1 (f2), and the common-gate MG1 (MG2) draws I_S - k I_X1 from the opposite folding node,
  so v2 = RL (I_P - I_D2 - I_S + k I_X1) and v1 likewise. The winning (lower) node falls by
  RL k I0 / 2 and the loser rises by as much about the fold; the loop gain at the fold is
  RL k gm = RL k I0 / (2 n V_T), near 0.85 at tt. The feedback enters at the folding nodes (about
  1.3 V), not the loads, so the winning device's drain (f, about 0.25 V) leaves it Vsd at full
  scale.
- Output level shift: out = m + I_F RT and fref = mr + I_F RT (MOT, MORT: 60 uA through RTO, RTR
  into m and mr; MSM, MSMR sink 45 uA of it again, so the pair keeps I0 = 20 uA). I_F RT is a
  ratio of like resistors times V (iref = V/R), so the shift, about 0.15 V, holds over corners,
  and the output common mode (0.93 to 1.08 V at tt) stays near the input common mode that the
  next stage's NMOS V-I wants.
- Fold reference: RC1 and RC2 take the mean of v1 and v2 at c, and MCS1/MCS2 draw 2.5 uA through
  them in parallel, so c = (v1 + v2)/2 - 2.5 uA x 85 kohm, about mid - (V_R + RL k I0 / 2). The mean
  of v1 and v2 carries the feedback's RL k I0 / 2 (50 mV) at every input (I_X1 + I_X2 = I0), while
  the arms' extrapolated fold does not, so the drop is V_R plus that; the length of RC1 and RC2 was
  set on the chain at tt so that the arms of every stage cross at d = +V_R. fref then follows the
  pre-fold common mode as out (the lower of v1, v2) does, and a common-mode disturbance of the
  pre-fold nodes (a comparator's kick on the stage input, carried through the V-I) cancels in
  d = out - fref. The feedback currents shift v1 and v2 by equal and opposite amounts about the
  fold, so c does not move with them.
- Output polarity: **d = out - fref = -V_R (2|u| - 1)**, V_R = 150 mV: +V_R at the fold, -V_R at
  u = +-1. The core swaps out/fref where a stage must not invert.
- Multiples of a unit are parallel copies of the unit (mult), with the unit's width and so the
  tree's narrow-width Vt.
- Supply current 475 uA at tt (design sum: 2 x 170 (MP) + 5 + 60 (MXT, MOT) + 5 + 60 (MXRT, MORT)
  + 5 (MB); the 2.5 uA of MCS comes out of the loads).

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

Transfer (currents flow out of ioutp and ioutn into the nodes they drive): I(ioutp) = c Iu,
I(ioutn) = (15 - c + half) Iu, Idiff = (2c - 15 - half) Iu. A step is 2 Iu, and half takes half a
step against the direction in which the code grows, so the search rounds. With half = 0 the range
is +-7.5 steps about the mid point between codes 7 and 8. trim_dac1 on stage 1's v1/v2: a higher code moves the fold
toward positive x. trim_dac2 and trim_dac3 (below) give the same Idiff as one current into the
previous stage's c: a higher code lowers that stage's fref and raises d at the stage input.
The first table is trim_dac2's earlier circuit, on out/fref.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trim_dac1 step at x, mV | 1.552 | 1.584 | 1.585 | <= 1.6 |
| trim_dac1 range at x, mV | +-11.64 | +-11.88 | +-11.89 | >= +-12 |
| trim_dac1 half step at x, mV | 0.777 | 0.793 | 0.793 | half a step |
| trim_dac2 step at stage 2's input, mV | 3.66 | 3.50 | 3.92 | <= 3.4 (stage 2), <= 4.2 (stage 3) |
| trim_dac2 range at stage 2's input, mV | -26.8 / +28.1 | -25.7 / +26.9 | -28.6 / +30.2 | >= +-24 (stage 2), >= +-30 (stage 3) |

trim_dac1: fold point of stage 1 (v1 = v2) from a DC sweep at codes 0, 7, 8, 15 and 7 with the half
step; step = (x(15) - x(0)) / 15. trim_dac2: d = out - fref of stage 1 at x = +200 mV (stage 2's
fold) at the same codes. Supply current 16 Iu: 2.1 uA (trim_dac1), 5.0 uA (trim_dac2), at tt.

With 4 bits and half off the range is exactly 7.5 steps, so a step <= 1.6 mV and a range >= 12 mV
can only both hold at exactly 1.6 mV: trim_dac1 was first sized for the step (the table above).
The untrimmed fold error then read a sigma of 8.6 mV at ss, not the planned 3 mV, and trim_dac1's
unit was shortened to L = 12.3: step 2.27 mV at x on average at ss (1.98 to 2.51 over 30 seeds,
stage1_trim), reach about +16 / -18 mV.

trim_dac2 and trim_dac3 enter the fold reference gate c of the stage before: RC1 and RC2 in
parallel, about 85 kohm, so a fraction of a microampere moves fref by tens of millivolts while out
stays (a scratch step of 0.3 uA into stage 1's c: out - fref -80.2 mV/uA, settled within 20 ns;
the replica's gate is bootstrapped by its source). The units steer into iout (c) or into ip, which
an NMOS mirror (MM1, MM2) draws out of iout again, so the net current into c is
(15 - 2c + half) Iu = -Idiff: zero at the DAC's centre, and half still half a step. MSA and MSB
add one unit each to ip and iout (net zero), so the mirror never starts from off. The units sit
on a local gate vt: MR copies one tree unit (about 100 nA at W=0.42 L=20), MN1 and MN2 turn it
into MD, five units (trim_dac2) or four with MN2 2.5% narrower (trim_dac3), so Iu is about 20
or 25 nA. Supply current about 0.55 and 0.65 uA (design sums: MR, MN2 and 17 units).

stage_gain (`signoff sim signoff/fritfold.toml stage_gain --corner C`, drawn stage 1 as
extracted, schematic stages 2 and 3, seed 1), each fold on the code-8 copy's input axis:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| trim 2 step at stage 2's input, mV | 3.398 | 3.387 | 3.364 | <= 3.4 (trim2_step) |
| trim 2 from code 8 to codes 0 / 15, mV | -27.28 / +23.69 | -27.17 / +23.64 | -26.99 / +23.47 | >= 24 (trim2_reach, the nearer end) |
| trim 2 half span (about the DAC's centre), mV | 25.49 | 25.41 | 25.23 | +-24 (R3) |
| trim 3 step at stage 3's input, mV | 4.129 | 4.188 | 4.009 | <= 4.2 (R3) |
| trim 3 half span, mV | 30.97 | 31.41 | 30.07 | +-30 (R3) |
| max-cell loop gain at trim 2 codes 0 / 15 | 0.697 / 0.698 | 0.698 / 0.699 | 0.642 / 0.642 | <= 0.8 |

A trim reaches 7 steps from code 8 toward code 15 and 7.5 about its centre, so the row
trim2_reach (from code 8) cannot hold beside a step of at most 3.4 mV (7 x 3.4 = 23.8);
signoff/pending keeps it. Before, the current injected into out joined the max pair's tail (up
to 0.75 uA at mid code into I0 = 20 uA) and raised the loop gain; without it row 4 reads 5.84 mV
at ff (4.71 before) and over 30 seeds at ss up to 6.95 mV (5.74), hysteresis up to 1.91 mV (whole
run of 7953c10). Trim 3's window, 4.0 to 4.2 mV a step for +-30 mV, is +-2.5% wide and
its step moves 4% over the corners: with MN2 at W=0.97 ff read 29.95 mV about the centre, at
W=0.975 (the table) every corner holds, ss 0.3% under its step limit. The trims' steps over
mismatch seeds are not measured: stage_gain over 30 seeds at ss stopped on 29 of them, its fine
sweep (-4 to +6 mV about the nominal fold, trim 1 at code 8) missing stage 1's untrimmed fold.

## Bias tree

Supply current 43 to 46 uA at tt, ss, ff (with the 20 uA iref); unit copies within 1.7% of 5 uA
(scratch op, ideal 20 uA into iref). It has no loop: vbnc comes from a res_high_po and a weak diode,
everything else from iref, so iref forces every branch.

## Device sizes

Fold stage (`fold_stage1`, `fold_stage`; copies are parallel units):

| device | size | reason |
|---|---|---|
| MB1, MB1C | pfet_01v8 W=4 L=2; pfet_01v8_lvt W=4 L=1 | one PMOS unit (5 uA) under the tree's cascode size into the local tail reference |
| MB2 | nfet_01v8 W=4 L=1 | tail reference diode, W/L = 4: Vdsat about 0.12 V, so a tail fits under sources near 0.2 V at ss |
| MT1, MT2 | nfet_01v8 W=4 L=1, 20 copies each | I1 = 100 uA at MB2's density: the +-30 uA signal current is 30% of it, and RE is most of the degeneration |
| M1, M2 | nfet_01v8_lvt W=40 L=0.5 nf=4 | wide lvt: gm/Id estimated at about 14 at 100 uA (not measured on this revision), so 2/gm is about 1.4 kohm; common-centroid in layout |
| RE | res_high_po W=1, L = 28.3 (stage 1) or 7.2 (stages 2 to 5) | about 10 kohm or 2.7 kohm; RE + 2/gm = 2 RL / pre-fold gain; the lengths centre the stage gains between ss and ff (stage_gain) |
| MP1, MP2 | pfet_01v8 W=4 L=2, 34 copies each | I_P = 170 uA: the load mean I_P - I1 - I_S = 55 uA was meant to put v1, v2 at 0.55 V; a scratch operating point of stage 1 at code 8 reads 0.635 V at tt and ss, above the detector's 0.4 to 0.5 V (open) |
| MC1, MC2 | pfet_01v8_lvt W=4 L=1, 11 copies each | common gate at 55 uA mean, the tree cascode's density: holds a1, a2 about 0.4 V below vdd |
| RL1A to RL1D, RL2A to RL2D | res_high_po W=1 L=6.5 | RL = 4 x 2.5 kohm a side: 34 uA of signal current gives the +-0.34 V pre-fold swing; equal segments match each other and the replica |
| MXT | pfet_01v8 W=4 L=2 | one unit into m: with MOT's 60 uA less MSM's 45 uA the pair's tail is I0 = 20 uA |
| MSM | nfet_01v8 W=1 L=2, 9 copies | sinks 45 uA of the level shift's current at m |
| MOT | pfet_01v8 W=4 L=2, 12 copies | I_F = 60 uA into out: large, so RTO, the output impedance that a comparator's kick meets, is small (2.5 kohm) |
| RTO | res_high_po W=1 L=6.3 | out = m + I_F RT, about 0.15 V (the longer max pair raised m by 0.15 V): a resistor times a copy of iref holds over corners, where a second Vsg would move 0.3 V from ss to ff |
| MX1 + MX1B, MX2 + MX2B | pfet_01v8_lvt W=50 L=0.65 nf=25 each, n-well on m | L = 0.65 keeps the winner's Vsd at 0.28 V or more at ff and cuts gds (follower gain 0.95 at every corner; at L = 0.35 it was 0.87 at ff); a pair side has 50 fingers, 25 of them (MX1, MX2) feed back: k = 0.5, loop gain at most about 0.95 (ss); at k = 0.42 the cell stayed under-corrected (-10.3 mV at ff); 0.1 uA/um at the fold, moderate inversion; twice the width moved the ss and ff loop gains alike and cost speed |
| MS1, MS2 | nfet_01v8 W=4 L=1, 3 copies each | I_S = 15 uA, more than k I0 = 10 uA (the next stage's trim no longer adds to I0), so MG1 and MG2 never turn off |
| MG1, MG2 | nfet_01v8_lvt W=40 L=0.5 nf=4 | common gate on nb, wide so that its Vgs is near the lvt threshold and f1, f2 sit about 0.2 V above vss; MG1 passes I_S - k I_X1 out of a2, MG2 out of a1 |
| RC1, RC2 | res_high_po W=0.35 L=170 | 170 kohm: each loads its pre-fold node by RL/16 only; common-centroid in layout |
| MCS1, MCS2 | nfet_01v8 W=1 L=2, stacked | half the unit's W/L, 2.5 uA: the drop is about 2.5 uA x 85 kohm = 200 mV, a ratio of like resistors times V |
| MXRT, MORT, MSMR, RTR | as MXT, MOT, MSM, RTO | the replica's level shift, matched to out's |
| MXR | pfet_01v8_lvt W=100 L=0.65 nf=50, n-well on mr | one whole max-pair side at I0: a winning device's Vsg |

Trim DACs (`trim_dac1`; `trim_dac2` and `trim_dac3` differ where noted):

| device | size | reason |
|---|---|---|
| MS0 to MS3 | pfet_01v8, 1, 2, 4 and 8 units; unit W=0.5 L=12.3 (trim_dac1, on vbp), W=0.42 L=20 (trim_dac2, trim_dac3, on vt) | trim_dac1: the unit's W/L is a fixed fraction of the tree's unit, Iu about 0.18 uA (L=17.2 and 0.13 uA before the reach was widened, doc/failures.md); no cascode, since the pre-fold nodes reach 1.1 V at 500 mV over-range and a cascode leaves no room at ss; the long channel keeps the output conductance small. trim_dac2, trim_dac3: c sits near 0.45 V; L=20 is the longest the model bins take |
| MR, MN1, MN2, MD (trim_dac2, trim_dac3) | pfet_01v8 W=0.42 L=20; nfet_01v8 W=1 L=4 (MN2 W=0.975 in trim_dac3); MD five (trim_dac2) or four (trim_dac3) units | MR copies one tree unit (about 100 nA); MD, diode-connected, sets vt so a unit carries a fifth (step 3.4 mV at stage 2's input) or 0.24 of it (4.1 mV at stage 3's) |
| MSA, MSB (trim_dac2, trim_dac3) | one unit each | into ip and iout, net zero: the mirror carries at least one unit and never starts from off |
| MM1, MM2 (trim_dac2, trim_dac3) | nfet_01v8 W=1 L=4 | draw ip out of iout: the net current into c is (15 - 2c + half) Iu; a few % apart, which moves the centre by a fraction of a step |
| MSH | one unit | the half step, half a code step in Idiff |
| MP0 to MP3, MQ0 to MQ3 | pfet_01v8 W=0.42 L=0.15 | minimum switches, each carries under 1 uA: MPk to ioutp (ip) when tk = 1, MQk to ioutn (iout) when tk = 0 |
| MPH, MDH | pfet_01v8 W=0.42 L=0.15 | the half step to ioutn (iout) when half = 1, against the code's growth; dumped to vss when half = 0, so the source stays on and toggling half does not disturb the bias |
| X0 to X3, XH | sky130_fd_sc_hd__inv_1 | complements of the code lines and of half |

Bias tree (`bias_tree`; iref = 20 uA into the iref pin):

| device | size | reason |
|---|---|---|
| MN0, MN0C | nfet_01v8 W=1 L=2 and W=1 L=1, 4 copies each | the master: iref into four units; MN0C is a low-voltage cascode that brings MN0's Vds (about 0.45 V) near its copies' (0.5 to 0.6 V) |
| RNC, MNC | res_high_po W=0.35 L=120; nfet_01v8 W=1 L=12 | vbnc from about 110 kohm (5 uA at tt) into a weak diode, W/L a sixth of the unit's, Vov about 2.4 times the unit's; the cascode gate needs no accuracy. A longer MNC raises MN0's Vds at ss but pushed MN0C into triode at ff (L=20 was tried) |
| MN2 | nfet_01v8 W=1 L=2, 2 copies | 10 uA for the vbp reference, no cascode (vbp is only 0.3 V above vss at ss) |
| MP0, MP0C | pfet_01v8 W=4 L=2 and pfet_01v8_lvt W=4 L=1, 2 copies each | the vbp reference at 10 uA; MP0C gives MP0 the Vsd of every cascoded unit |
| MN3, MPC | nfet_01v8 W=1 L=2; pfet_01v8 W=4 L=1 | vbpc = vdd - Vsg(pfet) at one unit's current; the lvt cascode's smaller Vsg leaves the units Vsd = Vsg(pfet) - Vsg(lvt), about 0.45 V |
| MP1, MP1C, MN1 | a PMOS unit and its lvt cascode into the NMOS unit as a diode | vbn is the unit's gate at 5 uA |

The design sum of the tree's supply current at tt is 20 (iref) + 10 + 5 + 5 + about 5 (vbnc)
= 45 uA. There is no start-up circuit.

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
- trim_dac1 range +-11.6 to +-11.9 mV (limit +-12); trim_dac2 step 3.5 to 3.9 mV (stage 2 limit
  3.4); stage 3's +-30 mV needs its own cell variant (not in the configuration's cell list).
- Not run: mismatch seeds; supply current from a bench (the 295 uA is the design sum); the delay at
  the next stage's real input (stage 2 is mis-biased, see above); corners of the bias tree inside
  the stage benches beyond tt, ss, ff.

## Revision after the converter ran (schematic, tt)

The first converter ramps (adc_ramp at tt, run by `signoff sim ... adc_ramp --corner tt`) missed
32 codes. Three changes followed, each described in the device tables below and in doc/failures.md:

- **fref from the pre-fold mean.** The replica load is gone: the replica follower's gate is the
  mean of v1 and v2 (RC1, RC2, 165 kohm each) less a drop of 2.5 uA through their parallel
  resistance, set so the arms of every stage cross at d = +V_R. A common-mode move of the pre-fold
  nodes now cancels in d. A DC sweep of the whole core at trim code 8 (a scratch deck built from
  the chain_timing run folder) then followed 2|u| - 1 within 0.02 u at stage 1 and about 0.05 u
  at stages 2 and 3, except within about 20 mV of the folds of stages 2 and 3.
- **Low-impedance level shift.** 60 uA through 2.5 kohm (45 uA sunk again at m and mr, so the
  pair keeps I0 = 20 uA) in place of 15 uA through 22 kohm; the stage current rises to about
  375 uA (design sum). The stage delay fell from 4.4 to about 3 ns with a comparator as load.
- **Comparator filters** (comp_filter, in the core): 10 kohm a leg and 0.25 pF across,
  in front of every comparator. With them the stage delay on the loaded chain is 3.2 to 7.4 ns
  (chain_timing, tt; stage 1 is the fastest), and the strobe spacing was set to 5.9 ns. They
  are gone since: the kick is cured inside the comparator (doc/comparator.md).

stage_fold at tt after these changes: corrected fold error -5.24 mV (was -1.77), hysteresis
0.29 mV, uncorrected -31.7 mV, stage 1 gain error -1.6%, nonlinearity 1.29% of 2 V_R. The ramp at
tt then missed 6 codes (0, 1, 31, 32, 62, 63) with a largest error of 2 codes: the outer codes are
pulled in by the stages' compression near |u| = 1 (the V-I's nonlinearity), and the two codes
beside x = 0 by stage 1's rounding at its fold. Corners were not re-run on this revision before
the whole sign-off run; the README's table has that run's figures.
