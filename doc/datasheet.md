# Fritfold datasheet (first cut)

6-bit, 10 MS/s Gray-code cascaded-folding analog-to-digital converter on SKY130, with start-up
calibration of its first three fold points. Every figure below names its source: "schematic"
means the xschem leaf cells netlisted with junction areas under the hand-written SPICE core,
with estimated wire loads; nothing is laid out yet and the real-number model is not built.
The figures of the locked rows are in the README's results table, made by the run it names.

## Operating conditions

| quantity | value |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| input | x = v(inp) - v(inn), +-400 mV full scale (0.8 V p-p differential), 1.1 V common mode, each leg from 50 ohm |
| conversion clock | 10 MHz, 50% duty; the converter strobes on the rising edge, the logic reads on the falling edge |
| reference current iref | 20 uA into the iref pin, **constant V/R**: a bandgap-like voltage over a res_high_po resistor of the IP's width (the benches use 1.2 V over W = 1 um, L = 182 um). The fold points and trim steps are ratios of like resistors and copies of iref, so they hold over the resistor's corners only with this kind of reference; a fixed current would move the 200 mV folds by 14% with sheet resistance |
| calibration levels | the instrument plays 0, +200 and +100 mV differential on the input, through the same 50 ohm, when ref_sel asks (1, 2, 3), within one cycle |

## Transfer

LSB = 12.5 mV; code = floor((x + 400 mV) / 12.5 mV), clipped to 0..63. Beyond full scale the
code clips at 0 or 63. The output code is binary, decoded from the six comparators' Gray bits.

## Calibration procedure and timing

After rst_n rises, the engine (rtl/fritfold_logic.sv) synchronises reset for 2 cycles, then trims
stages 1, 2 and 3 in turn:
1. asks the instrument for the stage's level (ref_sel = 1, 2, 3: 0, +200, +100 mV), routes the
   stage's pre-fold pair to the detector (cal_sel), loads trim code 8 with the half-step unit on;
2. waits 2 cycles;
3. four search steps, MSB first, one cycle each: the bit is set on clk's falling edge, the
   detector strobes on the next rising edge, det is read on the next falling edge and the bit is
   kept when det = 1; the half step makes the result round rather than truncate;
4. a search that ends at code 0 or 15 sets that stage's sticky range flag (range_flag), and
   calibration still finishes.
Then the input is released (ref_sel = 0) and cal_done rises at the 22nd falling edge after reset
release (limit 40 cycles). The half steps go off, the codes hold, and each cycle the engine
registers the comparators' decisions on the falling edge and puts out the binary code one cycle
later with valid (first valid code at the 24th falling edge).

## Blocks and currents (schematic, tt, design sums from the cells' headers)

| block | current |
|---|---|
| fold stage (each of 5) | about 475 uA |
| bias tree (with iref) | 43 to 46 uA |
| trim DACs | 2.1 uA (stage 1), about 5 uA (stages 2, 3) |
| comparators | 12 to 17 uA each at 10 MHz, most of it the preamplifier (sign comparator, comp_offset bench, ss to ff) |
| detector | 5 to 13 uA at 10 MHz while calibrating |

The analog total is row 5 (adc_power) in the README: 4.65 mW at tt on the schematic in the last
whole run that printed it. The calibration logic is not in that netlist; the stock flow's
report_power on the routed logic, with default switching activities and the 100 ns clock, gives
73 uW at its slow Liberty corner and 103 uW at its fast one (logic_flow, logic_power_slow_uw and
logic_power_fast_uw). The total is then about 4.75 mW at tt, within the 5 mW limit by 0.25 mW.

## Not characterised yet

Noise (ngspice transients are silent; an estimate from .noise is still to be made), the
real-number model's linearity (rows 6 and 7), and the 20 MS/s stretch row
beyond what the README's table shows. signoff/pending lists every open row.
