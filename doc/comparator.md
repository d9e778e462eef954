# Comparator, detector, calibration switch and strobe line: design notes

Sources: the schematics `cells/comparator.sch`, `cells/detector.sch`, `cells/cal_switch.sch` and
`cells/strobe_delay.sch`, each with its symbol; the reason for each
device's size is written beside it, and in full in the device tables below. Benches
comp_offset (fritfold/comp_offset.py: benches/detector_offset.sp, then benches/comp_offset.sp) and
`benches/tap_delay.sp` (strobe line alone). Figures are from the schematic (xschem netlist,
junction areas from the kit symbols) except where a run on the drawn stage 1 is named.

## Ports

- `comparator inp inn clk vbn q qb vdd vss`: resistor-loaded NMOS preamplifier with its tail from
  the bias tree (vbn), then an NMOS-input strongARM. clk high evaluates, clk low resets;
  q = 1 when v(inp) > v(inn), held through clk's low phase by a NAND SR latch. clk, q, qb are 0/vdd.
- `detector inp inn clk q qb vdd vss`: PMOS-input strongARM for stage 1's pre-fold common mode
  (0.56 to 0.73 V over seeds and corners); same sense and timing; NOR SR latch (its internal nodes
  reset to vss).
- `cal_switch a b en enb outp outn vdd vss`: transmission gates a to outp, b to outn, on at en = 1.
- `strobe_delay clk vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd vss`: s_k rises (k - 1) segment delays after
  s1; sdet beside s1. The side of the timing capacitors (4.15 um) sets the segment delay.

## Preamplifier against kickback (revision)

A strongARM straight on a stage output (through the 10 kohm + 0.25 pF filter of comp_filter)
moved that output by about 100 mV common mode and 30 mV differential at its strobe: the filter's
capacitor sits across the inputs and holds only the differential kick, and the common-mode kick
(the pair's channel forming as its tail falls) went through the filter's resistors to the stage,
where out and fref turned part of it into a differential error that the next comparators read
(doc/failures.md). Each comparator now has a preamplifier: pair MA1, MA2 (nfet_01v8 W=32 L=1,
32 um2 a side), cascodes MK1, MK2 with their gates on vdd, loads RA1, RA2 (res_high_po, about
45 kohm), tail MAT (2.5 tree units from vbn, 12.5 uA; at first a resistor, see below). Its input
devices never switch; the strongARM's kick lands on the loads, and the cascodes keep it off the
pair's drains. Gain about 6, the same on every bit; its pole was near 5 ns into the first
strongARM pair (16 um2 a side) and is about 1 ns into M2, M3 at 2 um2 (`model`: 0.5 to 1.1 ns at tt).

A first decision after a pause has another offset: with the clock stopped, the strongARM's tail
creeps up through the pair for longer than a reset phase (about 1 mV at one seed of 30 at tt).
In the converter the clock never stops; the comp_offset bench times the decision after two
clocked strobes. A tail reset switch to vdd removed the effect but moved that seed's offset from
-2.9 to -4.5 mV, and was dropped.

Figures, `signoff sim signoff/fritfold.toml comp_offset --corner C --samples 30` (schematic, 30
seeds each, M2, M3 at W=4 L=0.5; about 5 minutes a corner, 8 at a time):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| sign comparator offset sigma, mV (1.1 V) | 1.17 | 1.05 | 1.64 | <= 2 |
| bit comparator offset sigma at 0.68 / 0.98 / 1.28 V, mV | 1.66 / 1.16 / 1.07 | 1.57 / 1.06 / 1.06 | 1.94 / 1.55 / 1.21 | |
| detector offset sigma in circuit, mV (stage 1's pre-fold pair through its switch; row detector_offset) | 1.20 | 1.35 | 1.02 | <= 2 |
| detector offset sigma alone, mV (50 ohm at stage 1's pre-fold level) | 1.44 | 1.46 | 1.44 | |
| sign comparator supply, uA (10 MHz) | 15.6 | 14.6 | 16.7 | <= 20 |
| kickback 5 ns after the strobe, mV (3.3 kohm source) | 0.03 | 0.04 | 0.03 | <= 1 |
| decision time at 1 mV overdrive, ns (sign; bit at 0.68 V) | 0.67; 0.74 | 1.61; 1.96 | 0.44; 0.53 | <= 10 at ss |

(Largest of the 30 seeds for supply, kickback and decision time.) With M2, M3 at W=16 L=1 nf=8
the same bench read 1.00 mV sign sigma at tt and 0.97 mV at 0.68 V; at W=2 L=0.5, 1.45 and 2.22 mV
at tt and 1.93 and 2.63 mV at ff; at W=4 L=1, 1.06 and 1.32 mV at tt. With a 16 um2 pair the
sign comparator read 1.86 mV sigma at tt with 30 kohm loads and 1.66 mV with 45 kohm; the 32 um2
pair took it to 1.36 mV (M2, M3 at 16 um2).

### The kick at the strobe, in the core

core_kick (`signoff sim signoff/fritfold.toml core_kick --corner C`, the loaded core with stage 1
as extracted, no comp_filter, the strobe line on its own bias; 259 to 314 s a corner) saves pp, pn,
xa and xb of every comparator. The strobe's tail swing reaches pp and pn through M2, M3's gate capacitance; while pp
or pn stays above xa or xb, MK1 and MK2 hold the pair's drains and the kick stays off the inputs.
Least drain-source voltage of MK1, MK2 from 0.5 ns before to 5 ns after a strobe, and the kick at
x (project row core_kick_x, at most 1 mV):

| M2, M3 | kick at x, tt / ss / ff, mV | MK least Vds, tt / ss / ff, V |
|---|---|---|
| W=16 L=1 nf=8 (scratch comparator, 3.3 kohm sources, seed 1) | 0.79 (differential) at tt, 2.1 at ff | -0.01 / - / -0.14 |
| W=4 L=1 | 0.57 / 0.51 / 1.26 | -0.20 / -0.02 / -0.29 |
| W=4 L=0.5 (drawn) | 0.41 / 0.46 / 0.68 | -0.10 / 0.07 / -0.28 |
| W=4 L=0.5, vbps from the cascoded diode | 0.39 / 0.46 / 0.76 | -0.10 / 0.07 / -0.28 |
| W=2 L=0.5 | 0.28 / 0.45 / 0.31 | 0.08 / 0.18 / -0.08 |

The rows at W=4 L=1 and W=2 L=0.5 had vbps from the cascoded diode as well (doc/failures.md, the
strobe line's cascoded diode). The least Vds is comparator 1's at full scale (400 mV of overdrive); comparators 2 to 6 keep
-0.07 V or more at ff (W=4 L=0.5), and 0.4 to 0.6 V between strobes.

## Choices

- Each strongARM output drives a kit buffer before its latch gate. A latch gate's input load depends
  on the latch state; driven straight, it made the previous decision win (strong hysteresis, see
  doc/failures.md). The buffers see an input that is at the reset level every cycle.
- Offset: the preamplifier pair MA1, MA2 (32 um2 a side) sets it, and the strongARM behind it
  counts a sixth. The kit's Vt mismatch coefficient is 3.4 mV um for nfet_01v8 against 5.5 mV um
  for nfet_01v8_lvt, so the plain device is used.
- Latches W=4 L=0.5: regeneration slows as 1/L^2; L = 1 left both outputs near mid level for 2 ns.
- Tail switch W=4 L=0.15: the tail and drains must reach vss soon after the decision so that the
  input kick has died 5 ns after the strobe.
- Detector (second cut): pair pfet_01v8 W=100 L=1 nf=10, latch PMOS pfet_01v8_lvt W=8 L=0.5,
  strong tail W=4 L=0.15, reset switches W=0.42 L=0.5. Reasons in the next section.
- Detector bench common mode 0.5 V: the middle of the 0.1 to 0.9 V pre-fold swing, where v1 and v2
  cross at a fold point, and the top of the 0.4 to 0.5 V mid level, where the PMOS pair has the least
  gate drive.
- Strobe segment: two current-starved inverters (2 tree units each side, 10 uA) with a MIM load each,
  then a kit buffer. A rising edge goes through one NMOS-limited and one PMOS-limited transition, as
  a falling edge does, so the high phase keeps its length down the line. Delay = C V / I with
  I from iref = V/R, so it follows R C as the stages' resistor loads do.
- The comparator bench needs reltol = 1e-4: with the default 1e-3 a zero-mismatch detector read
  -8.6 mV (integration error choosing the winner).

## Device sizes

Comparator (`comparator`, q = 1 when v(inp) > v(inn); common mode 0.7 to 1.2 V for bits 2 to 6,
1.1 V for the sign comparator):

| device | size | reason |
|---|---|---|
| MA1, MA2 | nfet_01v8 W=32 L=1 nf=16 | preamplifier pair, 32 um2 a side: Vt mismatch 0.85 mV sigma for the pair (kit 3.4 mV um); at 16 um2 the comparator read 1.66 mV sigma at tt; plain nfet_01v8 matches better than lvt |
| MK1, MK2 | nfet_01v8 W=2 L=0.15, gate on vdd | cascodes with no bias line keep the strongARM's kick on pn, pp off xa, xb and so off the pair's gate-drain overlap (comp_offset kickback at tt, 16 um2 pair: 1.1 mV at 5 ns without them, 0.09 mV with them); small, so their own overlap to vdd is small |
| MAT | nfet_01v8 W=2.5 L=2, gate on vbn | tail of 2.5 tree units, 12.5 uA at every input common mode: a resistor tail (res_high_po L=135, about 45 kohm) passed (Vcm - Vgs) / R, three times less at 0.68 V than at 1.28 V, and read 3.5 mV offset sigma at 0.68 V and ff; this tail reads 1.25 mV there (doc/failures.md) |
| RA1, RA2 | res_high_po W=1 L=135 | loads of about 45 kohm: 5 to 8 uA drops 0.2 to 0.35 V, which the NMOS-input strongARM takes; gain gm RA about 6 (weak inversion), so the strongARM's offset counts a sixth; into M2, M3's gates a pole of about 1 ns, the same on every bit |
| M1 | nfet_01v8 W=4 L=0.15 | clocked tail, wide: the pair, not the switch, sets the current at 0.7 V common mode, and tail and drains settle to vss fast after the decision, so the input kick dies within 5 ns |
| M2, M3 | nfet_01v8 W=4 L=0.5 | strongARM pair behind the preamplifier (pp rises with inp): 2 um2 a side, an eighth of the 16 um2 that pulled pp and pn down 0.66 V at the strobe and let the kick through MK1, MK2 (doc/failures.md); 3.4 mV sigma for the pair, 0.6 mV at the input through the preamplifier's gain of 5.7; 1 um2 (W=2) kicked less (0.31 mV at x at ff against 0.68) but read 1.93 mV sign-comparator sigma at ff, 4 um2 (W=4 L=1) 1.26 mV of kick at ff |
| M4, M5 | nfet_01v8 W=4 L=0.5 | latch NMOS, 2 um2: 3.4 mV sigma for the pair, divided by the pair's integration gain; regeneration slows as 1/L^2 (L = 1 left op, on near mid level for 2 ns) |
| M6, M7 | pfet_01v8 W=4 L=0.5 | latch PMOS, 2 um2 for matching |
| M8 to M11 | pfet_01v8 W=0.42 L=0.15 | reset switches on op, on, dp, dn: minimum, they only precharge within the low phase; the drain resets clear the pair so no decision is remembered |
| X3, X4 | sky130_fd_sc_hd__buf_1 | op and on each see one buffer input, at vdd every reset, so their load does not depend on the last decision (a NAND input's load does, and gave hysteresis) |
| X1, X2 | sky130_fd_sc_hd__nand2_1 | SR latch: op low sets q; the smallest kit NAND |

Detector (`detector`, PMOS input for the pre-fold common mode; internal nodes reset to vss while
clk is low):

| device | size | reason |
|---|---|---|
| X0 | sky130_fd_sc_hd__inv_2 | clkb for the PMOS tail and the NMOS resets, x2 drive for five gates |
| M1 | pfet_01v8 W=4 L=0.15 | strong clocked tail: the pair's own W/L limits the current at ss, where the pair is starved; at tt and ff the tail drop lowers the pair's Vsg toward moderate inversion |
| M2, M3 | pfet_01v8_lvt W=100 L=1 nf=10 | low Vt: the pair keeps its gate drive up to 0.73 V common mode at ss, where pfet_01v8 stopped deciding above 0.67 V; 100 um2 a side, 1.5 mV sigma (kit 10.89 mV um); W/L = 100 for current at ss |
| M4, M5 | pfet_01v8_lvt W=8 L=0.5 | latch PMOS, low Vt: it turns on at a lower dp, which halves the decision time at ss; its larger mismatch (7.7 mV for the pair at 4 um2) is divided by the pair's integration gain of 25 to 0.3 mV |
| M6, M7 | nfet_01v8 W=4 L=0.5 | latch NMOS, 2 um2; it starts after the PMOS latch has gained, share under 0.03 mV |
| M8 to M11 | nfet_01v8 W=0.42 L=0.5 | resets on op, on, dp, dn: L = 0.5 for matching, since their leakage and release act on the latch; the drain resets' share fell from 0.32 to 0.09 mV (W=0.42 L=0.15 before) |
| X3, X4 | sky130_fd_sc_hd__buf_1 | as in the comparator, at vss every reset |
| X1, X2 | sky130_fd_sc_hd__nor2_1 | SR latch: on high clears qb and so sets q; the smallest kit NOR |

Calibration switch (`cal_switch`; a stage's v1/v2 onto the detector bus that three switches share):

| device | size | reason |
|---|---|---|
| M1, M3 | nfet_01v8 W=8.4 L=0.15 nf=4 | minimum length for the least channel charge; with M2, M4 250 ohm at tt and 730 ohm at ss at the pre-fold level, so the detector's strobe kick leaves little difference across the two legs' mismatch (W=0.84, 9.7 kohm at ss: 3.6 mV detector sigma in circuit); they carry the low part of the swing |
| M2, M4 | pfet_01v8 W=8.4 L=0.15 nf=4 | carry the top of the swing (0.9 V with the gate at 0); the same size as the NMOS, so their channel charges, of opposite sign, partly cancel at mid level |

Strobe line (`strobe_delay`; the five segments are drawn once as instance arrays):

| device | size | reason |
|---|---|---|
| X0, XT1, XTD | sky130_fd_sc_hd__buf_2 | the line sees one kit-cell edge whatever drives clk; tap buffers with x2 drive for one comparator clk (about 10 fF) plus wire, sub-100 ps edges; the detector strobes at s1's time |
| MPSka, MPSkb | pfet_01v8 W=8 L=2 | PMOS starve on vbps: 2 tree units as one device, since one current is meant; sets the rise current |
| MNSka, MNSkb | nfet_01v8 W=2 L=2 | NMOS starve on vbns, 2 tree units; sets the fall current |
| MLP, MLPC, MLN | pfet_01v8 W=4 L=2, pfet_01v8_lvt W=4 L=1, nfet_01v8 W=1 L=2 | vbns, a copy of the tree's vbn for the line alone (as MP1, MP1C, MN1 of the tree, one unit): the starved gates' charge, switched at every edge, stays off the stages' bias |
| MLF, MLQ | nfet_01v8 W=1 L=2, pfet_01v8 W=4 L=2, two units each | vbps, a copy of vbp for the line alone (as MN2 and MP0 of the tree); MLQ is a plain diode: with a cascode like the tree's MP0C the converter's decks ran at steps of tens of picoseconds and their operating point failed (doc/failures.md) |
| MPka, MPkb | pfet_01v8 W=0.84 L=0.15 | switch, small, it only steers the starved current; twice the NMOS width for equal drive |
| MNka, MNkb | nfet_01v8 W=0.42 L=0.15 | switch, minimum |
| Cka, Ckb | cap_mim_m3_1 W=4.15 L=4.15 | sets the segment delay to the mean stage delay, about 5.9 ns at tt, measured by chain_timing on the chain when comparator filters still loaded it (side 2.3 gave 1.6 ns, 2.95 gave 2.8 ns, 4.4 gave 6.6 ns); tap_delay reads 5.74 to 5.85 ns at tt with the line's own bias (MLQ a plain diode) |
| XBk | sky130_fd_sc_hd__buf_1 | restores the edge after the starved ramps, drives the next segment and one tap buffer |
| XT2 to XT6 | sky130_fd_sc_hd__buf_2 | a buffer for each tap, so tap loads do not load the line |

## Detector offset: where it came from and the fix

The kit's mismatch models vary only Vt (delvto = A / sqrt(W L), A = 5.86 mV um for pfet_01v8,
10.89 for pfet_01v8_lvt, 3.36 for nfet_01v8); the kit cells' own mismatch moved the offset by under
5 uV (run with the primitives' coefficients set to 0). Each device's share was found by shifting its
gate by 10 mV with mismatch off (scratch bisection bench, 0.5 V common mode, tt): share = sigma of
the pair's Vt difference times d(offset)/d(Vt).

| device | first cut (W=20 L=2 pair) | second cut |
|---|---|---|
| input pair | 1.31 mV | 0.83 mV (100 um2 a side) |
| latch PMOS | 0.50 (gain 12) | 0.30 (lvt, 4 um2, gain 25) |
| drain resets | 0.32 | 0.09 (L 0.15 to 0.5) |
| latch NMOS, output resets | 0.02 | 0.02 |
| root sum of squares | 1.44 | 0.89 (0.87 at ss) |

So the first cut was limited by its pair's area first and its latch second. Its decision time,
never measured before, was 29 ns at ss at 1 mV: with the gates at 0.5 V a pfet_01v8 has at most
1.12 V of Vsg at ss and 0 C, where W/L = 10 passes 2.5 uA; at turn-on the pair's channel charge is
drawn from dp/dn (they dip to -0.6 V, the reset switch's junction clamps them) and then recharges
from that current, and the pfet_01v8 latch waits for dp near 1 V. The second cut takes W/L = 100
(current at ss, still moderate inversion, so gm/Id stays high), a strong tail (the pair, not the
switch, limits at ss; at tt and ff the tail drop moves the pair toward moderate inversion), and an
lvt latch PMOS that turns on at a lower dp: 7.8 ns at ss.

## Third cut: lvt input pair

At stage 1's own pre-fold level the second cut failed at ss: above about 0.67 V on its gates at
1.62 V and 0 C it did not decide within clk's high phase (doc/failures.md), and stage 1's level
spreads to 0.73 V over seeds. The pair is now pfet_01v8_lvt at the same size. comp_offset,
`signoff sim signoff/fritfold.toml comp_offset --corner C --samples 30`, drawn stage 1 for the
level:

| corner | pre-fold level over seeds | offset sigma | decision at 1 mV | late |
|---|---|---|---|---|
| tt | 0.571 to 0.728 V | 1.49 mV | 1.42 to 1.59 ns | none |
| ss | 0.564 to 0.729 V | 1.50 mV | 2.17 to 2.39 ns | none |
| ff | 0.572 to 0.711 V | 1.51 mV | 1.19 to 1.34 ns | none |

The lvt pair's larger Vt coefficient costs offset (1.5 against 0.9 mV) and buys a tenfold faster
decision.

## The detector in circuit

In the converter the detector sees a stage's pre-fold pair through that stage's cal_switch, with
the two other switches off on the same bus, and it strobes every cycle of a search. At each strobe
the tail's rise couples through the 100 um2 pair's gate capacitance (about 1 pF a side) onto the
bus, which jumps by tens of millivolts in common mode, and the current of that kick flows through
the switches to the pre-fold nodes. A difference between the two legs' resistances turns part of
it into a difference at the detector's inputs while the latch decides. With M1 to M4 at W=0.84
the switch is 2.8 kohm at tt and 9.7 kohm at ss at the pre-fold level (0.65 V, where neither
device has much gate drive), and its devices' threshold mismatch made the detector's in-circuit
offset sigma 3.6 mV at ss (doc/failures.md). At W=8.4 in four fingers it is 250 ohm at tt,
730 ohm at ss and 170 ohm at ff.

comp_offset measures the detector so (benches/detector_offset.sp, doc/benches.md), 30 seeds a
corner, drawn stage 1; 76 to 179 s a sample, seven at a time:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| offset sigma in circuit, mV (bus difference 1 ns before the strobe) | 1.20 | 1.35 | 1.02 | <= 2 |
| offset in circuit, least and largest, mV | -2.51 to 1.89 | -2.68 to 2.51 | -1.92 to 1.70 | |
| the same threshold against the static pre-fold difference, mean, mV | 1.49 | 0.77 | 1.71 | |
| stage 1's pre-fold level over seeds, V | 0.546 to 0.719 | 0.539 to 0.719 | 0.550 to 0.703 | |
| offset sigma alone (50 ohm, other draws), mV | 1.44 | 1.46 | 1.44 | |

The bus before a strobe still carries the last strobes' kicks: it reads 0.2 to 3.0 mV below the
static pre-fold difference at the same x, a shift that has not settled within the 50 ns low phase
and depends on the last decision. Referred to x through the pre-fold gain (4 to 7)
it is under 0.8 mV, and row 3 (stage1_trim, the whole search on transistors) includes it.

## Figures measured (schematic, first cut: strongARM alone, before the preamplifier)

Hand runs with ngspice in /tmp/ff_comp, kit header as signoff writes it; seed 1 unless stated.

| figure | tt 1.8 V 27 C | ss 1.62 V 0 C | ff 1.98 V 85 C | limit |
|---|---|---|---|---|
| sign_decision_ns (1 mV over offset) | 0.78 | 1.77 | 0.55 | <= 10 at ss |
| sign_kickback_mv (3.3 kohm + 50 ohm, 5 ns) | 0.18 | 0.40 | 0.13 | <= 1 |
| sign_supply_ua (10 MHz, clock driver not counted) | 2.8 | 2.6 | 3.3 | <= 20 |
| tap spacing min..max, ns (capacitor side 3.1 um) | 2.87..3.13 | 4.20..4.59 | 2.24..2.45 | target 3.0 at tt |
| s1 delay from the clock source, ns | 0.40 | 0.65 | 0.28 | |
| s6 high phase at 10 / 20 MS/s, ns | 51.8 / 26.8 | 53.4 / 28.5 | 51.9 / 26.9 | about 50 / 25 |
| sdet against s1, ns | -0.009 | -0.015 | -0.008 | |

Offset at tt over seeds 1 to 10 only (hand runs of benches/comp_offset.sp, two at a time, first
cut): sign comparator mean -0.96 mV, sigma 0.82 mV; first-cut detector mean 0.60 mV, sigma 2.87 mV.

Second-cut detector, 30 seeds (1 to 30) a corner, at 0.5 V common mode, from the schematic
(build/cells/detector.spice netlisted by xschem). These come from a scratch bisection bench
(/tmp/ff_det/det.py and mc.py, not in the repository): one strobe a trial from reset, 14 halvings of
+-20 mV, the detector driven through 50 ohm a leg from a clock through sky130_fd_sc_hd__buf_2, kit
header as signoff writes it; then 1 mV below and above the offset for the decision time, and the
average supply current over one 100 ns cycle. Not the sign-off deck: the ramp deck takes 87 s a
run, 65 minutes for 90 runs two at a time, which was not spent.

| corner | sigma | mean | worst decision at 1 mV | worst supply at 10 MHz |
|---|---|---|---|---|
| tt 1.8 V 27 C | 0.93 mV | -0.13 mV | 2.5 ns | 8.4 uA |
| ss 1.62 V 0 C | 0.92 mV | -0.12 mV | 8.1 ns | 5.0 uA |
| ff 1.98 V 85 C | 0.97 mV | -0.14 mV | 1.5 ns | 13.1 uA |

Limits: sigma <= 2 mV (target 1.5), decision <= 10 ns at ss, supply <= 20 uA. A 30-sample sigma is
known to about +-13%. Common mode 0.4 V and the input kick of the W=100 pair were not run.
The sign-off ramp deck benches/comp_offset.sp was run on the second cut only on four seeds (hand
runs with /tmp/ff_comp/mkrun.sh, two at a time), all valid: detector_offset_mv -0.5 (tt, seed 1),
-0.1 (tt, 8), -0.1 (ss, 8), 0.1 (ff, 8); the sign comparator in the same runs -0.1, -0.9, -0.7,
-0.9 mV, decision 0.77, 0.86, 1.98, 0.64 ns. (Seeds draw differently in the two benches, which hold
different instances.)

Sign comparator (unchanged) at the bit comparators' common modes, seeds 1 to 6, same scratch bench:

| corner, common mode | 0.7 V | 0.9 V | 1.2 V |
|---|---|---|---|
| ss sigma / mean | 1.32 / -0.13 mV | 1.13 / -0.35 mV | 1.18 / -1.17 mV |
| ss worst decision at 1 mV | 3.6 ns | 1.8 ns | 2.0 ns |
| ff sigma / mean | 1.29 / -0.19 mV | 1.12 / -0.36 mV | 1.01 / -0.89 mV |

It decided every trial correctly; six seeds give sigma to about +-30%, and the pair's Vt share alone
is 1.19 mV (16 um2 a side), so 30 seeds should land near 1.2 to 1.3 mV, inside 2 mV. No change made.

## Not done

- Noise of either comparator (.noise estimate) not run.

## Calibration switch (benches/switch_inject.sp)

One cal_switch between 0.5 V levels behind res_high_po W=1 L=30 (about 10 kohm) and the detector
bus (a detector's inputs, clock held low, plus 25 fF a line); a second switch from 0.9 / 0.1 V
stands the first off with 0.4 V across it; en/enb from kit buf_1 / inv_1. Seed 1, schematic,
`signoff sim signoff/fritfold.toml switch_inject --corner C`, M1 to M4 at W=8.4:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| switch_inject_mv (50 ns after en falls) | 0 (below the 1e-5 mV resolution) | 0 (same) | 0 (same) | 0.2 |
| switch_inject_peak_mv (at the edge, settled 50 ns after it) | 99.1 | 78.9 | 114.7 | none |
| switch_leak_mv (off current times the 10 kohm source) | 6.0e-7 | 4.0e-6 | 5.8e-5 | 0.2 |
| off current into a pin | 0.059 pA | 0.35 pA | 6.5 pA | |

At W=0.84 the peak was 21.1 mV at tt and 25.0 mV at ff, the leakage 1.6e-7 and 2.6e-6 mV. The
bench sets gmin = 1e-15: with the default 1e-12 S the solver's own
conductances drew about 1 pA, more than the switch leaks at tt. The injection decays with the
source's 10 kohm and some 30 fF on a; a pre-fold node with more capacitance decays slower but still
within 50 ns (1 pF would be 10 ns). The turn-on transient (the bus's charge shared onto v1/v2 when a
switch closes) is not measured.
- Strobe tracking against the stage delay: the stage does not exist yet; the line's spacing moves
  from 3.0 ns at tt to 4.4 ns at ss and 2.3 ns at ff with the bench mirror. (tap_delay now biases
  the line from bias_tree: at tt, on the present line, spacing 5.69 to 5.80 ns, s6 28.6 ns after
  s1, s1 0.34 ns after the clock, s6 high 53.4 ns at 10 MS/s and 28.5 ns at 20 MS/s; 151 s.)
