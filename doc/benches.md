# Converter benches

The converter benches simulate the whole core (spice/adc_core.spice, about 800 kit MOSFETs) with
the calibration engine co-simulated in Icarus through d_cosim (benches/adc_fixture.inc). The
instrument drives the input through 50 ohm a leg, makes iref as 1.2 V over a kit res_high_po, and
plays the three calibration levels when the engine's ref_sel asks.

## Core ports

| port | function |
|---|---|
| inp, inn | analog input from the pads, 1.1 V common mode, +-200 mV a leg |
| iref | 20 uA reference current, constant V/R from the instrument |
| clk | conversion clock (0 / vdd), comparator k strobing k - 1 stage delays after its rising edge |
| g1 to g6 | comparator decisions (Gray bits, 0 / vdd), held through the low phase of clk |
| det | calibration detector decision |
| t1_0 to t1_3, t2_0 to t2_3, t3_0 to t3_3 | trim codes of stages 1 to 3, offset binary |
| half1 to half3 | half-step units of stages 1 to 3 |
| cal1 to cal3 | route the pre-fold nodes of stage k to the detector |
| vdd, vss | supply |

The ideal capacitors of the core (cw_*) are estimated wire loads of about 0.1 fF/um of metal 1
and 2 over an assumed floorplan, with the stages about 60 um apart and a detector bus about
200 um long. Stage 1 and its trim DAC are drawn and simulated as extracted.

## Fixture

benches/adc_fixture.inc holds the instrument, the core and the co-simulated engine. A deck that
includes it sets these parameters first:

| parameter | meaning |
|---|---|
| tper | conversion period (s) |
| xfirst | first input of the ramp (V), x = v(inp) - v(inn) at the instrument |
| xstep | step of the ramp (V), 0 for a sine |
| xamp, fin, tshift | amplitude (V), frequency (Hz) and time shift (s) of a sine added to the ramp |
| nstart | rising clock edges after reset release to the first strobe of the ramp |
| rst_cycles | reset release in clock periods (3.2 in a deck, 0.2 in a segment) |

Rising clock edges come at tper/2 + k tper. Ramp value n holds from the falling edge before
strobe n, with 1 ns edges, and before the ramp the input rests at xfirst.

## Calibration once, then segments

A ramp deck (adc_cal, adc_ramp, adc_ramp_20m, adc_ramp_quarter, adc_sine) runs the calibration
only: reset is released 3.2 periods after the start, the engine searches the trims of stages 1
to 3, and the transient stops where cal_done rises (`stop when`, benches/adc_cal_run.inc). The
deck writes cal.dat with the trim, half-step and switch lines at the core's pins.

The deck's post, fritfold/ramp_segments.py, reads the trim codes at the end of cal.dat and
converts the record in segments run side by side, four or eight (`--jobs`). A segment is the same core
and instrument under signoff's header and cells for the run (run.sp up to its cells, and the
parameters signoff restates after the deck), with the engine image benches/engine_loaded.sv. That
image is the product's engine with cal_done held high and the trim lines driven with the codes
found, so the decode path, the kit cells on every digital line and the trim DACs are those of the
product. The segment releases reset at 0.2 periods, takes its first conversion on the fourth
rising edge, and reads each code two rising edges after its strobe. Each segment writes ramp.dat
(clock, reset, input, cal_done, valid and the code bits c0 to c5, the engine's lines bridged to
0 / 1 V), which fritfold/ramp_report.py reads by vector name.

| bench | record | segments | conversions a segment |
|---|---|---|---|
| adc_cal | 64-step ramp, 1 LSB, from 0.5 LSB above -400 mV | 4 | 16 |
| adc_ramp | 128-step ramp, 0.5 LSB, from 0.25 LSB above -400 mV | 8 | 16 |
| adc_ramp_20m | as adc_ramp, 50 ns period | 8 | 16 |
| adc_ramp_quarter | 256-step ramp, 0.25 LSB, from 0.125 LSB above -400 mV (`make quarter`, ss) | 4 | 64 |
| adc_sine | 64 conversions of a 390 mV, 1.09375 MHz sine (7 periods) | 4 | 16 |
| model_agree | as adc_ramp | 8 | 16 |

Each post prints its wall times: calibration_wall_s (the deck), segments_wall_s,
segments_serial_s (the segments' times added, as on one core) and wall_s. The codes go to
ramp_codes.txt in the run folder (input in mV, code, ideal code); `make main` names the file.
model_agree and adc_sine then measure the model's parameters on the run's header and netlists
and run the model on the same inputs (doc/model.md); adc_sine prints both SNDRs and each Gray
bit's errors against an ideal quantizer, model and transistors.

adc_power calibrates and then converts a 0.98 MHz sine of 390 mV amplitude. Its figure power_mw
is the mean of vdd times i(Vdd) over the 20 cycles from the first strobe. The copy of the reference
current is fed from vdd and is counted. The power of the logic is not in the netlist and is
reported by its flow.

## Start-up

adc_startup (benches/adc_startup.sp, a design bench: `signoff sim signoff/fritfold.toml
adc_startup --corner CORNER`) starts from everything off: in its control block the fixture's
vdd and the 1.2 V behind iref become ramps from 0 to their value in tsup = 10 ns, and the
transient starts at 0 V on every node. rst_n is held low for twait = 20 us after the ramp, with
the clock running and x at 0 (ref_sel 0), and then released; the engine calibrates and the
transient stops where cal_done rises. The deck writes cal.dat, as the calibration decks do, and
hold.dat: the clock, vdd, rst_n, the bias lines vbn, vbnc, vbp and vbpc, the unit gates vt of
trim DACs 2 and 3, the fold reference gates c1 to c5, the pre-fold differences of stages 1 to 3
and the output differences u1 to u5 (out - fref).

The post, fritfold/startup.py, runs two more copies of the deck side by side, from signoff's
header and cells: a steady one, vdd and iref constant from the operating point and rst_n
released 320 ns in as in the calibration decks, and an early one, released 1 us after the ramp.
It reads every node of hold.dat 1 ns before each rising clock edge while rst_n is low, which
leaves out the comparators' kicks between strobes. A node has settled from the first edge after
which every read lies within 1 mV of the steady copy's last read before its release; a node
still outside at the release is listed as unsettled and counted at the release. Times are from
vdd reaching 99%.

| figure | meaning |
|---|---|
| settle_us_bias, settle_us_trim, settle_us_chain | latest settling time of the bias lines; of vt2, vt3, c1 and c2 (trims 2 and 3); of c3 to c5, the pre-fold and the output differences |
| settle_us | the latest of the three |
| left_mv_bias, left_mv_trim, left_mv_chain | largest distance from the steady copy at the release |
| wait_us, unsettled_nodes | from vdd at 99% to the release; nodes still outside 1 mV there |
| trim1_code to trim3_code | the trims found after the wait |
| steady_trim1_code to steady_trim3_code, early_trim1_code to early_trim3_code | the trims of the steady and the early copies |
| trims_off_steady, early_trims_off_steady | trims that differ from the steady copy's |

Run at the locked and the crossed corners (`signoff sim`, signoff/fritfold_crossings.toml for
the crossed ones; stage 1 and trim_dac1 as extracted, the rest from the schematics), six side by
side on 8 cores, 25 to 34 minutes each (the deck 22 to 30 minutes of it):

| corner | bias | trims 2, 3 | chain | trims after 20 us | steady | released at 1 us |
|---|---|---|---|---|---|---|
| tt | 2.94 us | 10.34 us | 8.14 us | 7, 8, 9 | 7, 8, 9 | 7, 15, 3 |
| ss | 3.04 us | 11.34 us | 8.64 us | 7, 10, 11 | 7, 10, 11 | 7, 15, 0 |
| ff | 2.84 us | 9.64 us | 6.94 us | 7, 7, 7 | 7, 7, 7 | 7, 15, 15 |
| ff_1v62 | 2.74 us | 9.74 us | 6.84 us | 7, 6, 5 | 7, 6, 5 | 7, 8, 0 |
| ss_rc_low | 2.54 us | 10.14 us | 7.24 us | 7, 11, 11 | 7, 11, 11 | 7, 15, 0 |
| ff_rc_high | 3.24 us | 11.24 us | 8.74 us | 7, 7, 9 | 7, 7, 9 | 7, 15, 15 |

No node was unsettled at the release, and at 20 us every node lay within 0.6 mV of the steady
copy. The unit gates vt of trim DACs 2 and 3 come up last: they start at vdd with every device
off (1.07 V above their settled level at ss until about 1 us), and only MN2's small mirror current
pulls them down as vbp comes up.

## Extracted stage 1

The converter configuration simulates stage 1 and its trim DAC from signoff's own extraction
(capacitance only) with each group of parallel fingers merged into one kit instance
(`make pex`, fritfold/pex_merge.py): fingers with the same model, gate, body, size and channel
nets become one instance with mult = m = their count, so the kit's mismatch scales as for the
fingers apart, and each side's diffusion area and perimeter are the fingers' mean on that net;
the 58 dummies whose four terminals share one net are left out, and every wire capacitance is
kept. Stage 1's 409 transistors become 28 instances and the trim DAC's 42 become 25, 398
instances fewer in the converter. On adc_cal's first two ramp segments at tt the merged netlist
gave the same 32 codes as signoff's extraction, the first segment in 211 s against 425 s run side
by side; stage_fold at tt gave the same figures to the digits printed, and stage_gain at tt the
same stage 1 gain error and trim 2 reach as the last whole run (1.573%, 6.493 mV). The stage's own configuration, signoff/fritfold_stage1.toml, keeps
signoff's extraction as it is.

## Simulator settings

trtol stays at 1, the value ngspice sets where XSPICE devices are present. At 7 a segment ran
2.5 times faster and its codes came out wrong (doc/failures.md). One microsecond of the converter
costs about two minutes of one idle core. Two looser settings were tried on adc_ramp's four
segments at tt and kept out: chgtol = 1e-13 (accepted time points halved, segments 2 times faster)
changed 6 of 128 codes by one and made one step non-monotonic; bypass = 1 ran 1.4 times faster on
a short segment with 14% fewer time points, so it changes the solution too and was not pursued.
xtrtol = 3, tried on adc_cal's four segments at tt, changed one of 64 codes (13 against 12) and
saved little time; it is not used. On one 16-conversion segment of adc_cal at tt (21 reads of
g1 to g6 at the falling edges, 195 to 210 s of one idle core at trtol 1; 12069 accepted and 5044
rejected time points) three more were tried against it: with the engine and bridges replaced by
fixed levels, so that no XSPICE device is left and ngspice keeps trtol at 7, the segment ran in
88 s but 14 of its 21 reads differed (with trtol set back to 1 every read matched, in 210 s);
bypass = 1 ran 163 s and changed 15 of 21 reads; itl4 = 40 gave the same time points to the last
one, so the rejected steps are truncation-error rejections, not Newton failures. A segment with
one lead-in clock edge fewer (FIRST_EDGE 2) gave the same decisions and 4% fewer points; it
is not used.

The converter benches (benches/adc_fixture.inc, and so every ramp segment) set `.options klu`: the
same segment of adc_ramp at tt ran in 179 s against 214 s of one idle core with its 16 codes
unchanged (matrix factor and solve 28 s against 50 s; device evaluation, 130 s, is the rest), and
adc_cal at tt gave the same 64 codes. abstol = 1e-10 with vntol = 10 uV, tried beside it, saved
nothing. KLU stays out of the other decks: stage_gain's operating point at ss failed to converge
with it (gmin and source stepping both).

## Core and block decks

core_dc holds the trims of the core at code 8 from kit tie cells through the core's input cells,
with the half steps and switches off, and holds clk low through 50 ohm so that every comparator
sits in reset as a real input load. x is swept from -440 to +440 mV in 1 mV steps. The deck writes
core_dc.dat (x and u2 to u6, where u(k+1) = (v(cn) - v(ci)) / V_R at the filtered input of
comparator k+1 and V_R = 150 mV), and fritfold/core_dc.py decodes the code of every x from the
signs that the comparators would see. Because no kick, settling or strobe timing is included,
these figures are the floor that the ramp benches can reach. The transitions go to core_dc_bins.txt.

| figure | meaning |
|---|---|
| static_missing_codes | codes 0 to 63 that no swept x gives within full scale |
| static_dnl_max_lsb | largest DNL magnitude of codes 1 to 62 from the transitions (a missing code counts as -1) |
| static_end_low_mv, static_end_high_mv | x of the lowest and the highest transition (ideal -387.5 and +387.5 mV) |
| static_nonmonotonic | steps where the code falls as x rises |

core_kick runs the core as core_dc does, but with clk at 10 MS/s through 50 ohm with 0.5 ns edges.
x is held at eight levels for three cycles each (-396.9, -190.6, -96.9, -3.1, +3.1, +103.1, +209.4
and +390.6 mV, the ends and the levels beside the folds of stages 1 to 3) and moves at falling
edges with 1 ns edges. The deck writes core_kick.dat (time, clk, the taps s1 to s6 and u2 to u6).
For every cycle and comparator k from 2 to 6, fritfold/core_kick.py takes e_k as u_k at strobe k
less u_k 1 ns before the clock edge of the cycle. Because the input is held, e_k is the kick of
comparators 1 to k - 1 carried down the chain. A cycle counts only when x 1 ns before its edge
equals x 1 ns before the previous edge (within 1 uV), which leaves out the settling after a move.

| figure | meaning |
|---|---|
| kick_err_x_mv_max | largest e_k referred to x through the gain of the chain, 2^(k-1) / 400 mV (mV) |
| kick_err_x_mv_k2 to kick_err_x_mv_k6 | the same for each comparator |
| kick_err_u_max | largest e_k in units of V_R |
| kick_cycles | cycles measured |
| mk_vds_min_v | least drain-source voltage of any preamplifier cascode (MK1, MK2 of comparators 1 to 6) from 0.5 ns before to 5 ns after its strobe |

The project row core_kick_x holds kick_err_x_mv_max to the plan's 1 mV at tt, ss and ff.

stage_tau runs the core with clk held low (the comparators' preamplifiers load the stages, their
latches rest) and steps x by a quarter LSB, with 0.5 ns edges, at 0.5, 1, 2 and 5 LSB to either side
of a fold of each stage: stage 1 at 0, stage 2 at +200 mV, stage 3 at +100 mV, stage 4 at +50 mV
(3 LSB at most, since a fold of an earlier stage lies 4 LSB away) and stage 5 at +25 mV (1.5 LSB at
most). Each step has a 200 ns slot, 100 ns to settle and 100 ns after the step, in order of x. With
d1 = x and d(k+1) = f_k - o_k, a node's centroid delay is the area between its settled value and its
response over the step's size, and stage k's time constant is that of d(k+1) less that of d(k). A
node that has not settled in the slot's last 20 ns (5% of its step) or an input off the schedule
fails the run.

| figure | meaning |
|---|---|
| stageK_tau_ns_DS | stage K's time constant at D LSB (0p5 for 0.5) on side S (L below the fold, R above), in ns |
| stageK_at_lsb_DS | where stage K's input sat in that slot, in LSB of x from its fold as the chain gives it (stages 2 to 5) |
| stageK_tau_ns_max, stage_tau_ns_max | the largest of a stage, and of all |

The project row stage_tau holds stage_tau_ns_max to the plan's 3 ns at tt, ss and ff.

chain_timing steps x by 1 mV, from +212 to +213 mV, with a 1 ns edge, at trim code 8 and without
calibration. Because every fold lies on a multiple of 25 mV at x, each stage stays on one arm
(12 mV of room for untrimmed fold errors) and every output moves one way. The taps come from a clocked
transient and the stage delays from a second one with the clock held low, so that no comparator
kick falls inside the measurement. The delay of stage k runs from the 50% point of the move of its
input to that of its output (d = out - fref), and a tap delay from the rising 50% point of s1 to
that of s_k. The residual skew of bit k is tap k less the delays of stages 1 to k - 1, and
skew_max_ns is its largest magnitude.

stage_chain chains stages 1 to 3 as the core does, with stage 4 as the load of stage 3, the trims
at code 8 with the half step off, and a comparator in reset on each output pair. x is swept from
-450 to +450 mV. With u1 = x / 400 mV and u(k+1) = (f_k - o_k) / V_R, the ideal chain gives
u(k+1) = 2 abs(u(k)) - 1.

| figure | meaning |
|---|---|
| stageK_gain_left, stageK_gain_right | -du(K+1)/du(K) on the arm u(K) < 0 and +du(K+1)/du(K) on the arm u(K) > 0, from the points u(K) = -+0.7 and -+0.3 on the first segment of x that crosses them (ideal 2) |
| stageK_cm_min_v, stageK_cm_max_v | least and most output common mode (o_K + f_K) / 2 with x within +-400 mV |
| stageK_cm_fold_v, stageK_cm_fs_v | output common mode at x = 0 and at x = +400 mV |
| chain_err_mv_max | largest magnitude of u4 less the ideal chain's u4 with x within +-400 mV, in mV at x (one unit of u4 is 50 mV at x) |
| stage3_err_mv_max | largest magnitude of u4 - (2 abs(u3) - 1) with x within +-400 mV, in mV at the output of stage 3 |
| idd_ua | supply current at x = 0 |

tap_delay drives the strobe line alone from a clock source with 1 ns edges through a kit buffer,
biased from the bias tree with iref as the converter benches make it. Each tap drives a real
comparator (the detector on sdet) and 5 fF of estimated wire. The deck prints the spacing of
successive rising edges of s1 to s6 at the third clock cycle, the delay of s1 from the 50% point
of the clock source, sdet against s1, and the high phase of s6 at 10 and at 20 MS/s.

switch_inject places one cal_switch (xsw1) between a source like a pre-fold pair and the detector
bus. Each of a and b is a 0.5 V level (the crossing of the pre-fold pair at a fold point) behind a
res_high_po of about 10 kohm (W = 1, L = 30) with 20 fF of estimated wire. The bus carries the
inputs of a detector held in reset, 25 fF of wire a line, and a second cal_switch (xsw2) from the
pre-fold of another stage at the ends of its swing (0.9 and 0.1 V). The run has three phases:

1. From 0 to 300 ns xsw1 is on and the bus settles to a and b.
2. xsw1 opens at 300 ns. switch_inject_mv is the largest deviation of v(a) and v(b) from their
   values 400 ns after the edge, read from 50 ns after it, and switch_inject_peak_mv is the same
   read from the edge on.
3. From 700 to 1300 ns xsw2 drives the bus to 0.9 and 0.1 V, so xsw1 stands off with 0.4 V across
   each gate. switch_leak_mv is the larger current into the switch pins at 1300 ns times the
   source resistance, which is read from a test leg with 0.5 V across one resistor.

A direct difference of v(a) against a leg without a switch (switch_leak_direct_mv) sits at the
voltage resolution of the solver (vntol = 10 nV), far below the figure, and this is why the
current is used. switch_inject_mv is also at that resolution when the node has settled within
50 ns (10 kohm times some 30 fF), and switch_resolution_mv prints that floor.

headroom is generated by tools/mkheadroom.py (`make decks`). It holds three copies of stage 1,
each with its own bias tree, trim_dac1 on v1 and v2, trim_dac2 at the same code on the fold
reference gate c, and stage 2 as the load. Copy a is at trim code 0 and copy b at code 15, both
with the half step off. Copy c is at code 8 with the half step on, which gives zero differential
trim current, for the max pair at its balance point. The deck must run on the schematic netlist
because it names the schematic's devices.

| figure | meaning |
|---|---|
| hm_COPY_X_DEVICE | abs(Vds) - abs(Vdsat) in mV of each device that must be saturated, and of the max-pair device that carries at least 0.9 of the other's current (both at the fold) |
| headroom_min_margin_mv | smallest margin over copies a and b at the five points, sign kept |
| maxpair_gm_id | gm/Id of the v1 device (MX1 + MX1B) in copy c at x = 0 |
| maxpair_loop_gain | RL k gm there, with RL = v(v1) / I(load) from the currents into the load of v1 (MC1 and the trim) and k the share of gm in the feedback part |

## Other command benches

signoff gives a command bench the netlist of its own cell only (the schematic, or the extraction
once the cell is drawn). The other leaf cells come from their schematic netlists in build/cells
(`make netlists`) and the standard cells from the kit. A cell found in neither fails the bench.

comp_offset measures the detector first as adc_core drives it in stage 1's search
(benches/detector_offset.sp): stage 1 as drawn, stages 2 and 3, trim_dac1 at code 8 with the half
step on, trims 2 and 3 at code 8, the three calibration switches with switch 1 on through its kit
buffer and inverter and the other two off on the bus, 25 fF of wire a bus line, the strobe line
from clk through its kit buffer, and the detector strobed by sdet. The clock comes through 50 ohm
with 0.5 ns edges and x through 50 ohm a leg at 1.1 V. The comparators, stages 4 and 5 and their
loads are left out. Operating points give stage 1's pre-fold level at x = 0 and, by a secant
search, the x of its pre-fold null and the pre-fold gain there. Two transients then ramp x: a
coarse one of 4 mV of bus difference a cycle over +-16 mV about the null, and a fine one of 0.5 mV
a cycle from 1.5 mV below the coarse ramp's last 0 to 0.5 mV above its first 1. Each starts with
one read 4 mV lower that does not count, so that every counted read follows a 0 as on a rising
ramp: the bus before a strobe still carries the previous strobe's kick, and that depends on the
previous decision. Each transient stops (ngspice's stop and resume) at the falling edge that reads
its first counted 1. detector_offset_mv is the bus difference (busb - busa) 1 ns before the
strobe, halfway between the fine ramp's last read of 0 and its first read of 1, with det read on
clk's falling edge; detector_band_mv is the distance of those two reads. detector_static_offset_mv
refers the same threshold to the static pre-fold difference that the operating points give at
that x, so it includes what the kicks of the strobes before leave on the bus. A ramp that does
not cross, or a bus difference that does not rise from read to read, fails the bench. The deck
runs at reltol 1e-4: at 1e-3, on six seeds at ss with a fine step of 0.25 mV and ramps run to
their ends, one fine ramp never read 1 and the reads turned more than once on four others (bands
up to 1.9 mV), although a sample took less than half the time.

Then the comparators and the detector alone run in one transient (benches/comp_offset.sp, cm_det
set to the pre-fold level): a coarse ramp of 2 mV a cycle over +-13 mV (14 cycles) finds each
offset, a fine one of 0.2 mV a cycle over 26 cycles gives it. The coarse ramp had 1 mV steps over
25 cycles and the fine one 31 cycles: with the shorter ramps 30 samples at ss gave the same offsets
on every comparator, and 30 at ff the same but for one copy at 0.68 V on one seed (0.7 against
0.5 mV, one fine step). A comparator that never crosses its ramp gives no figures and is named in
void_comparators. Each comparator is driven differentially through 50 ohm a leg from a ramp that
moves one step a clock cycle; the offset is halfway between the inputs of the last 0 and the first
1, each decision read on clk's falling edge as the engine reads it. The sign comparator sits at
1.1 V, three copies at 0.68, 0.98 and 1.28 V (the stage outputs' span), the detector alone at
cm_det (detector_alone_offset_mv; it draws its mismatch apart from the detector in circuit, since
the two decks hold other instances). A third, short run puts 1 mV of overdrive about each offset
for the decision times (a comparator still at 0 when the engine would read it is flagged late),
and a sixth comparator fed through 50 ohm plus 3.3 kohm a leg gives the kickback 5 ns after its
strobe.

stage1_trim reads the fold before and after the search from slow transient ramps of x (2.5 mV/us):
a dc sweep of the same circuit starts gmin stepping at every point, about 2 s a point. The search
transient releases reset 1.2 periods after its start and runs at the default reltol. At reltol
1e-4 with reset at 3.2 periods it took 2.4 times as long (one seed at ss: 12805 against 5357
accepted time points, 158 against 78 s for the same 1.25 us), and the 30 seeds at ss gave the same
codes, range flags and fold errors before and after trim in both settings (signoff sim, ss,
30 samples, drawn stage 1 as signoff extracts it, trim_dac1 at L = 17.2, both runs side by side on
one machine); the comparison was not repeated on the merged extraction or the L = 12.3 trim DAC.

stage_fold simulates two copies of stage 1, each with its own bias tree, trim_dac1 and trim_dac2
at code 8 with the half step off, and stage 2 and gate stand-ins for the comparator inputs
(nfet_01v8, W = 10, L = 1) as loads, on a slow triangle of x from -400 to +400 mV and back. The
uncorrected copy is a bench-only netlist written from SIGNOFF_NETLIST, schematic or extracted, in
which the max pair's feedback drains on f1 and f2 are moved to vss. Nothing in the product switches
the correction off. A second deck steps x from 0 to +200 mV and back with 0.5 ns edges, and
stage_delay_ns is the larger of the two delays from the 50% point of the input to that of d.

stage_fold measures the stage delay from a step 100 ns after the start. The step at 2 us, with
the deck's 0.02 ns step ceiling over the whole transient, took five sixths of the bench's time
and read 6.360 ns at tt against 6.365 ns now, with the same fold figures (signoff sim, tt). Not compared at ss or ff.

## Log messages

| message | meaning |
|---|---|
| `redefinition of .subckt sky130_fd_sc_hd__buf_1, ignored` (and buf_2, inv_1) | signoff gives each leaf cell the kit standard cells it uses, so a kit cell used by two leaf cells is defined twice in cells.spice; the definitions are the same and ngspice keeps the first |
| `output scheduled with impossible delay (-9.02e-12) at 1.002e-11` | the engine's reset values, made at Verilog time 0 and due 1 ps later, reach ngspice at its first time point (10 ps); they are applied there, once, long before the first clock edge |
| `Reducing trtol to 1 for xspice 'A' devices` | see Simulator settings |
