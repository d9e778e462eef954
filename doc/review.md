# Review record

Two reviews were held on the plan before any circuit existed. This table names, for each
finding, the test or run that shows it closed, and its state now. "Open" rows stand in
signoff/pending too. States are as of the last commit that changed this file; the run that
gave each figure is named beside it.

## First review (R1 to R9)

| finding | check that closes it | state |
|---|---|---|
| R1 bits see the input at different times | `chain_timing` bench (stage delays and strobe tap delays on the loaded core); row 7 with measured delays in the model | open: chain_timing at tt, on the revision before the comparator preamplifiers and the I1 = 100 uA stage, gave 5.9 ns taps against 3.2 to 7.4 ns stages, residual skew 2.7 ns, over the 1 ns budget; not re-run since (the preamplifier adds a pole near 5 ns on every bit alike); ss and ff not run; the model (row 7) is not built |
| R2 absolute fold references against ratio gains | every bench makes iref as a kit res_high_po's current at a fixed voltage (benches/adc_fixture.inc, fritfold/stage_fold.py, fritfold/stage1_trim.py); rows 1 and 6 at ss and ff | partly closed: iref is V/R in every bench; row 1 runs at every corner (figures in the README); row 6 needs the model |
| R3 trims 2 and 3 on the wrong node, too little range | trims 2 and 3 inject into the previous stage's out/fref (spice/adc_core.spice); range and step from a scratch trim deck (doc/stage.md); row 6 DNL | open: the node is right by construction; at tt the stage 2/3 trims step 4.33 mV (stage 2 needs <= 3.4) with +31.6/-33.4 mV range, measured before the last stage revision; no configuration bench measures them yet; row 6 needs the model |
| R4 decisions read on the edge that makes them | the engine reads g and det on clk's falling edge (rtl/fritfold_logic.sv; tests/test_logic.py falling-edge case); row 1 in the transient | closed in the logic's tests; row 1 runs the engine co-simulated |
| R5 the search truncates | half-step unit in trim_dac, on during the search and acting against the code's growth so the result rounds (cells/trim_dac1.sch, cells/trim_dac2.sch); rounding case in tests/test_logic.py; row 3 prints before and after | partly closed: built, tested in the logic; row 3's figure is in the README |
| R6 the stage does not fit in 1.62 V | folded stage (PMOS splitters over loads to vss, PMOS max pair); doc/headroom.md table; `headroom` bench at ss and ff | open: the headroom bench ran on an earlier revision of the stage and found devices under the 100 mV rule at +-500 mV at ss and ff (doc/headroom.md); not re-run on the last revision |
| R7 the detector's common mode | PMOS-input detector (cells/detector.sch); `detector_offset` row at its own common mode, every corner, 30 seeds | open again: the offset row meets at 0.5 V, but since the I1 = 100 uA stage revision the pre-fold mid level is about 0.635 V (0.69 V on one seed at ss), where the detector decided wrong on that seed (doc/failures.md); row 3 shows it |
| R8 strong inversion defeats the correction | max pair in weak inversion (cells/fold_stage1.sch, cells/fold_stage.sch); `headroom` prints its gm/Id; row 4 at every corner | open: gm/Id 14.5 to 18.4 on an earlier revision (moderate inversion); row 4 in the README |
| R9 a trim at its end code passes silently | sticky range flag in the logic (rtl/fritfold_logic.sv); beyond-range case in tests/test_logic.py | closed in the logic's tests |

## Second review (cases 1 to 4)

Found by reading the plan and the specification; the shortest check of each was run here as
named.

| case | what it says, briefly | check run | state |
|---|---|---|---|
| 1 | A shared 2% low stage gain, with trims 2 and 3 correcting offsets only, narrows the bins beside 0 and +-200 mV to DNL -0.53 LSB, leaving little room for offsets in row 6. | tests/test_chain_cases.py::test_shared_gain_error_costs_half_an_lsb (static chain equations, fritfold/chain.py): DNL -0.525 LSB beside zero; the case holds for the plan | open: the stage gain tolerance is to be derived from row 6 (about +-0.5% against the fold reference at every corner) and checked from measured stage gains before layout; the stage's measured gains are in doc/stage.md; listed in signoff/pending |
| 2 | Calibrating only at positive levels lets stage 1's fold error move the thresholds below zero by twice that error, so the bin below zero is 1 LSB + x_c - 2 x_f, not 1 LSB +- (x_c - x_f). | tests/test_chain_cases.py::test_stage1_fold_error_doubles_below_zero: x_f = +4.2 mV, CMP1 at -2 mV gives a 2.1 mV bin, DNL -0.83 LSB; the case holds | open: budget rule written into doc/model.md; the detector, max-pair and CMP1 offsets must hold row 6 over 30 seeds with it; listed in signoff/pending |
| 3 | Comparator kickback arrives at the next comparator through the stage just as it strobes (about 3 ns later); the 1 mV-after-5 ns limit does not bound that error. | the loaded core, `core_kick` bench (benches/core_kick.sp, fritfold/core_kick.py): u_k at strobe k less u_k before the cycle's edge, input held, referred to x; `signoff sim signoff/fritfold.toml core_kick --corner tt`. The case held, far larger than estimated: before the comparator preamplifiers a scratch transient of the same core read up to 0.15 V_R at comparator 3 (15 mV at x) and the ramp at tt missed 6 codes | still open (and listed): fixed at the cause with a cascoded preamplifier in each comparator (cells/comparator.sch, doc/failures.md); core_kick at tt now 3.0 mV at x at most (comparator 3), 2.0 at comparator 2; ss and ff not run; not yet in the model (doc/model.md) |
| 4 | A model stage with delay but no bandwidth passes SNDR rows with stages that are too slow. | not run: the model is not built | not built yet: the rule (a pole after each fold at the measured bandwidth, compared with the transistor chain on a short 1 MHz sine) is in doc/model.md; listed in signoff/pending |
