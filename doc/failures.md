# Design failures

Each design failure met while building Fritfold: what failed, its cause, its fix.


## Comparator decided by its own previous state
What failed: the first strongARM read 0 on a ramp from -10 to +10 mV with zero mismatch.
Cause: the strongARM outputs drove the NAND latch inputs directly; a kit NAND's input load depends on
its other input and output, so the last decision loaded one side more and won the next one.
Fix: a kit buffer on each strongARM output (its load is the same every reset); same in the detector.

## Comparator outputs left at mid level
What failed: with latch devices W=2 L=1 the outputs sat near 0.7 V for 2 ns, q and qb both rose, and
the ramp bench's first-rise test read a flip at the first cycle.
Cause: regeneration time grows as L^2. Fix: latch W=4 L=0.5; the bench reads q at each cycle's
falling clock edge (as the engine does), never its first rising edge.

## Ramp offsets decided by the integrator
What failed: a zero-mismatch detector read -8.6 mV on the ramp bench.
Cause: ngspice's default reltol (1e-3, about 1.8 mV on a 1.8 V node) let integration error pick
the latch's winner. Fix: reltol = 1e-4 in the deck (1e-4 and 1e-5 agree on a mismatch sample).

## Detector offset over 2 mV
What failed: the PMOS-input detector shows about 3 mV offset sigma at 0.5 V, tt (single seeds 1 to 5.7 mV).
Cause: not yet isolated; a larger pair (W=20 L=2) and weaker tail helped only about 20%, so the latch
or the reset switches dominate. Fix: open; see doc/comparator.md.

## Fold stage: max-pair winner without Vsd (feedback into the opposite load tap)
What failed: with each max-pair drain fed into a tap of the opposite load, out followed the winning
pre-fold node with gain 0.68 and the arms bent (tt, DC sweep). Cause: the winner's drain sits on the
LOSING load, which is high at full scale, so the winner left saturation. Fix: a constant sink at a
low node f takes a fraction k of each pair device's current, and a common-gate device passes the
difference out of the opposite folding node (about 1.3 V), which keeps the correction's sign.

## Fold stage: follower gain 0.8 with the pair's n-well on vdd
What failed: moving the max pair's n-well to vdd (to lift out by the body effect) cut the stage slope
from 0.74 to 0.69. Cause: a source follower with its body on the supply has gain gm/(gm + gmb) = 1/n.
Fix: n-wells of MX1, MX2 tied to out and of the replica MXR to fref.

## Unit multiples drawn as fingers carried the wrong current
What failed: the bias tree's copies gave 6.5 uA for a 5 uA unit. Cause: in the kit model a W=4 nf=4
NMOS carries 24% less than four W=1 devices at the same Vgs (and W=2 nf=2 exactly twice W=1), so
finger counts change the ratio. Fix: every multiple of a unit is `mult` copies of the unit's W and L.

## Headroom bench vectors lost between operating points
What failed: `let worst = ...` and the max pair's gm/Id printed nothing after the next `op`.
Cause: `let` vectors belong to the current plot, which each `op` replaces; and `<` in a control
expression is read as input redirection. Fix: keep running results in `set` variables, use `lt`/`ge`.

## Max-cell loop gain falls with temperature
What failed: with the loop gain near 0.8 at ss (0 C), the corrected fold error is -8.3 mV at ff
(85 C), over row 4's 8 mV. Cause: RL k I0 is fixed by resistor ratios while n V_T grows with T, so
RL k gm falls by 1.3x from ss to ff; the pair also sits in moderate inversion (gm/Id 14 to 18),
where the correction needs more than ln 2. Fix: open; a feedback resistance made from a device like
the max pair's (a current ratio instead of RL gm) is the known way.

## Trim DAC cascodes out of headroom at ss
What failed: headroom bench, ss, x = +-500 mV: the trim_dac1 cascodes had -35 mV of margin.
Cause: the pre-fold nodes reach about 1.1 V at 500 mV over-range, and an lvt cascode under a
cascoded unit source needs more than the 0.5 V left at 1.62 V. Fix: no cascode; the unit sources are
long (L = 11 to 17 um), so their output conductance is small; vbpc stays an unused port.

## Detector offset over 2 mV: cause found
What failed: the first-cut detector (pair W=20 L=2) read 2.9 mV sigma at 0.5 V, tt, over 10 seeds.
Cause: per-device shares (gate shift of 10 mV with mismatch off): the pair's own Vt 1.31 mV, the
latch PMOS 0.50 mV (integration gain only 12), the drain resets (W=0.42 L=0.15) 0.32 mV. The kit
cells add nothing. Fix: pair W=100 L=1 (0.83 mV), lvt latch PMOS W=8 L=0.5 with gain 25 (0.30 mV),
resets L=0.5 (0.09 mV): 0.93 / 0.92 / 0.97 mV sigma over 30 seeds at tt / ss / ff (scratch bench).

## Detector too slow at ss
What failed: the first-cut detector needed 29 ns to decide 1 mV at ss, 1.62 V, 0 C, mismatch off
(limit 10 ns).
Cause: with its gates at 0.5 V the pfet_01v8 pair has at most 1.12 V of Vsg at ss, 2.5 uA at
W/L = 10; at turn-on the pair takes its channel charge from dp/dn, which dip to -0.6 V and recharge
from that small current; the pfet_01v8 latch PMOS then waits for dp near 1 V.
Fix: W/L = 100 for current, a strong tail, lvt latch PMOS: 8.1 ns worst over 30 seeds at ss.

## Engine ran ahead of the analog solver (co-simulation)
- Failed: the converter ramp at tt voided its run with 69 "time reversal in Icarus Shim VPI"
  errors, each at a clock edge where the engine's outputs change.
- Cause: the adc_bridge (50 ps) and d_cosim (10 ps) delays scheduled the engine's events after
  the analog time point; when ngspice then rejected that analog step and retried a shorter one,
  Icarus was already ahead and cannot go back.
- Fix: 1 ps bridge and engine delays (benches/adc_fixture.inc); a 3 us calibration transient
  then ran with no reversal, against 26 with the old delays (runs in a scratch folder at tt).

## Stage output common mode far from the next stage's input (chain)
What failed: stages 2 to 5 took stage 1's out/fref at 0.57 to 0.74 V (tt), so their lvt V-I sources
sat near 0.15 V and the arms' slopes were -2.37 and +1.48 against +-2 (scratch DC sweep, tt).
Cause: the max cell's common source is min(v1, v2) + Vsg, about 0.4 V below the 1.0 to 1.15 V the
NMOS V-I needs. Fix: a level shift out = m + I_F RT (15 uA from vdd through a res_high_po into the
max cell's common source, the replica alike), a ratio of resistors times V: 0.93 to 1.08 V at tt.

## Second PMOS follower as the level shift
What failed: a pfet_01v8_lvt follower (W=40 L=0.5, 15 uA) on the max cell's output put the output
common mode at 1.05 to 1.19 V at tt, 0.69 to 0.82 V at ff and about 1.44 V at ss, where its 1.62 V
supply left its current source out of saturation (stage_chain deck, scratch runs). Cause: two lvt
PMOS Vsg in series; the max pair's Vsg alone goes from 0.34 V (ss, 0 C) to about 0 V (ff, 85 C).
Fix: a resistor shift carrying a copy of iref (above); delay at tt rose from 2.3 to 4.4 ns (open).

## Stages 2 to 5 folded wrongly: fold reference off by 0.3 V_R, then by 0.12 V_R (tt)
- Failed: after the level-shift revision, a DC sweep of the core at trim code 8 showed every
  stage's output offset from 2|u| - 1 by about +0.5 u with a replica load, then +0.12 u with the
  first mean-based reference.
- Cause: the fold reference came from a replica load trimmed by hand (LRR), which no longer
  matched once the stage changed; then, with fref taken from the pre-fold mean, the drop below
  the mean left out the feedback currents' RL k I0 / 2 that the mean carries and the arms do not.
- Fix: fref's replica follower takes its gate from the mean of v1 and v2 less V_R + RL k I0 / 2
  (RC1, RC2 of 165 kohm and a 2.5 uA sink, in fold_stage); the sweep then follows
  2|u| - 1 within 0.02 u at stage 1 and about 0.05 u at stages 2 and 3 at tt.

## Comparator kicks corrupted the bits down the chain (tt)
- Failed: the first converter ramps at tt missed 32 codes; near x = 0 bits 4 to 6 read 1 where the
  DC transfer said 0. A transient with the input held showed comparator 2's strobe moving stage 1's
  output by 40 to 55 mV differential (and 250 mV common mode), and the disturbance reaching
  comparators 3 to 6 through the stages just as the aligned strobe line fired them (the second
  review's case 3, far larger than its estimate).
- Cause: each strongARM sat straight on a stage output of about 23 kohm (the 22 kohm level-shift
  resistor), then 7 kohm; its decision-dependent charge (tens of fC) moved the node by tens of mV.
  A common-mode kick also turned into a fold error, since fref was a static replica while the
  max cell's output follows the pre-fold common mode.
- Fix: (1) fref follows the pre-fold mean, so common-mode kicks cancel in d; (2) the level shift
  runs 60 uA through 5.5 kohm (45 uA sunk again at the pair), a quarter of the impedance; (3) an
  RC (10 kohm a leg, 0.25 pF MIM across) in front of every comparator, bit 1 included so that all
  bits keep the same delay (comp_filter); the strobe spacing was set again to the
  stage delay the chain now has. A follower pair in front of a PMOS-input strongARM was tried
  first and coupled the kick back through its large Cgs: dropped.

## The trim search biased instead of rounding
- Failed: the engine's Icarus bench, with the trim model as first wired, returned code 7 for a
  zero offset.
- Cause: the half-step unit pushed in the direction of a growing code; the search keeps a bit
  while the detector says "grow", so it returned the largest code still short of the offset,
  half a step low on average.
- Fix: the half-step unit acts against growth (trim_dac1, trim_dac2: Idiff = (2c - 15 - half) Iu),
  and tests/test_logic.py checks a case where rounding and truncation differ.

## The stage 1 trim bench lost its loop state between analyses
- Failed: the search in fritfold/stage1_trim.py read "no such variable" after its first step.
- Cause: each ngspice analysis makes a new current plot, and vectors made with let stay in the
  old one.
- Fix: the loop's state lives in shell variables (set), and a detector read that fails stops the
  bench.

## The comparator filters passed the common-mode kick: 6 missing codes at tt
- Failed: with the RC filters in, the ramp at tt still missed codes 0, 1, 31, 32, 62 and 63, though
  the core's static transfer (benches/core_dc.sp, trims at code 8) gave every code with
  |DNL| <= 0.52 LSB. A transient of the core at fourteen held inputs (trims at code 8) showed
  comparator 2's strobe moving stage 1's output by about 100 mV common mode and 30 mV
  differential, and u3 to u6 off their static values by up to 0.15 V_R at the next strobes.
- Cause: the filter's capacitor sits across the comparator's inputs, so it holds only the
  differential kick; the common-mode kick (the strongARM pair's channel forming as its tail
  falls by about 0.5 V) went through the two 10 kohm resistors to the stage output, and out and
  fref, whose impedances differ at a few hundred MHz, turned part of it into a differential error.
  Each comparator's kick then reached the comparators down the chain as they strobed.
- Fix: a resistor-loaded NMOS preamplifier in front of each strongARM (comparator):
  its input devices never switch, and only their gate-drain overlap couples the strongARM's kick
  back. The same fourteen inputs then gave their ideal codes, the disturbance at the next
  strobes fell to about 0.02 V_R. A first preamplifier at 30 to 45 uA worked as well but broke
  the comparator's 20 uA budget; the one kept draws 9 to 16 uA.

## Codes 0 and 63 lost once the trims were calibrated: V-I linearity (tt)
- Failed: with the comparator preamplifiers in, the core at trim code 8 gave every code on a held
  input, but the ramp after calibration still missed codes 0 and 63, codes near 0 and +-400 mV
  one low in magnitude and codes near +-200 mV one high.
- Cause: the stages' V-I ran its +-30 uA signal on a 50 uA tail with 2/gm most of the
  degeneration, so each arm bowed (4.5% of 2 V_R in stages 2 to 5, 1.3% in stage 1) and was
  compressed at |u| = 1. At code 8, trim 2 happened to leave stage 2's fold near +193 mV, which
  hid part of it; calibration puts that fold at +200 mV, as it must, and the compressed ends of
  u2, then u3, fell short of 1 at x = 0 and +-400 mV.
- Fix: I1 = 100 uA (I_P = 170 uA) and RE the larger part of the degeneration
  (fold_stage, fold_stage1): stage 1's nonlinearity 0.4% at tt, the per-stage error of the
  stage_chain sweep within +-4 mV (was +-11 mV). The stage draws 100 uA more.

## The max cell stayed under-corrected at ff (row 4, -10.3 mV)
- Failed: the corrected fold error read -5.2 mV at tt and -10.3 mV at ff, all three corners
  on the same side.
- Cause: the correction is RL k I0 / 2, a resistor ratio times V, while the rounding it cancels
  grows with n V_T; with k = 0.42 it fell short everywhere, most at 85 C.
- Fix: k = 0.5 (25 of the 50 fingers of each pair device feed back), and the fold reference's
  drop raised by the mean's extra RL dk I0 / 2 (RC1, RC2 170 kohm): +1.0 mV at tt, +2.8 mV at ss,
  -4.5 mV at ff, hysteresis at most 0.62 mV (stage_fold, each corner, before the V-I change).
  A feedback resistance that tracks n V_T would remove the spread; not built.

## The trim bench took a detector low of -2 uV for an unmeasured read
- Failed: in a whole sign-off run, about half of stage1_trim's 30 seeds at ss stopped with "the
  detector's output was not measured".
- Cause: the read's sentinel was -1 and the test `qlast < 0`; a settled low output sits a few
  microvolts below 0 V.
- Fix: sentinel -999, test below -900, as the other benches have it (fritfold/stage1_trim.py).

## Row 3 at ss: the detector decides wrong above its common mode (open)
- Failed: after the I1 = 100 uA revision, stage1_trim at ss left fold errors of 9 to 11 mV on a
  few seeds (errors before trim up to 16 mV), some searches ending codes away from the balance.
- Cause, as far as run: the pre-fold mid level is 0.635 V at tt and ss at code 8 (one scratch
  operating point of stage 1 a corner, no mismatch) and reaches 0.69 V on seed 11 at ss, above
  the 0.4 to 0.5 V the PMOS-input detector was sized for; there its latch stayed at 1 with the
  bus at -44 mV (a scratch transient of that seed's search step at code 4). With I_P = 160 uA
  (32 units) the same step read 0 at 0.59 V, with 150 uA at 0.49 V. The same transient with
  the max pair doubled, or with k = 0.42, left the outliers in place.
- Fix in view, not made: the pre-fold mid level back to about 0.5 V (I_P, or the loads) with the
  stage outputs' common mode and the fref sink's headroom checked at ss and ff, or a detector
  for the mode it sees. Listed in signoff/pending.

## The comparator bench's decision-time run failed on one seed after the preamplifier went in
- Failed: comp_offset at tt stopped on seed 10: at 1 mV below its measured offset (-2.9 mV) the
  sign comparator read 1 on the run's first strobe.
- Cause: the first decision after start-up: the strongARM's tail creeps up from the operating
  point for longer than a reset phase, and that first decision has another offset (a scratch
  rerun of the seed, approached from above and below in clocked steps, flipped at -2.75 mV both
  ways: no hysteresis in clocked use).
- Fix: the bench times the decision after two clocked strobes below the offset, as the
  converter's clock never stops (benches/comp_offset.sp). A tail reset to vdd was tried and
  dropped: it moved that seed's offset to -4.5 mV.

## Converter benches over their time limit
What failed: adc_cal, adc_ramp and adc_ramp_20m ran out of their 30 minutes on a busy 8-core
machine, and `make main` alone took 30 minutes on an idle one.
Cause: every conversion costs about 540 accepted time points (14 latch and strobe events a period,
each about 40 points, and a 1 ns ceiling between them) at 4.3 Newton iterations each, with three
quarters of the time in the kit's BSIM4 devices; 1.5 us of adc_cal at tt took 85 s of one idle
core. ngspice also cuts trtol from 7 to 1 where XSPICE devices are present.
Fix: the ramp decks calibrate once (stopping where cal_done rises) and their post,
fritfold/ramp_segments.py, converts the ramp in segments of 32 conversions with the codes found
loaded, side by side. adc_ramp at tt then read 0 missing codes and at most 1 LSB of error, with
158 s of calibration and 321 s for four segments on a machine running ten simulations (the
segments' times added: 1259 s, so one core alone would still need about 20 minutes).
Tried and dropped: trtol 7 (`.options xtrtol=7`) ran a segment 2.5 times faster, but its codes
came out up to 31 LSB wrong against the same segment at trtol 1; xtrtol=3 matched trtol 1 on one
segment but was not checked further. The KLU solver saved 15% on the profile run, but the
calibration deck's operating point then failed every stepping method and hung in the transient
operating point. A 10 ns step ceiling saved 2.5%.

## Row 1 at ff: stage gain 8% low (attempts 1 to 3)
What failed: stage 1's gain read -8.1% and stage 2's -5.8% at ff (stage_gain), and row 1 read
2 LSB at ff.
Cause: the lvt max pair at L = 0.35 has only 92 mV of Vsg at ff, so its common source m sits
about 90 mV above the winning pre-fold node; the winning MX1 kept 128 mV of Vsd at x = +400 mV,
MSM 0.36 V against its 0.30 V Vdsat, and the follower's gain fell to 0.87 (0.92 at tt). The
cause first written down, 2/gm growing with temperature, was wrong: 2/gm falls from ss to ff.
Attempt 1: pair and replica at L = 0.5 (0.1 V more Vsg), RTO and RTR cut to 9 um to hold the
output level. Vsd at ff 221 mV; stage 1 +3.1, +3.1, -0.4% and stage 2 +3.7, +5.1, -0.8% (tt,
ss, ff): RE had been set at tt to absorb the old follower loss.
Attempt 2: attempt 1 with RE re-centred (27.65 and 7.0 um). Stage 1 +1.8, +1.8, -1.6%; stage 2
+1.6, +2.9, -2.7%. With the pair's drains on vss in a scratch run the figure did not improve, so
room was no longer the limit: RE falls 11% with the resistor corner while 2/gm does not, and the
short channel's output conductance lowers the follower at 85 C.
Attempt 3 (kept): pair and replica at L = 0.65 (gds about 35% lower), RTO and RTR 6.3 um, RE
28.3 and 7.2 um. Follower gain 0.958, 0.957, 0.948; stage 1 +1.45, +1.25, -1.22%; stage 2
+1.41, +2.52, -2.41%; loop gain (return ratio, trim 2 at codes 0 and 15) at most 0.747 at ss;
row 4 0.89, 0.84, 4.76 mV; row 1 reads 1 LSB at tt, ss and ff (adc_cal, schematic).
Still open: the +-0.5% gain target. The spread left is in the V-I (pre-fold slope 0.787, 0.789,
0.775), larger in stages 2 to 5 where RE is only about 2.7 kohm against a 2/gm of about 1.4 kohm;
closing it needs more gm or an RE that does not follow the resistor corner.

## Stage 1 layout: geometry doubled, a dummy drawn as a resistor, split resistors
What failed: LVS found every port shorted to the substrate after a second run of the script; then
9 resistors against 7; then the extracted gain error went from +0.4% to -3.4% at tt.
Cause: Magic's `load` read back the previous run's cell and painted over it; a row's dummy and one
of its devices shared a letter; RE, RTO and RTR split in halves for the common centroid each
carried a second kit contact head.
Fix: the script deletes build/layout before drawing; distinct letters; RE, RTO and RTR drawn in one
piece each, RC1 and RC2 in halves (their second head adds 0.6%).

## Stage gain bench: dc sweeps slow under gmin stepping
What failed: the first stage_gain bench, built on `dc` sweeps, ran out of its 10 minutes at tt.
Cause: under signoff's .spiceinit (ngbehavior=hsa) every sweep point of a deck with the
comparators started dynamic gmin stepping, about 1.5 s a point.
Fix: slow transient ramps in place of the sweeps.

## The old trim bench read the detector's power-up state
What failed: on seed 1 at ss the bench reported code 9 and a fold of +10.9 mV after trim.
Cause: each search step started the latch from an operating point and the detector never
decided, so det = 1 at code 8 with the bus at -50 mV was that operating point's state.
Fix: the search runs as one clocked transient with the engine co-simulated (stage1_trim). On the
same seed the fold point and the pre-fold null part by 0.67 mV before trim, less than the 1.70 mV
step, so the earlier cause (null and fold parting by more than a step) is not shown.

## The detector does not decide at stage 1's pre-fold level at ss
What failed: in the clocked search at ss the engine read the latch's held state on 7 of 30
seeds; row 3 read -8.9 to +6.5 mV, 10 of 30 beyond +-5 mV. On seed 2 the first read saw 17.9 mV
on the bus and the detector had not decided by clk's fall.
Cause: above about 0.67 V on its gates at 1.62 V and 0 C, the pfet_01v8 pair (|Vt| near 0.9 V
there with its source below vdd) has too little Vsg left, and its drains do not lift the latch
nodes to the buffers' threshold before clk falls (1 mV decides in 13 ns at 0.56 V, 45 ns at
0.66 V, not at all by 0.67 V); stage 1's pre-fold level spreads from 0.55 to 0.72 V over seeds.
Fix: the pair is pfet_01v8_lvt at the same size. comp_offset at ss, 30 seeds, pre-fold levels
0.64 to 0.70 V: every seed decides, 2.2 to 2.4 ns at 1 mV, offset sigma 1.50 mV (limit 2).

## Untrimmed fold error beyond the trim's range
What failed: the fold error before trim has a sigma of 10.5 mV at ss against the 3 mV budget;
seeds 4, 11 and 30 read +19.2, +19.3 and -17.6 mV against a reach of about +-13 mV. With the lvt
detector pair (stage1_trim, 30 seeds at ss, drawn stage 1) the sigma before trim is 8.4 mV
(-16.0 to +16.9 mV), 29 seeds end within +-3.7 mV and seed 4 (-16.04 mV before, code 15, one step
1.57 mV) ends at -5.03 mV. On the extraction with merged fingers (other mismatch draws, sigma
before trim 8.6 mV) seed 24 reads -14.81 mV before and -5.06 mV at code 15.
Cause: the stage's own mismatch is 2.9 times the plan's 3 mV; trim_dac1, sized for the 1.6 mV step
of the plan, reaches about +-11 mV, 1.3 sigma. Seed 11's earlier cause (the detector above its
range) is not what the run shows: its four reads were right and the offset lies beyond the range.
Fix: trim_dac1's unit sources at L = 12.3 in place of 17.2 (1.4 times the current): the step at
x is 2.27 mV on average at ss (1.98 to 2.51 over the seeds), the reach about +16 / -18 mV, and the
30 seeds at ss end within -2.85 to +3.60 mV, seed 24 at -0.70 mV (stage1_trim, signoff sim at ss,
30 samples; DRC and LVS clean). The step exceeds the plan's 1.6 mV: the rounding residual grows
from +-0.8 to +-1.15 mV at x, a trade written in the review table (R3 and row 3). The mismatch
itself is not reduced.

## The detector's threshold in the search
What failed: on seeds 3, 8 and 15 at ss the search ended one or two codes from the best (+3.2 mV
on seed 15 where code 9 gives about -0.2 mV). Driven as adc_core drives it (stage 1's pre-fold
pair through cal_switch, switches 2 and 3 off on the bus, strobed by sdet), the detector read an
offset sigma of 3.56 mV over 30 seeds at ss (-8.5 to +6.2 mV) against 2 mV, and 5.14 mV against
the static pre-fold difference; alone behind 50 ohm a leg it read 1.46 mV, which was the only
figure comp_offset gave.
Cause: the strobe kicks the bus. Shown on seed 15 with its nodes saved
(STAGE1_TRIM_SAVE_NODES=1): the tail's rise couples through the 100 um2 pair's gate capacitance
onto the bus lines, whose common mode jumps 35 to 75 mV, and their difference moves +5 to +9 mV
within 0.6 ns of the strobe, before the latch decides. The kick's current flows to the pre-fold
nodes through the switches, whose transmission gates (W=0.84) are 2.8 kohm at tt and 9.7 kohm at
ss at the pre-fold level of 0.65 V; their threshold mismatch makes the two legs unequal, so part
of the common-mode kick is left as a difference at the detector's inputs. Its remainder at the
next strobe also depends on the last decision.
Fix: comp_offset measures the detector in circuit (benches/detector_offset.sp), and M1 to M4 of
cal_switch are W=8.4 in four fingers (250 ohm at tt, 730 at ss): 1.20, 1.35 and 1.02 mV at tt, ss
and ff over 30 seeds. W=4.2 read 2.36 mV on the first 8 seeds at ss (an earlier version of the
bench). Row 3 at ss reads -2.38 to +2.26 mV (stage1_trim, 30 seeds; worst 4.48 mV in the whole run
of 3e5b33a).
The switch's injection 50 ns after it opens stays below the bench's resolution and its leakage
under 1e-4 mV (switch_inject at tt, ss and ff); the peak at the edge rose from about 25 to 115 mV
at ff.

## Trim 2's reach at stage 2's input
What failed: stage_gain, with stage 2's fold read on the code-8 chain's input axis at trim 2
codes 0 and 15, gives -7.4 / +6.5 mV at tt (-7.6 / +6.6 at ss, -7.4 / +6.5 at ff), step 0.93 mV,
against the +-24 mV the review asks (R3). An earlier scratch bench read 3.66 mV a step as the shift
of stage 1's out - fref at x = +200 mV, before the max pair's L = 0.65 revision. The whole run
found trims 2 and 3 at code 15, the end of their range, at ss.
Cause: trim_dac2 injected into stage 1's follower outputs, whose impedance is about n V_T / I of the
winning max-pair device and the replica plus RTO; the L = 0.65 revision lowered it.
Attempt: the unit 3.5 times wider (W = 1.47, L = 20): step 1.92 mV, reach +13.5 / -15.3 mV, and the
max-cell loop gain at code 15 rose from 0.743 to 0.793 (tt), since the injected current adds to
the followers' and the step falls as it grows. Reverted.
Fix: the trims of stages 2 and 3 enter the fold reference gate c of the stage before (RC1 and RC2
in parallel, about 85 kohm), a port of fold_stage1 and fold_stage, so fref moves and out does not:
comparator k and stage k still see the trim together (R3). A scratch step of 0.3 uA into stage 1's
c moved out - fref by 80.2 mV/uA and settled within 20 ns. trim_dac2 and trim_dac3 steer their
units into c (iout) or into an NMOS mirror that draws the same current out of c, so the net
current is (15 - 2c + half) Iu and the half step stays half a step; a unit on a local gate vt
carries a fifth (trim_dac2) or 0.24 (trim_dac3) of one tree-unit copy, about 20 and 25 nA. stage_gain
at tt, ss and ff: trim 2 steps 3.40, 3.39, 3.36 mV, -27.3 / +23.7 mV from code 8 at tt, 25.2 to
25.5 mV about the DAC's centre; trim 3 steps 4.01 to 4.19 mV, 30.1 to 31.4 mV about the centre. The
max-cell loop gain no longer moves with trim 2's code (0.697 at codes 0 and 15, tt). adc_cal finds
trims 7, 10, 11 at ss and 7, 8, 9 at tt. The row trim2_reach, measured from code 8, stays open:
7 steps of at most 3.4 mV reach 23.8 mV at most (signoff/pending).

## The headroom deck could not run
What failed: `signoff sim ... headroom` stopped on "no such device" for MPR and MPRC, the replica
load's devices, removed from fold_stage1 when the fold reference moved to the pre-fold mean; the
device list in tools/mkheadroom.py had not followed, and trim_dac2 sat at code 8 in every copy.
Cause: the generator names devices by hand; no test reads the list against the schematic.
Fix: the list brought up to the schematic (MSM, MSMR, MCS1 added; trim_dac2's MR, MN2, units and
MM2 judged), trim_dac2 at its copy's code like trim_dac1; the deck runs at tt, ss and ff
(doc/headroom.md); tests/test_headroom_devices.py reads each list against its schematic.

## Two conversions 2 LSB off on the quarter-LSB ramp at ss
What failed: adc_ramp_quarter at ss (trims 7, 10, 11) reads no missing codes but codes 15 and 31
for 13 and 29 at x = -226.6 and -26.6 mV: bits 5 and 6 read 0 where the ideal chain gives 1.
Cause, shown on two 1.15 us copies of the bench's segment decks (the same trims, ramp starting
three conversions before each point, stage and comparator nodes saved; 105 s each): the chain's
static transfer. Three conversions at one x read the same stage outputs to 0.4 mV, and each
comparator decides the sign of what it sees (comparator 6 at -5.1 mV, comparator 5 at -71.8 mV
at -26.6 mV). Stage 5's input reads u5 = +0.45 at -26.6 mV and +0.44 at -226.6 mV, against
-0.06 for the ideal chain at both. Stage by stage (u from each stage's out - fref over V_R):
at -26.6 mV stage 1's output is 0.036 large beside its fold (-0.903 against -0.867), which
stages 2 to 4 multiply by 8; at -226.6 mV stage 2 adds 0.054; at both, stages 3 and 4 add 0.06
to 0.09 each where their inputs sit at |u| of 0.7 to 0.8, as a gain error of +2.9% (stage_gain
at ss, stages 2 to 5) and the stages' output level offsets would.
Fix: none yet; it is the stage gain rows' cause (stage1_gain_error, stage2_gain_error, review
case 1), open after three attempts.

## Row 4 over seeds at ff_1v62 after the trims moved to c
What failed: stage_fold over 30 seeds at the crossed corner ff_1v62 reads 3.44 to 10.46 mV, 6 of
30 above 8 mV, nominal 6.83 mV (2 of 30 and 5.72 mV before); at ff the nominal error rose from
4.71 to 5.84 mV.
Cause: shown by a bench-only run: the trim current that entered stage 1's out (0.75 uA at mid
code) and fref (0.66 uA) joined the max pair's and the replica's tails, and the cell is
under-corrected at every corner (signed -2.2, -2.2, -5.8 mV at tt, ss, ff). With those two
currents added back as fixed sources (stage_fold copy in a scratch worktree), ff read 4.87 mV
nominal and 1.42 to 8.69 mV over 30 seeds (1 above 8), ss 0.96 mV and 0.27 to 5.71 mV, but the
hysteresis over 30 seeds at ss rose to 2.21 mV on seed 26, over row 4's 2 mV (1.91 mV without).
Fix: none kept; a larger tail trades the error at ff against the hysteresis at ss. Open
(signoff/pending maxcell_error_seeds_ff_1v62).

## Trims that depended on the input before calibration
What failed: at tt the trims found differed by one code between decks that differ only in the
input before calibration starts (adc_ramp 8, 10, 12; adc_sine 7, 11, 13; schematic, before the
trims of stages 2 and 3 moved to c).
Cause: not isolated (a decision close to the detector's null, or a stage not settled from the
start within the engine's two settling edges).
Since: with trims 2 and 3 on c (steps of 3.4 and 4.1 mV at their stages' inputs, was 0.93 mV),
adc_cal, adc_ramp and adc_sine at tt all find 7, 8, 9 (`signoff sim`, drawn stage 1). The
mechanism was not shown by a run; the decks now agree.

## Row 1 at ff after the lvt detector
What failed: adc_cal at ff read 2 LSB (whole run of 38275eb): code 2 at -393.75 mV, and the lower
end one code high from -394 to -270 mV while the upper end reads one code low.
Cause, inferred and not isolated: the ends of the ramp move inward as the chain's gain is low at ff
(stage 1 -1.14%, stage 2 -2.95%, stage_gain); the trims that the faster detector finds at ff
(7, 8, 11) leave no room for it, where the slower detector's had left 1 LSB.
Fix: not at the stage gains, which are unchanged: with the bit comparators' preamplifier tail
from the bias tree (this file, bit comparators at the low common mode) the whole run of b977273
read 1 LSB at tt, ss and ff, calibration finding trims 7, 7, 9 at ff. The inferred cause above is
therefore wrong or incomplete; what the tail change altered at ff (the bit comparators' offsets
at their low common mode, or the trims found) is not isolated. The stage gain rows stay open.

## comp_offset's fine ramp started above a comparator's threshold
What failed: the first cut of the two-ramp comp_offset voided the 0.68 V comparator on 2 of 30
seeds at tt and at ff: its fine ramp, 2.1 mV below the coarse figure, read 1 at its first step.
Cause: the first reads after a transient's start, and the coarse ramp's 1 mV steps of overdrive,
put the comparator's first 1 later than its threshold by more than 2.1 mV.
Fix: the fine ramp starts 4.1 mV below the coarse figure and its first three reads do not count;
30 seeds at ff then gave a figure on every seed (sigma 3.5 mV at 0.68 V).

## Sine near 1 MHz: the chain's bandwidth before the taps (open)
What failed: a coherent 1.09 MHz full-scale sine on transistors at tt (adc_sine, `make sine`,
merged extraction of stage 1) reads 30.12 dB SNDR against 38.05 dB for an ideal quantizer on the
same instants; 57 of 64 codes differ, by 5 LSB at most.
Cause: fitted bit by bit to the sine at one common delay, Gray bits 1 to 5 agree with a delay of
13 to 16 ns behind the clock edge (bit 4 misses 3 of 64, bit 5 one), while bit 6 misses 21 of 64
at every delay. At the sine's steepest point u6 crosses from -1 to +1 in about 10 ns, and the
loaded stages are slower than the plan's 3 ns: chain_timing reads 5.2 to 8.5 ns a stage at tt
(33.6 ns over five; doc/crossings.md). In a scratch copy of adc_core without the comparator
filters the five stages take 21.9 ns: the filters' 10 kohm into 0.25 pF load every stage output.
A behavioural chain of five first-order stages, taps at their time constant and the filter's 5 ns
pole before each comparator (a scratch estimate, not kept) reads 29.7 dB at 6.7 ns a stage, 33.9
at 4.7 ns and 35.6 at 3 ns.
Tried (scratch copies, tt unless named): without the filters the kicks at the next strobes reach
13.15 mV at x (core_kick; 3.75 mV with them) and the sine reads 29.05 dB (28.90 with the taps
shortened to a MIM side of 3.6). A filter of 40 kohm a leg and 62 fF across (the same 5 ns pole, a
quarter of the load) brings the five stages to 23.5 ns (25.5 at ss, 25.8 at ff) and the kicks to
3.22 mV (1.75 at ss, 6.46 at ff); with the taps at a MIM side of 3.72 the residual skew is 0.98 ns,
yet the sine reads 28.57 dB, bit 6 still missing 22 of 64. Not adopted.
Bit 6 is not only late but one-sided: on the second of the sine's four segments, stage 5's output
(o5 - f5) averages +32 mV and spans -97 to +154 mV, and comparator 6 reads 1 at 17 of its 21
strobes, while stage 4's output averages -4.7 mV. A max cell that follows the winning side fast and
lets go slowly would give that, so the max pair was made a quarter the size (W = 12, nf = 6, and
the replica MXR W = 24, nf = 12) in stage 5 alone and then in stages 2 to 5, in scratch copies:
the sine read 29.6 and 28.42 dB. With the smaller pair in stages 2 to 5 the five stages took
29.9 ns at tt (chain_timing; residual skew 0.93 ns): the max pair's gates are not the stages' main
load. Not adopted; the one-sided stage 5 output is not explained.
Fix: open (signoff/pending r1_strobe_skew): the LSB needs stages near 3 ns on the loaded chain,
and the filter's pole in front of its comparator counts as a sixth stage.

## Bit comparators at the low common mode
What failed: comp_offset over 30 seeds at ff reads an offset sigma of 3.5 mV for a bit comparator at
0.68 V common mode (stage 2's outputs at ff), against 1.51 mV at 0.98 V and 1.00 mV at 1.28 V.
Cause: the preamplifier's tail is a resistor (RAT, about 45 kohm) to vss, so its current is
(Vcm - Vgs) / RAT: about three times smaller at 0.68 V than at 1.28 V, and the preamplifier's gain
over the strongARM's own offset falls with it.
Tried: RAT at L = 90 (two thirds) in a scratch copy: 2.62 mV at 0.68 V, 1.25 at 0.98 V and 0.94 at
1.28 V (30 seeds, ff), but the sign comparator's supply rose from 17.1 to 22.2 uA against the
block's 20 uA and its kickback to 0.71 to 1.007 mV against 1 mV. Not adopted.
Fix: the tail is MAT, an nfet_01v8 W=2.5 L=2 on the tree's vbn (2.5 units, 12.5 uA), with a vbn
pin on the comparator; comp_offset runs a bias tree from the benches' V/R reference. Over 30 seeds
the bit comparator at 0.68 V reads 0.97 mV at tt, 0.93 at ss and 1.25 at ff (was 2.15, 1.95 and
3.5); the sign comparator at 1.1 V 1.00, 0.87 and 1.26 mV (was 0.88, 0.92 and 1.04); its supply
16.6 to 18.0 uA at tt and 18.2 to 19.5 uA at ff (was 14.0 and 17.1), within 20 uA; its kickback
at most 0.73 mV at ff (was 0.64); decision times at ss 1.5 to 1.8 ns (were up to 2.5).

## The core's DC sweeps for the model
What failed: a .dc sweep of x on the whole core, for the stages' static transfer, took minutes a
corner.
Cause: as in the stage gain bench (above), every sweep point of a deck with the comparators
started dynamic gmin stepping.
Fix: a slow transient ramp, -450 to +450 mV at 20 mV/us with clk low and the trims on PWL pins
(fritfold/model_params.py); the whole static deck takes about 40 s a corner.

## Trim 1's ramps on mismatch seeds
What failed: the `model` bench stopped on 13 of 30 seeds at ss with "a pre-fold difference never
crosses zero on the ramp".
Cause: trim 1's three ramps swept x over +-25 mV about 0, and at code 0 stage 1's fold moves about
-18 mV from its untrimmed place, whose sigma is 8.6 mV at ss; on seed 4 the pre-fold difference
stayed between +4 and +159 mV.
Fix: the ramps sweep +-60 mV.

## The model's parameter reader in Icarus
What failed: a `case` on the parameter name (a string) in the model's reader does not work in
Icarus 13: vvp prints "%cmp/u operand width mismatch" and takes the first item for every name
(a two-item case in a scratch file set the first item's value for both names).
Fix: an if / else chain of string compares (rtl/model/fritfold_model.sv), and an unknown name is
fatal; fritfold/model_file.py refuses a parameter set with an entry missing before the model
runs.

## Row 6's INL on the model (open)
What failed: the model after calibration reads INL 0.62 LSB at tt against 0.5 (DNL 0.64, met), a
sawtooth of period 16 codes: INL falls to -0.55 LSB at codes 14, 15, 30, 31 and 46, 47, and codes
15, 16, 31, 32, 47 and 48, beside the folds of stages 1 and 2, are 0.45 to 0.64 LSB wide.
Cause: the stages' gain. Their arms read 2.014 to 2.045 against 2 (param_stageK_arm_gain_*), so
each 16-code segment between the folds is covered in less than 200 mV of x and the codes beside
the folds take up the rest. The model with every arm's slope divided by 1.02, nothing else
changed, reads DNL 0.34 and INL 0.57 LSB; what is left is at codes 17 to 19 and 45 to 47, where
the left and right arms of stages 2 to 5 differ (2.044 against 2.014). The max cell's rounding
does not enter: zeroed in the model, the ramp gives the same codes, because no threshold lies
within 48 mV of pre-fold difference from a fold.
Fix: open with the stage gain rows (stage1_gain_error, stage2_gain_error); the transistor ramp of
row 2 shows the same wide codes.

## Row 6 on the stages: three attempts (open)
What failed: rows model_dnl and model_inl after three changes to fold_stage (stages 2 to 5), each
run through the `model` bench at tt, ss and ff (netlist edited in a copy of the project, not kept).
The design before them reads INL 0.62 and DNL 0.64 at tt, DNL 1.03 at ss, 2 missing codes at ff.
1. RE 7.2 to 7.41 um, stages 2 to 5 centred at tt (arms 2.011 and 1.981 for stage 2): tt INL
   0.44, DNL 0.44 (both met); ss DNL 0.82, INL 0.91, and over 30 seeds at ss DNL 0.35 to 2.33
   (23 over 0.8, no code missing; 0.56 to 2.81 and 28 before); ff 6 missing codes, INL 1.56
   (arms 1.92 to 1.94).
2. The arms made equal as well: M1 and M2 with their bodies on their sources (an isolated p-well)
   and the tails at L = 4 um, RE 8.72 um to centre them again: tt INL 0.39, DNL 0.38; ss DNL 1.04,
   INL 1.41; ff 6 missing codes, arms 1.89 and 1.94.
3. The spread over corners, on the stage alone at a fixed input common mode (a deck of stage 2 and
   its trim DAC, not kept): gain 1.966 at tt and ss and 1.863 at ff; with ff's models at 27 C it
   reads 1.964, and tt's at 85 C 1.881. Twice M1 and M2's width raised the gain 3.7% but left
   ff's drop at -5.3%; 1.5 times the tail current (MT 30 units, MP 45) brought ff to -3.8% and ss
   to -2.9% (its 1.62 V headroom). None is within +-0.5% at every corner.
Cause: the stages' gain moves with temperature, -0.074% a kelvin: M1's gm falls from 1.64 to 1.44
mS from 27 to 85 C, so 2/gm rises by about 160 ohm against RE + 2/gm of about 3.9 kohm (the V-I's
gain -3.7%, the output followers' -1.6%). Centring it at tt moves ff further below 2, and a stage
gain below 2 leaves codes missing at the segment ends. The arms differ because stages 2 to 5 are
driven single-ended (fref fixed, out moving): the input common mode moves from 0.93 to 1.08 V and
the gain rises 0.39% a 100 mV with it (0.14% with M1 and M2's bodies on their sources, 0.16% with
the tails at L = 4 um); at a fixed common mode the arms agree within 0.05%.
Fix: open; the stages stay as they were (RE 7.2 um), since attempts 1 and 2 buy row 6 at tt and ss
with missing codes at ff. What it needs: a V-I whose transconductance is RE's alone (2/gm taken
out of the gain by a local loop around M1 and M2), made with the faster stage.

## Row 7 on the model (open)
What failed: the model's 0.986 MHz sine reads 30.40 dB at tt against 33 (37.45 dB for an ideal
quantizer on the same instants); the transistor record of adc_sine reads 29.81 dB.
Cause: the stages' speed, and the taps timed to it. The model's stages take 5.6 to 7.3 ns and the
comparator filters 6.6 to 7.1 ns. With tau 3 ns a stage, filters of 0.5 ns and the taps every 3 ns
the model reads 35.36 dB, and 35.18 dB at 1 ns, where the static errors above limit it; with tau
3 ns and today's taps 27.45 dB, since comparator 6 then reads the input some 15 ns after comparator
1; kicks zeroed 30.79 dB.
Fix: open (signoff/pending r1_strobe_skew): faster loaded stages without the comparator filters,
with taps that follow them.

## Row 7 on the filters: three attempts (open)
What failed: row model_sndr at tt after three changes to comp_filter, each run through the `model`
bench at tt (netlist edited in a copy of the project, not kept). As drawn (9.9 kohm a leg, 0.25
pF): 30.40 dB, stages 5.6 to 7.3 ns, filters 6.6 to 7.1 ns, kicks at x up to 8.1 mV (comparator 6).
1. Capacitor halved (MIM 7.9 um square): 31.07 dB; stages 4.3 to 5.9 ns, filters 4.0 to 4.4 ns,
   kicks up to 13.6 mV.
2. Resistors halved as well (L = 15 um): 31.57 dB; filters 2.1 to 2.3 ns, kicks up to 14.3 mV.
3. No filter to speak of (L = 2 um, MIM 2 um square): 30.23 dB, INL 0.77 LSB; stages 3.3 to 4.5
   ns, filters 0.2 ns, kicks up to 23.7 mV (comparators 4 to 6: 10.1, -16.7, 23.7 mV).
Cause: the filter is the kick's only cure in this comparator: what the stages gain in speed as it
shrinks the kicks take back, and the loaded stages stay above 3 ns even without it.
Fix: open; the filters stay as drawn. The kick cured inside the comparator, then the filter out
and the stages within 3 ns with taps that follow them (signoff/pending r1_strobe_skew).

## The model bench at ff_rc_high
What failed: `signoff sim signoff/fritfold_crossings.toml model --corner ff_rc_high` stopped with "a
strobe edge is missing".
Cause: the step deck ended 45 ns after its clock edge, and at fast transistors with high resistors
and capacitors the taps lie 9.1 ns apart: s6 fires 45.8 ns after the edge, 4 ns before clk falls.
Fix: the deck runs 70 ns past the edge; tt reads the same figures.

## The model's calibration count
What failed: the model's records bench printed 23 calibration cycles where row 1's transistor
bench counts 22 for the same engine.
Cause: it added one to the rising edges it had counted from the release of rst_n to cal_done.
Fix: the count as row 1's bench makes it (22); tests/test_model_run.py holds it.

## The comparator's strobe through its cascodes
What failed: the kick reached the comparator's inputs through the cascoded preamplifier, so
comp_filter stayed on every stage output (in a copy of adc_core without it, 13.15 mV at x at tt).
Cause: one comparator from 3.3 kohm sources, 2 mV apart (scratch bench, schematic, seed 1): at the
strobe the strongARM's tail falls about 1 V and M2, M3 (W=16 L=1) pull pp and pn down with it,
0.66 V at tt and 0.81 to 0.88 V at ff; MK1 and MK2 leave saturation (drain-source -0.01 V at tt,
-0.14 V at ff) and the step reaches xa, xb and the pair's gate-drain overlap: 0.79 mV
differential and 7 mV common mode at the inputs at tt, 2.1 and 23 mV at ff.
Fix: M2, M3 at W=4 L=0.5, an eighth of the gate, behind the preamplifier's gain of 5.7. At
W=2 L=0.5 pp fell only 0.23 V at tt (0.31 to 0.34 V at ff), MK kept 0.32 V (0.20 V at ff), and
the inputs saw 0.03 mV differential and 0.9 mV common mode at tt, but the sign comparator's offset
sigma rose to 1.93 mV at ff (limit 2) over 30 seeds; W=4 L=1 kicked 1.26 mV at x at ff in the
core. W=4 L=0.5 reads 1.64 mV sigma at ff and a kick of at most 0.68 mV at x (doc/comparator.md).
comp_filter is gone from adc_core.

## The strobe line on the stages' bias
What failed: with comp_filter out of adc_core and M2, M3 at W=2 L=0.5, core_kick read 9.85 mV at
x at tt (3.08 mV with the filters).
Cause: not the comparators. The stage outputs swung 0.05 (stage 1) to 0.45 (stage 5) in u at
about 20 MHz with every comparator's clock held low, the same to four digits, and stood still with
the clock stopped or with the strobe line on a bias tree of its own (scratch copies of the
core_kick deck). The line's ten starved devices hung on the tree's vbn and vbp, and their gate
charge, switched at every edge, moved the bias of every stage; behind the filters it had read as
a kick.
Fix: the strobe line makes its own vbns and vbps from one and two tree units (MLP, MLPC, MLN;
MLF, MLQ, MLQC). core_kick then read 0.28, 0.45 and 0.31 mV at x at tt, ss and ff (M2, M3 at
W=2 L=0.5); tap_delay's spacing is unchanged (5.70 to 5.80 ns at tt).

## The strobe line's cascoded diode
What failed: the whole sign-off run after the strobe line took its own bias: adc_cal and adc_power
did not finish within 30 minutes at any corner, and adc_ramp, adc_ramp_20m and model_agree stopped
at their first operating point (gmin and source stepping failed, then too many analog and
event-driven alternations, iref at 2452 V).
Cause: vbps came from a diode MLQ with a cascode MLQC on vbpc, as the tree's MP0 and MP0C. In the
line, where vbps carries only the ten starved gates, ngspice held every step to tens of
picoseconds (a microsecond of the calibration deck took over 15 minutes against 77 s before; with
an ideal 2 pF on vbns and vbps as well), and with signoff's spiceinit (ngbehavior hsa) the
operating point at -396.9 mV failed. The line with the tree's bias, or with MLQ a plain diode,
ran a microsecond in 73 to 101 s and found its operating point at once (scratch copies of the
sign-off decks).
Fix: MLQ a plain diode (MLQC removed); vbns keeps its cascoded source MLP, MLPC. tap_delay at
tt: spacing 5.74 to 5.85 ns; core_kick 0.41, 0.46 and 0.68 mV at x at tt, ss and ff.

## The model's time constants from centroid delays
What failed: the `model` bench at ss stopped on 10 of 30 seeds: "time constants must be positive"
(stage 5, and the preamplifiers of comparators 3 and 4).
Cause: a stage's time constant was the difference of the centroid delays of its output and its
input. fref's slow tail rides on both, scaled differently, and with the comparator filters gone the
preamplifier's own pole (about 1 ns) is smaller than that error: on seed 6 stage 5 read -0.54 ns.
Fix: the one pole that best takes the input's step response to the output's, by least squares
(fritfold/model_params.py, pole_fit); the shared tail cancels. At tt stage 1 reads 5.8 ns, against
3.8 ns from the centroids.

## Stage speed, attempt 1 (open)
What failed: the project row stage_tau (every loaded stage within 3 ns at every corner and distance
from its fold) reads 25.82, 26.89 and 25.72 ns at tt, ss and ff, stage 1 near its fold the slowest
(clean-clone run of 3e5b33a, stage 1 as extracted).
Tried (scratch copies, `signoff sim signoff/fritfold.toml stage_tau --schematic`, stage 1 from its
schematic as well): the max pair halved (MX1, MX1B, MX2, MX2B at W=25 in 12 fingers, MXR at W=50)
with MC1, MC2 at L=0.5 in every stage: 8.27 ns at tt (stage 1 4.0 to 8.3, stage 2 up to 7.2, stage
3 6.1, stage 4 3.5, stage 5 3.5), 8.77 at ss, and at ff 148.7 ns for stage 5 0.5 LSB below its
fold with the others within 7.8 ns. Unchanged, and with either change alone, the schematic chain
did not settle within 100 ns with stage 4 at 0.5 LSB from its fold, so the run gave no figure.
Row 4 on the change (stage_fold, stage 1's schematic, seed 1): corrected max-cell error 6.81,
7.14 and 11.26 mV at tt, ss and ff against 8 (5.92 mV at ff unchanged), hysteresis 0.20 to 0.27
mV; the uncorrected error grows from 33.5 to 34.9 mV at ff and the stage gain error reaches +2.6%
at tt. Rows 1 to 3, the gains of stages 2 to 5 and the headroom were not run on it.
Fix: open. The change goes in the right direction for stages 1 to 3; the feedback fraction k must
rise with the smaller pair (row 4 at ff), and stage 5's slot at ff comes first.

## The decisions' arrival in the logic's constraint
What failed: flow/constraint.sdc timed g and det as arriving 30 ns after clk rises, so the slack
rows read 17.49 and 18.96 ns of setup.
Cause: it took the last tap at about 16 ns; the model bench puts comparator 6's strobe at 41.53 ns
at ss (43.64 over 30 samples) and 44.97 ns at ff_rc_high, and the decision adds up to 1.74 ns.
Fix: input delay 46 ns; logic_flow reads 1.491 and 2.961 ns of setup slack.

## Calibration released before the chain has settled
What failed: with rst_n released 1 us after a 10 ns ramp of vdd and iref, the searches of stages 2
and 3 end at range ends (15 and 0 at ss), and row 1's ramp on those codes has 12 missing codes.
Cause: the unit gates vt of trim DACs 2 and 3 start at vdd with every device off, and only MN2's
small mirror current pulls them down: every node is within 1 mV 9.6 to 11.3 us after vdd.
Fix: the datasheet asks for 20 us from vdd and iref to the release (adc_startup: at 20 us every
corner finds a steady supply's codes). Not redesigned.

## A conditional netlist block in the fixture
What failed: with `.if (tsup > 0)` around the fixture's supply lines, ngspice stopped on the kit's
capacitor parameters ("Undefined parameter [crdlp1]").
Cause: not traced.
Fix: the fixture is unchanged; adc_startup turns vdd and vbg into ramps by `alter @vdd[pwl]` in its
control block before the run.
