Design review
=============

Faults found in the plan (R1 to R9), in the budgets (cases 1 to 4), in the first landed
design (L1 to L8), in the second (L9 to L13) and later (L14, L15). Severity: *high* breaks a locked row, *medium* breaks a row at some corner or
seed, *low* costs margin or time. The state of each row is that of the run named in the last
column; open items also stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run, and state
   * - R1
     - All comparators strobing together: g6 sees the input 16 ns after g1, a 1 MHz full-scale
       sine moves 3.2 LSB in that time.
     - high
     - Comparator k strobes (k - 1) stage delays after comparator 1 (strobe_delay, biased from
       the tree).
     - chain_timing (taps against stage delays) and adc_sine (`make sine`, transistors at tt).
       Open: residual skew 4.7 ns at tt, 3.9 at ss, 11.1 at ff, up to 16.9 at the crossed
       corners; the taps move as R x C x vdd, the stages far less (doc/crossings.md); see L7.
   * - R2
     - A fixed reference current times a poly resistor moves every fold with sheet resistance
       (200 mV fold at 228 mV at ss).
     - high
     - iref is constant V/R; folds, trim units and gains are ratios.
     - Every bench builds iref from a kit res_high_po; row 1 at ss and ff in the whole run.
       Closed by construction; row 6 on the model is open for other causes (case 1).
   * - R3
     - Trims 2 and 3 on the wrong node, with too little range.
     - high
     - Trims 2 and 3 move the previous stage's output pair, which comparator k reads: their
       current enters that stage's fold reference gate c (about 85 kohm), so fref moves and out
       does not; range at least +-24 mV (stage 2) and +-30 mV (stage 3), steps at most 3.4 and
       4.2 mV. (First cut: into out/fref, whose follower impedance gave -7.4 / +6.5 mV.)
     - stage_gain (project rows trim2_reach, trim2_step; trim 3 printed) at tt, ss and ff:
       trim 2 steps 3.36 to 3.40 mV, 25.2 to 25.5 mV about the DAC's centre, -27.3 / +23.7 mV
       from code 8 (row trim2_reach, from code 8, open: 7 steps of at most 3.4 mV reach 23.8);
       trim 3 steps 4.01 to 4.19 mV, 30.1 to 31.4 mV about its centre. adc_cal finds trims 7, 10,
       11 at ss (was 7, 15, 15). At the crossed corners the steps follow the narrow RC's resistor
       corner (signoff/pending trim_range_rc_corner).
       Trim 1 (a revised budget): unit at L = 12.3, step 2.27 mV at x against the plan's 1.6 mV,
       for a reach of about +16 / -18 mV, since the untrimmed fold error reads sigma 8.6 mV at ss
       against the planned 3 mV; the rounding residual grows to +-1.15 mV (stage1_trim at ss,
       30 seeds; signoff/pending trim1_step).
   * - R4
     - Decisions read on the edge that makes them.
     - high
     - The engine reads g and det on clk's falling edge.
     - tests/test_logic.py (falling edge) and the planted fault logic_rising_edge_read;
       logic_flow with g and det arriving 46 ns after the rise: setup slack 1.491 ns. Closed.
   * - R5
     - The set-and-keep search truncates (mean residual half a step).
     - medium
     - Half-step unit on during the search, off after it.
     - tests/test_logic.py rounding case; row 3 prints the error before and after the trim.
       Closed in the logic.
   * - R6
     - The stage does not fit in 1.62 V with NMOS splitting and loads to vdd.
     - high
     - Folded stage: PMOS splitting devices over loads to vss, PMOS max pair.
     - headroom bench at ss and ff on the present stage (doc/headroom.md, schematic, seed 1):
       smallest margin 0.45 mV at ss (MC1/MC2 at +-500 mV over-range), 61.5 mV at ff, against
       100 mV; with trims 2 and 3 on c and the deck's device list brought up to the schematic,
       -4.8 mV at ss (MC2 at +500 mV, both trims at code 0), 64.0 mV at tt, 61.5 mV at ff. Open.
   * - R7
     - The detector reads the pre-fold level, where an NMOS-input strongARM fails.
     - high
     - PMOS-input detector, its pair lvt for gate drive at ss; its offset row at its own common
       mode.
     - comp_offset (detector_offset) with the detector at stage 1's pre-fold level from an
       operating point of the drawn stage 1 (see L2). Met at tt, ss and ff.
   * - R8
     - In strong inversion the exact correction needs loop gain 0.83, over the 0.8 ceiling.
     - medium
     - Max pair in weak or moderate inversion at every corner.
     - Row 4 at every corner; stage_gain prints the loop gain (see L5).
   * - R9
     - A trim at its end code passes silently.
     - medium
     - Sticky range flag per stage.
     - tests/test_logic.py beyond-range case. Closed in the logic.
   * - Case 1
     - A shared 2% low stage gain narrows the bins beside 0 and +-200 mV to DNL -0.53 LSB.
     - high
     - Stage gains held within +-0.5% of 2 at every corner (see L4).
     - tests/test_chain_cases.py; stage_gain at tt, ss and ff; the model (`model`, all corners
       and 30 seeds at ss, with tools/model_whatif.py; doc/model.md, budget rules): about 0.3 LSB
       of DNL a percent, the optimum moving with the corner, so +-0.5% holds as the tolerance.
       Open: the measured gains give DNL 1.03 LSB at ss and two missing codes at ff nominal, and
       with the stages' output levels over seeds row 6's DNL reads 0.56 to 2.81 LSB at ss.
   * - Case 2
     - Stage 1's fold error moves the thresholds below zero by twice its value.
     - medium
     - Budget rule in doc/model.md; row 6 over 30 seeds.
     - The model over 30 seeds at ss: codes 31 and 32 within 0.43 LSB of each other where trim 1
       reaches the fold; on seed 10 (fold +20.8 mV, beyond the trim's reach) +0.06 against +0.63.
       Open with row 6 (case 1, L8).
   * - Case 3
     - A comparator's kickback reaches the next comparator through the stage as it strobes.
     - high
     - Cascoded preamplifier in each comparator.
     - core_kick (loaded core, merged extraction of stage 1): at most 3.45 mV at x at tt,
       0.89 mV at ss and 5.71 mV at ff (bit 5); 13.15 mV at tt without the comparator filters.
       With trims 2 and 3 on c: 3.08, 1.01 and 5.34 mV (324 to 327 s a corner). The model carries
       each comparator's kick from its step run (up to 8.1 mV at comparator 6's input at tt);
       zeroed, row 7 reads 30.79 dB against 30.40. With the kick cured inside the comparator
       and comp_filter gone (L10): 0.41, 0.46 and 0.68 mV at tt, ss and ff. Closed.
   * - Case 4
     - A model stage with delay but no bandwidth passes SNDR rows with stages too slow.
     - medium
     - A pole after each fold at the measured bandwidth, compared with the transistor sine.
     - adc_sine (`make sine`, tt, 64 conversions at 1.09 MHz): the model on the same instants
       with that run's parameters reads 29.15 dB, the transistors 29.81 dB, an ideal quantizer
       38.05 dB; with the stages at 3 ns and the taps following them the model reads 35.36 dB.
       Closed.
   * - L1
     - adc_cal, adc_ramp and adc_ramp_20m ran out of 30 minutes on a busy machine.
     - high
     - Calibrate once and convert the ramp in segments with the codes found loaded, side by
       side (doc/benches.md); trtol kept at 1 after 7 gave wrong codes.
     - Whole run of 38275eb on a clean clone (52 minutes): adc_cal 1265 to 1291 s, adc_ramp
       1615 s of 1800 (now eight segments), missing codes 0, row 1 1 LSB at tt and ss, 2 at ff.
       Stage 1 simulated with its parallel fingers merged (doc/benches.md, same codes, a segment
       in half the time): `make signoff` 37.5 minutes, adc_cal 1251 to 1272 s, adc_ramp 1262 s.
       comp_offset's ramps shortened (same offsets): whole run of b29a682 on a clean clone 33
       minutes, adc_cal 1052 to 1186 s, adc_ramp 1129 s (4a78867: 35 minutes). Open on one core, and over
       the 30-minute aim (signoff/pending ci_time).
   * - L2
     - The detector was measured at 0.5 V while stage 1's pre-fold level is 0.635 to 0.644 V.
     - high
     - Detector measured at the level the stage makes at each corner; seeds 1 and 11
       reproduced inside stage1_trim: above about 0.67 V at ss the pfet_01v8 pair did not
       decide within clk's high phase. The pair is now pfet_01v8_lvt.
     - comp_offset (the detector alone at the level of the drawn stage 1), 30 seeds at tt, ss
       and ff: detector offset sigma 1.49, 1.50 and 1.51 mV at 0.56 to 0.73 V, every seed
       decides in under 2.4 ns. stage1_trim at ss, 30 seeds: row 3
       read -5.03 to +3.66 mV, seed 4 beyond the trim's reach; with trim_dac1's reach widened
       (R3) it reads -2.85 to +3.60 mV (met). The detector in circuit is L14.
   * - L3
     - Bit comparators measured at 1.1 V only; stage outputs span 0.68 to 1.28 V.
     - medium
     - Offset and decision time over the span at ss and ff, 30 seeds; the preamplifier's tail
       from the bias tree, so its current does not follow the common mode.
     - comp_offset at 0.68, 0.98 and 1.28 V, 30 seeds at tt, ss and ff: with the preamplifier's
       resistor tail 3.5 mV sigma at 0.68 V and ff (limit 2 mV); with its tail from the bias tree
       (MAT) 1.25 mV there, 0.93 at ss, 0.97 at tt, at most 1.25 mV elsewhere. Closed.
   * - L4
     - Stage 1's slope 0.694 at ff (0.754 at ss): the winning max-pair device has 132 mV of
       source-drain at +400 mV.
     - high
     - Room for the winning device at ff; gains printed at every corner.
     - stage_gain at tt, ss and ff: the winner keeps 280 mV of Vsd at ff, row 1 reads 1 LSB at
       tt, ss and ff (schematic); stage gains +-1.6% (stage 1) and +-3% (stage 2) after three
       attempts, the rest in the V-I. Open against +-0.5%. Row 1 on the drawn stage 1 read 2 LSB
       at ff until the bit comparators' tails came from the bias tree; the whole run of b977273
       reads 1 LSB at tt, ss and ff.
   * - L5
     - Max-cell loop gain 0.89 at ss, 0.915 with stage 2's trim at code 15, unmeasured.
     - medium
     - Loop gain printed at every corner at both end codes.
     - stage_gain, project row maxcell_loop_gain, drawn stage 1: 0.743 at tt, 0.747 at ss, 0.681
       at ff (whole run of 652a3bd). Row 4 over 30 seeds at ss (project rows
       maxcell_hysteresis_seeds and maxcell_error_seeds, drawn stage 1 merged): hysteresis 0.90
       to 1.87 mV, corrected error 0.28 to 5.74 mV (signoff sim at ss). With trims 2 and 3 on c
       the trim current no longer joins the max pair's tail, and the loop gain reads 0.698, 0.699
       and 0.642 at tt, ss and ff, the same at both end codes; row 4 at ff 5.84 mV (was 4.71), over
       30 seeds at ss up to 6.95 mV and hysteresis up to 1.91 mV (whole run of 7953c10). Closed.
   * - L6
     - The trim bench searched with `alter` and fresh operating points.
     - medium
     - One clocked transient a seed, the engine co-simulated, trims switched on the falling
       edge through kit cells.
     - stage1_trim: the engine co-simulated, trims through kit cells, stage 1 loaded as in the
       core. Closed; what it shows is under L2.
   * - L7
     - A full-scale 1.09 MHz sine reads 29.4 dB against 38.05 dB for an ideal quantizer.
     - high
     - Strobe taps that track the stage delay over corners; comp_filter removed if no longer
       needed. Bit by bit the sine is lost to the chain's bandwidth: the loaded stages take 5.2
       to 8.5 ns against the plan's 3 (doc/failures.md); comp_filter is gone since (L10), and
       the stages' speed is L9 and L11.
     - adc_sine (`make sine`) at tt: 30.12 dB against 38.05 dB, bit 6 wrong on 21 of 64
       conversions at any common delay; 29.81 dB with trims 2 and 3 on c (498 s). Open: one attempt (a filter of a quarter the
       load, taps realigned) read 28.57 dB.
   * - L8
     - A 1-LSB ramp at ss off row 1's offset misses 7 codes.
     - high
     - At its causes (L2, L4, L5, cases 1 and 2).
     - adc_ramp_quarter (`make quarter`: 256 conversions at quarter-LSB steps, ss, drawn stage 1):
       after the L4 fix, no missing codes, largest error 2 LSB (4 conversions) near x = 0 and at
       both ends, with trims 2 and 3 at code 15; with trims 2 and 3 on c (trims 7, 10, 11, inside
       their range), no missing codes and 2 LSB on 2 conversions, at x = -226.6 and -26.6 mV
       (codes 15 and 31 for 13 and 29), beside stage 2's fold and stage 1's; 1157 s. Two short
       segments with the stage outputs saved put it in the stages' static transfer (stage 5's
       input +0.45 against -0.06; doc/failures.md), not the comparators or timing. Open with
       case 1 and L4.
   * - L9
     - The 1 MHz sine's loss is bandwidth turned into offset by the folds, not strobe skew: a
       pole rounds each corner of a folded output by about 0.69 x slope x tau, and the next fold
       rectifies it into a DC shift that doubles at every later stage.
     - high
     - The loaded stage's time constant as the budget, 3 ns at every corner and distance from
       the fold; taps second (L12).
     - stage_tau (project row stage_tau, stage 1 as extracted, comp_filter gone): 2.95 to
       25.82 ns at tt, up to 26.89 at ss and 25.72 at ff, stage 1 near its fold the slowest;
       534 to 607 s a corner in CI. adc_sine (`make sine`) at tt without comp_filter: 31.92 dB
       against 38.05 (29.81 with the filters), the model 28.80 dB on the same instants. Open:
       attempt 1 recorded in doc/failures.md (signoff/pending).
   * - L10
     - comp_filter adds a pole of about 5.8 ns before each comparator and loads every stage
       output; it was there because the strongARM's kick leaked through the preamplifier.
     - high
     - The path shown and cured inside the comparator, then comp_filter removed. core_kick saves
       pp, pn and the cascodes' drain-source voltage through the strobe edge: with M2, M3 at
       W=16 L=1 the strobe pulled pp 0.66 V down at tt and MK left saturation (doc/failures.md).
       M2, M3 now W=4 L=0.5 behind the preamplifier's gain; the strobe line on a bias of its own
       (its gate charge had moved every stage's bias).
     - core_kick (project row core_kick_x, loaded core, stage 1 as extracted, no comp_filter):
       0.41, 0.46 and 0.68 mV at x at tt, ss and ff (W=2 L=0.5: 0.28, 0.45, 0.31; W=4 L=1:
       0.57, 0.51, 1.26), 259 to 314 s a corner. comp_offset over 30
       seeds: sign comparator 1.17, 1.05 and 1.64 mV sigma, detector 1.49, 1.51 and 1.44 mV
       (W=2 L=0.5 read 1.93 mV at ff; doc/comparator.md). At the crossings core_kick reads 0.24,
       0.13 and 0.68 mV, and at ff_1v62 the sign comparator 1.33 mV (doc/crossings.md). Closed.
   * - L11
     - A stage's delay depends on its distance from its fold: near it the max cell's positive
       feedback slows the pre-fold pole by up to 1 / (1 - L); chain_timing's one step mixed the
       two.
     - medium
     - Each stage's step response at 0.5, 1, 2 and at least 5 LSB from its own fold, both
       sides, at tt, ss and ff.
     - stage_tau at tt: stage 1 7.49 to 25.82 ns (0.5 LSB the slowest), stage 2 3.99 to 9.19,
       stage 3 2.95 to 10.77, stage 4 3.58 to 6.14, stage 5 3.08 to 5.49. Stage 1 at 5 LSB:
       pre-fold 3.6 ns, m 3.2 ns more (289 fF of wiring in the extraction), out 0.6 ns, fref's
       tail 3.6 ns. Open with L9; the model does not yet take tau as a function of distance.
   * - L12
     - The strobe taps follow R x C_MIM x vdd; the stages do not (spacing 5.86 / 8.13 / 4.80 ns
       at tt / ss / ff).
     - high
     - A tap that is a replica of the stage's dominant node, fired at a V/R level.
     - tap_delay at tt with the line's own bias: 5.74 to 5.85 ns. Open: not yet built
       (signoff/pending r1_strobe_skew).
   * - L13
     - The model's stage pole would be fitted to one step and one sine, not measured.
     - medium
     - The model's time constants from L11's steps at each corner through the `model` bench;
       the agreement limit with the transistor sine fixed before the comparison; transistor
       sines at ss and ff.
     - `model`: one pole a stage fitted to one 1 mV step at +137 mV (5.8, 3.9, 3.7, 3.8, 3.0 ns
       at tt), the comparator's pole now its preamplifier's (pp - pn, 0.5 to 1.1 ns). Open.
   * - L14
     - Through cal_switch the detector read 3.6 mV offset sigma at ss: its strobe kick flows
       through the switches' mismatched 9.7 kohm.
     - high
     - Switch devices W=8.4 (730 ohm at ss).
     - comp_offset: 1.20, 1.35, 1.02 mV at tt, ss, ff. Closed.
   * - L15
     - rst_n 1 us after a 10 ns supply ramp: trims 2, 3 end at 15 and 0 (ss).
     - high
     - Datasheet: rst_n at least 20 us after vdd and iref.
     - adc_startup: settled in 9.6 to 11.3 us; steady codes at 20 us, six corners. Closed.
