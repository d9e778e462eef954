# Converter benches

The converter benches simulate the whole core (spice/adc_core.spice, about 800 kit MOSFETs) with
the calibration engine co-simulated in Icarus through d_cosim (benches/adc_fixture.inc). The
instrument drives the input through 50 ohm a leg, makes iref as 1.2 V over a kit res_high_po, and
plays the three calibration levels when the engine's ref_sel asks.

## Calibration once, then segments

A ramp deck (adc_cal, adc_ramp, adc_ramp_20m, adc_sine) runs the calibration only: reset is
released 3.2 periods after the start, the engine searches the trims of stages 1 to 3, and the
transient stops where cal_done rises (`stop when`, benches/adc_cal_run.inc). The deck writes
cal.dat with the trim, half-step and switch lines at the core's pins.

The deck's post, fritfold/ramp_segments.py, reads the trim codes at the end of cal.dat and
converts the record in segments run side by side, four or eight (`--jobs`). A segment is the same core
and instrument under signoff's header and cells for the run (run.sp up to its cells, and the
parameters signoff restates after the deck), with the engine image benches/engine_loaded.sv. That
image is the product's engine with cal_done held high and the trim lines driven with the codes
found, so the decode path, the kit cells on every digital line and the trim DACs are those of the
product. The segment releases reset at 0.2 periods, takes its first conversion on the fourth
rising edge, and reads each code two rising edges after its strobe.

| bench | record | segments | conversions a segment |
|---|---|---|---|
| adc_cal | 64-step ramp, 1 LSB, from 0.5 LSB above -400 mV | 4 | 16 |
| adc_ramp | 128-step ramp, 0.5 LSB, from 0.25 LSB above -400 mV | 8 | 16 |
| adc_ramp_20m | as adc_ramp, 50 ns period | 8 | 16 |
| adc_ramp_quarter | 256-step ramp, 0.25 LSB, from 0.125 LSB above -400 mV (`make quarter`, ss) | 4 | 64 |
| adc_sine | 64 conversions of a 390 mV, 1.09375 MHz sine (7 periods) | 4 | 16 |

Each post prints its wall times: calibration_wall_s (the deck), segments_wall_s,
segments_serial_s (the segments' times added, as on one core) and wall_s. The codes go to
ramp_codes.txt in the run folder (input in mV, code, ideal code); `make main` names the file.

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

## Other command benches

comp_offset finds stage 1's pre-fold level at x = 0 from an operating point of the drawn stage
(benches/prefold_level.sp), then runs the comparators and the detector alone in one transient
(benches/comp_offset.sp, cm_det set to that level): a coarse ramp of 2 mV a cycle over +-13 mV
(14 cycles) finds each offset, a fine one of 0.2 mV a cycle over 26 cycles gives it. The coarse
ramp had 1 mV steps over 25 cycles and the fine one 31 cycles: with the shorter ramps 30 samples
at ss gave the same offsets on every comparator, and 30 at ff the same but for one copy at 0.68 V
on one seed (0.7 against 0.5 mV, one fine step); a sample took 26 to 30 s instead of 42 with other
runs beside it. With stage 1 inside the comparators' transient a sample took three times as long. A comparator that never crosses its ramp gives no figures and is
named in void_comparators. Each comparator is driven differentially through 50 ohm a leg from a
ramp that moves one step a clock cycle; the offset is halfway between the inputs of the last 0 and
the first 1, each decision read on clk's falling edge as the engine reads it. The sign comparator
sits at 1.1 V, three copies at 0.68, 0.98 and 1.28 V (the stage outputs' span), the detector at
cm_det. A third, short run puts 1 mV of overdrive about each offset for the decision times (a
comparator still at 0 when the engine would read it is flagged late), and a sixth comparator fed
through 50 ohm plus 3.3 kohm a leg gives the kickback 5 ns after its strobe.

stage1_trim reads the fold before and after the search from slow transient ramps of x (2.5 mV/us):
a dc sweep of the same circuit starts gmin stepping at every point, about 2 s a point. The search
transient releases reset 1.2 periods after its start and runs at the default reltol. At reltol
1e-4 with reset at 3.2 periods it took 2.4 times as long (one seed at ss: 12805 against 5357
accepted time points, 158 against 78 s for the same 1.25 us), and the 30 seeds at ss gave the same
codes, range flags and fold errors before and after trim in both settings (signoff sim, ss,
30 samples, drawn stage 1 as signoff extracts it, trim_dac1 at L = 17.2, both runs side by side on
one machine); the comparison was not repeated on the merged extraction or the L = 12.3 trim DAC.

stage_fold measures the stage delay from a step 100 ns after the start. The step at 2 us, with
the deck's 0.02 ns step ceiling over the whole transient, took five sixths of the bench's time
and read 6.360 ns at tt against 6.365 ns now, with the same fold figures (signoff sim, tt). Not compared at ss or ff.

## Log messages

| message | meaning |
|---|---|
| `redefinition of .subckt sky130_fd_sc_hd__buf_1, ignored` (and buf_2, inv_1) | signoff gives each leaf cell the kit standard cells it uses, so a kit cell used by two leaf cells is defined twice in cells.spice; the definitions are the same and ngspice keeps the first |
| `output scheduled with impossible delay (-9.02e-12) at 1.002e-11` | the engine's reset values, made at Verilog time 0 and due 1 ps later, reach ngspice at its first time point (10 ps); they are applied there, once, long before the first clock edge |
| `Reducing trtol to 1 for xspice 'A' devices` | see Simulator settings |
