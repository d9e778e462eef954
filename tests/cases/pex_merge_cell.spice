* pex_merge test case, written for tests/test_pex_merge.py
.subckt cell a b g vdd vss
X0 a g m vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.5
X1 m g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 b g m vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=0.5
X4 a g m vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5
X5 a vdd a vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.2 ps=1 w=1 l=1
X6 a b vss sky130_fd_pr__res_high_po w=1 l=6.5
C0 a vss 1.5e-15
.ends cell
