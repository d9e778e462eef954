* hand-written excerpt in Magic's form: fingers renumbered, either diffusion first, coupling caps
.subckt fold_stage1 inp inn out fref v1 v2 vbn vbnc vbp vbpc vdd vss
X6 m v1 f1 m sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X12 f2 v2 m m sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35
X20 f1 v1 m m sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.35
X7 vss v1 m m sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.35
X22 f1 nb a2 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X30 f2 nb vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
Cw74 f1 f2 3.79653e-14
.ends
