** hand-written excerpt in xschem's form: the max pair and the devices that share f1, f2
.subckt fold_stage1 inp inn out fref v1 v2 vbn vbnc vbp vbpc vdd vss
XMX1 f1 v1 m m sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=25 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=1 m=1
XMX1B vss v1 m m sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=25 mult=1 m=1
XMX2 f2 v2 m m sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=25 mult=1 m=1
XMX2B vss v2 m m sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=25 mult=1 m=1
XMS1 f1 nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=3 m=3
XMG1 a2 nb f1 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 mult=1 m=1
XMG2 a1 nb f2 vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 mult=1 m=1
.ends
