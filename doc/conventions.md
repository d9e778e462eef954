# Design conventions shared by the blocks

These hold between blocks; each leaf cell's source says its own sizes and reasons.

## Leaf cells
A leaf cell's source is its xschem schematic `cells/NAME.sch`, drawn with the kit's symbols, with
the reason for each device's size written beside the device. `cells/NAME.sym` is its symbol, so the
cell can be placed in another schematic. `make netlists` netlists every schematic with xschem into
`build/cells/NAME.spice`, which signoff simulates. Cells that differ only in values are separate
schematics (fold_stage1 and fold_stage differ in RE, trim_dac2 and trim_dac3 in the unit fraction).
The SPICE levels above the leaf cells place them by port order, so a schematic's pins keep the
order of its symbol.

## Supplies and levels
vdd 1.62 to 1.98 V, vss 0. Digital lines are 0 / vdd and come from kit standard cells
(sky130_fd_sc_hd). The input common mode is 1.1 V; x = v(inp) - v(inn), full scale +-400 mV.

## Bias lines (bias_tree outputs)
iref (20 uA) flows into the bias tree's `iref` pin and is copied by ratio only:
- `vbn`: gate of the NMOS unit nfet_01v8 W=1 L=2 (source on vss), 5 uA per unit.
- `vbp`: gate of the PMOS unit pfet_01v8 W=4 L=2 (source on vdd), 5 uA per unit.
- `vbnc`, `vbpc`: cascode gates for the units above (cascode devices as bias_tree states).
A block takes m units as m separate devices where they must match, or one device of m times
the width where a single current is meant.

## Stage signal convention
Stage k output pair (out, fref), d = out - fref = V_R u with V_R = 150 mV; stage k+1's input is
(inp, inn) = (out, fref) of stage k, swapped where a stage inverts. Pre-fold nodes v1, v2 swing
+-2 V_R about their mid level (about 0.1 to 0.9 V).
