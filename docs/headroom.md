# Stage 1 headroom

Per-device saturation margins of stage 1 (`fold_stage1`) with its trim DAC, fed from `bias_tree`,
at ss (1.62 V, 0 C) and ff (1.98 V, 85 C), with tt for reference.

**How this page was made.** The level plan below was set by hand before the devices were sized; the
tables are the output of `benches/headroom.sp` on the sized first cut (schematic netlists, seed 1),
run with `signoff sim signoff/fritfold.toml headroom --corner ss` (and `--corner ff`, `--corner tt`).
They are not a layout figure.

## Rule and operating points

- margin = |Vds| - |Vdsat| (BSIM4 Vdsat) for every device that must be saturated; the rule is
  margin >= 100 mV, each V-I leg against its own tail (split tail: M1 over MT1, M2 over MT2).
- x = -500, -400, 0, +400, +500 mV at 1.1 V input common mode through 50 ohm per leg.
- trim_dac1 at code 0 (c0) and code 15 (c15), half step off; trim_dac23 (stage 2's) at mid code on
  out/fref; stage 2 loads out/fref.
- Of the max pair only the device carrying at least 0.9 of the other's current is judged (the other
  is off: "off" in the tables). The trim DAC's switches are triode by design and are not listed.
- iref = 1.0 V across a res_high_po W=1 L=152.8 um (50 kohm at tt), copied into the iref pin at the
  instrument's side; it follows the resistor corner.

## Level plan (by hand, before sizing)

| node | plan at tt | what sets it |
|---|---|---|
| input sources s1, s2 | x leg - Vgs(lvt), >= 0.25 V at -500 mV | split tails need Vdsat + 0.1 V: tails biased from a local low-Vdsat diode (Vdsat about 0.1 V), not the 0.26 V unit |
| folding nodes a1, a2 | vdd - 0.45 V | PMOS source MP (Vdsat 0.24 V) below, lvt common-gate MC above; vbpc = vdd - Vsg(pfet) |
| pre-fold v1, v2 | 0.55 V +- 0.34 V (+-0.42 V at 500 mV) plus RL k I0 on the loser | low end: the winning MX's Vsd; high end: MC's Vsd |
| out, fref | v + Vsg(lvt PMOS, n-well on source), 0.85 to 1.0 V | MXT needs Vsd >= 0.35 V at ss |
| feedback nodes f1, f2 | nb - Vgs(MG), about 0.2 V | sink MS (Vdsat 0.1 V) below, the winning MX's Vsd above |

## Summary

| corner | smallest margin | where | max pair gm/Id at the fold | loop gain RL k gm |
|---|---|---|---|---|
| tt | 64 mV | hm_a_p500_x1_xms2 | 16.8 | 0.731 |
| ss | 21 mV | hm_a_p500_x1_xmc2 | 18.4 | 0.800 |
| ff | -27 mV | hm_a_p500_x1_xmx1 | 14.5 | 0.619 |

**Not met.** The 100 mV rule fails at these places (values in mV, from the tables below):

- ss: MC1/MC2 (the losing side's common gate) at +-500 mV (21) and +-400 mV (87 with trim at code
  15): the losing pre-fold node reaches about 1.1 V while a sits about 1.2 V; MP1/MP2 at +-500 mV
  (67); the feedback sinks MS1/MS2 (62 to 95 at every point, also 64 at tt); the tree's master MN0
  (60) and MN2 (63), whose drain is vbp, only 0.3 V above vss at 1.62 V.
- ff: the winning max-pair device at +-500 mV (-27, in triode) and +-400 mV (30 to 47): out =
  v + Vsg(lvt PMOS) with Vsg only about 0.3 V hot, over f at about 0.2 V; MS1/MS2 (62); the tree's
  MN0C (98).
- The pre-fold span is the limit: at ss it must fit under a (MC and MP) and at ff above f (MX). The
  levers are the pre-fold swing (about +-0.42 V at 500 mV plus RL k I0 = 85 mV on the loser), the
  mid level (0.55 V; up helps ff, down helps ss), and f (nb - Vgs of MG: up helps MS, down helps MX).
  None was found that clears both corners in this first cut; the stage's signal range at +-400 mV
  holds at ss (MC 87 to 107, MP 80) and the max pair stays in saturation at ff to +-400 mV.

## Tables (margin in mV; c0, c15 = trim_dac1 code; worst over the ten points)

### ss

Smallest margin 21 mV; max pair gm/Id 18.4 at the fold (10.2 uA a side); loop gain RL k gm = 0.800.

| block.device | -500 c0 | -500 c15 | -400 c0 | -400 c15 | 0 c0 | 0 c15 | +400 c0 | +400 c15 | +500 c0 | +500 c15 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1.xmc1 | 40 | 21 | 107 | 88 | 491 | 427 | 829 | 809 | 894 | 874 | 21 **<100** |
| x1.xmc2 | 874 | 894 | 809 | 829 | 427 | 491 | 88 | 107 | 21 | 40 | 21 **<100** |
| xb.xmn0 | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 | 60 **<100** |
| x1.xms1 | 63 | 63 | 63 | 63 | 86 | 69 | 95 | 95 | 95 | 95 | 63 **<100** |
| x1.xms2 | 95 | 95 | 95 | 95 | 69 | 86 | 63 | 63 | 63 | 63 | 63 **<100** |
| xb.xmn2 | 63 | 63 | 63 | 63 | 63 | 63 | 63 | 63 | 63 | 63 | 63 **<100** |
| x1.xmp1 | 69 | 67 | 81 | 80 | 137 | 130 | 205 | 205 | 226 | 226 | 67 **<100** |
| x1.xmp2 | 226 | 226 | 205 | 205 | 130 | 137 | 80 | 81 | 67 | 69 | 67 **<100** |
| xb.xmp1 | 139 | 139 | 139 | 139 | 139 | 139 | 139 | 139 | 139 | 139 | 139 |
| x1.xmb1 | 143 | 143 | 143 | 143 | 143 | 143 | 143 | 143 | 143 | 143 | 143 |
| x1.xmpr | 146 | 146 | 146 | 146 | 146 | 146 | 146 | 146 | 146 | 146 | 146 |
| xb.xmp0 | 148 | 148 | 148 | 148 | 148 | 148 | 148 | 148 | 148 | 148 | 148 |
| xb.xmn3 | 159 | 159 | 159 | 159 | 159 | 159 | 159 | 159 | 159 | 159 | 159 |
| xt1.xms3 | 322 | 192 | 319 | 239 | 299 | 299 | 239 | 319 | 192 | 322 | 192 |
| xb.xmp1c | 205 | 205 | 205 | 205 | 205 | 205 | 205 | 205 | 205 | 205 | 205 |
| xt1.xms2 | 364 | 214 | 361 | 268 | 341 | 341 | 268 | 361 | 214 | 364 | 214 |
| x1.xmt1 | 216 | 216 | 236 | 236 | 363 | 364 | 514 | 514 | 553 | 553 | 216 |
| x1.xmt2 | 553 | 553 | 514 | 514 | 364 | 363 | 236 | 236 | 216 | 216 | 216 |
| xt1.xms1 | 401 | 226 | 398 | 285 | 377 | 377 | 285 | 398 | 226 | 401 | 226 |
| xt1.xms0 | 436 | 232 | 433 | 295 | 411 | 411 | 295 | 433 | 232 | 436 | 232 |
| x1.xmx2 | 364 | 345 | 431 | 411 | off | 742 | off | off | off | off | 345 |
| x1.xmx1 | off | off | off | off | 742 | off | 411 | 431 | 345 | 364 | 345 |
| x1.xmb1c | 392 | 392 | 392 | 392 | 392 | 392 | 392 | 392 | 392 | 392 | 392 |
| xb.xmn0c | 408 | 408 | 408 | 408 | 408 | 408 | 408 | 408 | 408 | 408 | 408 |
| x1.xmxt | 792 | 811 | 726 | 745 | 431 | 431 | 745 | 726 | 811 | 792 | 431 |
| x1.xm1 | 976 | 978 | 939 | 940 | 737 | 744 | 504 | 505 | 441 | 441 | 441 |
| x1.xm2 | 441 | 441 | 505 | 504 | 744 | 737 | 940 | 939 | 978 | 976 | 441 |
| xt1.xmsh | 446 | 446 | 446 | 446 | 446 | 446 | 446 | 446 | 446 | 446 | 446 |
| x1.xmxrt | 580 | 580 | 580 | 580 | 580 | 580 | 580 | 580 | 580 | 580 | 580 |
| x1.xmb2 | 605 | 605 | 605 | 605 | 605 | 605 | 605 | 605 | 605 | 605 | 605 |
| xb.xmn1 | 644 | 644 | 644 | 644 | 644 | 644 | 644 | 644 | 644 | 644 | 644 |
| x1.xmprc | 664 | 664 | 664 | 664 | 664 | 664 | 664 | 664 | 664 | 664 | 664 |
| xb.xmnc | 688 | 688 | 688 | 688 | 688 | 688 | 688 | 688 | 688 | 688 | 688 |
| x1.xmxr | 764 | 764 | 764 | 764 | 764 | 764 | 764 | 764 | 764 | 764 | 764 |
| xb.xmp0c | 779 | 779 | 779 | 779 | 779 | 779 | 779 | 779 | 779 | 779 | 779 |
| x1.xmg1 | 969 | 969 | 990 | 990 | 1046 | 1053 | 1088 | 1087 | 1102 | 1100 | 969 |
| x1.xmg2 | 1100 | 1102 | 1087 | 1088 | 1053 | 1046 | 990 | 990 | 969 | 969 | 969 |
| xb.xmpc | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 | 1048 |

### ff

Smallest margin -27 mV; max pair gm/Id 14.5 at the fold (13.0 uA a side); loop gain RL k gm = 0.619.

| block.device | -500 c0 | -500 c15 | -400 c0 | -400 c15 | 0 c0 | 0 c15 | +400 c0 | +400 c15 | +500 c0 | +500 c15 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1.xmx2 | -12 | -27 | 47 | 30 | off | 346 | off | off | off | off | -27 **<100** |
| x1.xmx1 | off | off | off | off | 346 | off | 30 | 47 | -27 | -12 | -27 **<100** |
| x1.xms1 | 62 | 62 | 62 | 62 | 83 | 72 | 92 | 94 | 86 | 88 | 62 **<100** |
| x1.xms2 | 88 | 86 | 94 | 92 | 72 | 83 | 62 | 62 | 62 | 62 | 62 **<100** |
| xb.xmn0c | 98 | 98 | 98 | 98 | 98 | 98 | 98 | 98 | 98 | 98 | 98 **<100** |
| x1.xmp1 | 126 | 127 | 137 | 137 | 202 | 196 | 290 | 289 | 316 | 316 | 126 |
| x1.xmp2 | 316 | 316 | 289 | 290 | 196 | 202 | 137 | 137 | 127 | 126 | 126 |
| xb.xmp1 | 207 | 207 | 207 | 207 | 207 | 207 | 207 | 207 | 207 | 207 | 207 |
| xb.xmp0 | 208 | 208 | 208 | 208 | 208 | 208 | 208 | 208 | 208 | 208 | 208 |
| x1.xmc1 | 225 | 209 | 285 | 267 | 643 | 599 | 982 | 963 | 1048 | 1028 | 209 |
| x1.xmc2 | 1028 | 1048 | 963 | 982 | 599 | 643 | 267 | 285 | 209 | 225 | 209 |
| xb.xmn0 | 209 | 209 | 209 | 209 | 209 | 209 | 209 | 209 | 209 | 209 | 209 |
| x1.xmb1 | 210 | 210 | 210 | 210 | 210 | 210 | 210 | 210 | 210 | 210 | 210 |
| x1.xmpr | 212 | 212 | 212 | 212 | 212 | 212 | 212 | 212 | 212 | 212 | 212 |
| x1.xmt1 | 260 | 260 | 281 | 281 | 404 | 404 | 551 | 551 | 590 | 590 | 260 |
| x1.xmt2 | 590 | 590 | 551 | 551 | 404 | 404 | 281 | 281 | 260 | 260 | 260 |
| xb.xmp1c | 399 | 399 | 399 | 399 | 399 | 399 | 399 | 399 | 399 | 399 | 399 |
| x1.xmxr | 406 | 406 | 406 | 406 | 406 | 406 | 406 | 406 | 406 | 406 | 406 |
| xb.xmn2 | 452 | 452 | 452 | 452 | 452 | 452 | 452 | 452 | 452 | 452 | 452 |
| xb.xmp0c | 487 | 487 | 487 | 487 | 487 | 487 | 487 | 487 | 487 | 487 | 487 |
| x1.xmb2 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 |
| xb.xmn1 | 540 | 540 | 540 | 540 | 540 | 540 | 540 | 540 | 540 | 540 | 540 |
| x1.xm1 | 1123 | 1123 | 1086 | 1086 | 874 | 879 | 620 | 620 | 551 | 551 | 551 |
| x1.xm2 | 551 | 551 | 620 | 620 | 879 | 874 | 1086 | 1086 | 1123 | 1123 | 551 |
| xt1.xms3 | 885 | 552 | 880 | 607 | 840 | 840 | 607 | 880 | 552 | 885 | 552 |
| xt1.xms2 | 935 | 565 | 930 | 621 | 884 | 884 | 621 | 930 | 565 | 935 | 565 |
| xt1.xms1 | 980 | 571 | 974 | 629 | 917 | 917 | 629 | 974 | 571 | 980 | 571 |
| xt1.xms0 | 1022 | 575 | 1017 | 633 | 940 | 940 | 633 | 1017 | 575 | 1022 | 575 |
| xb.xmn3 | 575 | 575 | 575 | 575 | 575 | 575 | 575 | 575 | 575 | 575 | 575 |
| x1.xmb1c | 610 | 610 | 610 | 610 | 610 | 610 | 610 | 610 | 610 | 610 | 610 |
| xb.xmnc | 618 | 618 | 618 | 618 | 618 | 618 | 618 | 618 | 618 | 618 | 618 |
| x1.xmprc | 816 | 816 | 816 | 816 | 816 | 816 | 816 | 816 | 816 | 816 | 816 |
| xb.xmpc | 885 | 885 | 885 | 885 | 885 | 885 | 885 | 885 | 885 | 885 | 885 |
| xt1.xmsh | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 | 1038 |
| x1.xmxt | 1398 | 1414 | 1339 | 1356 | 1072 | 1072 | 1356 | 1339 | 1414 | 1398 | 1072 |
| x1.xmg1 | 1130 | 1130 | 1156 | 1156 | 1233 | 1236 | 1286 | 1284 | 1300 | 1299 | 1130 |
| x1.xmg2 | 1299 | 1300 | 1284 | 1286 | 1236 | 1233 | 1156 | 1156 | 1130 | 1130 | 1130 |
| x1.xmxrt | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 | 1204 |

## tt

Smallest margin 64 mV; max pair gm/Id 16.8 at the fold (11.5 uA a side); loop gain RL k gm = 0.731.

| block.device | -500 c0 | -500 c15 | -400 c0 | -400 c15 | 0 c0 | 0 c15 | +400 c0 | +400 c15 | +500 c0 | +500 c15 | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| x1.xms1 | 64 | 64 | 64 | 64 | 86 | 72 | 97 | 97 | 96 | 96 | 64 **<100** |
| x1.xms2 | 96 | 96 | 97 | 97 | 72 | 86 | 64 | 64 | 64 | 64 | 64 **<100** |
| x1.xmp1 | 107 | 106 | 117 | 117 | 176 | 170 | 252 | 252 | 276 | 275 | 106 |
| x1.xmp2 | 275 | 276 | 252 | 252 | 170 | 176 | 117 | 117 | 106 | 107 | 106 |
| x1.xmc1 | 126 | 107 | 195 | 176 | 574 | 518 | 915 | 896 | 981 | 962 | 107 |
| x1.xmc2 | 962 | 981 | 896 | 915 | 518 | 574 | 176 | 195 | 107 | 126 | 107 |
| xb.xmn0 | 131 | 131 | 131 | 131 | 131 | 131 | 131 | 131 | 131 | 131 | 131 |
| xb.xmp1 | 180 | 180 | 180 | 180 | 180 | 180 | 180 | 180 | 180 | 180 | 180 |
| x1.xmb1 | 183 | 183 | 183 | 183 | 183 | 183 | 183 | 183 | 183 | 183 | 183 |
| xb.xmp0 | 185 | 185 | 185 | 185 | 185 | 185 | 185 | 185 | 185 | 185 | 185 |
| x1.xmx2 | 204 | 186 | 271 | 252 | off | 581 | off | off | off | off | 186 |
| x1.xmx1 | off | off | off | off | 581 | off | 252 | 271 | 186 | 204 | 186 |
| x1.xmpr | 186 | 186 | 186 | 186 | 186 | 186 | 186 | 186 | 186 | 186 | 186 |
| x1.xmt1 | 235 | 235 | 256 | 256 | 383 | 383 | 532 | 532 | 571 | 571 | 235 |
| x1.xmt2 | 571 | 571 | 532 | 532 | 383 | 383 | 256 | 256 | 235 | 235 | 235 |
| xb.xmn2 | 250 | 250 | 250 | 250 | 250 | 250 | 250 | 250 | 250 | 250 | 250 |
| xb.xmn0c | 278 | 278 | 278 | 278 | 278 | 278 | 278 | 278 | 278 | 278 | 278 |
| xb.xmp1c | 310 | 310 | 310 | 310 | 310 | 310 | 310 | 310 | 310 | 310 | 310 |
| xb.xmn3 | 358 | 358 | 358 | 358 | 358 | 358 | 358 | 358 | 358 | 358 | 358 |
| xt1.xms3 | 590 | 373 | 585 | 432 | 560 | 560 | 432 | 585 | 373 | 590 | 373 |
| xt1.xms2 | 634 | 389 | 630 | 452 | 605 | 605 | 452 | 630 | 389 | 634 | 389 |
| xt1.xms1 | 674 | 397 | 670 | 463 | 644 | 644 | 463 | 670 | 397 | 674 | 397 |
| xt1.xms0 | 712 | 401 | 708 | 468 | 681 | 681 | 468 | 708 | 401 | 712 | 401 |
| x1.xmb1c | 505 | 505 | 505 | 505 | 505 | 505 | 505 | 505 | 505 | 505 | 505 |
| x1.xm1 | 1059 | 1060 | 1022 | 1023 | 816 | 823 | 575 | 575 | 509 | 509 | 509 |
| x1.xm2 | 509 | 509 | 575 | 575 | 823 | 816 | 1023 | 1022 | 1060 | 1059 | 509 |
| x1.xmb2 | 569 | 569 | 569 | 569 | 569 | 569 | 569 | 569 | 569 | 569 | 569 |
| xb.xmn1 | 604 | 604 | 604 | 604 | 604 | 604 | 604 | 604 | 604 | 604 | 604 |
| x1.xmxr | 617 | 617 | 617 | 617 | 617 | 617 | 617 | 617 | 617 | 617 | 617 |
| xb.xmp0c | 660 | 660 | 660 | 660 | 660 | 660 | 660 | 660 | 660 | 660 | 660 |
| xb.xmnc | 665 | 665 | 665 | 665 | 665 | 665 | 665 | 665 | 665 | 665 | 665 |
| xt1.xmsh | 724 | 724 | 724 | 724 | 724 | 724 | 724 | 724 | 724 | 724 | 724 |
| x1.xmxt | 1082 | 1100 | 1017 | 1035 | 729 | 729 | 1035 | 1017 | 1100 | 1082 | 729 |
| x1.xmprc | 748 | 748 | 748 | 748 | 748 | 748 | 748 | 748 | 748 | 748 | 748 |
| x1.xmxrt | 873 | 873 | 873 | 873 | 873 | 873 | 873 | 873 | 873 | 873 | 873 |
| xb.xmpc | 992 | 992 | 992 | 992 | 992 | 992 | 992 | 992 | 992 | 992 | 992 |
| x1.xmg1 | 1058 | 1058 | 1082 | 1081 | 1146 | 1151 | 1190 | 1189 | 1202 | 1201 | 1058 |
| x1.xmg2 | 1201 | 1202 | 1189 | 1190 | 1151 | 1146 | 1081 | 1082 | 1058 | 1058 | 1058 |

## Weak inversion of the max pair

gm/Id of a pair side at the fold is 16.8 (tt), 18.4 (ss) and 14.5 (ff) at about 10 to 13 uA a side
(I0 = 20 uA from the tail plus stage 2's trim current into out). That is moderate inversion, not the
weak inversion the plan asks for (about 25 and above for this device); a pair twice as wide raised
gm/Id by 8% (ss) and 8% (ff) only and cost speed, so it was not kept.
