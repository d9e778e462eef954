v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X0: x2 drive for the tail and four resets} 600 -340 0 0 0.2 0.2 {}
T {M1: strong clocked tail, the pair limits the current at ss} 1160 -360 0 0 0.2 0.2 {}
T {M2 M3: lvt, 100 um2 a side: decides at 0.56 to 0.73 V} 1160 -340 0 0 0.2 0.2 {}
T {common mode at ss, 1.5 mV sigma there} 1160 -320 0 0 0.2 0.2 {}
T {M4 M5: lvt latch, halves the decision time at ss} 800 200 0 0 0.2 0.2 {}
T {M6 M7: latch NMOS, 2 um2} 800 220 0 0 0.2 0.2 {}
T {M8 to M11: resets, L = 0.5 for matching} 800 240 0 0 0.2 0.2 {}
T {X3 X4: op and on each see one buffer input,} 1540 -160 0 0 0.2 0.2 {}
T {a load that does not depend on the last decision} 1540 -140 0 0 0.2 0.2 {}
T {X1 X2: smallest kit NOR, the latch holds through reset} 1540 200 0 0 0.2 0.2 {}
N 560 -260 660 -260 {lab=clk}
N 740 -260 1080 -260 {lab=clkb}
N 1120 -310 1120 -290 {lab=vdd}
N 1120 -230 1120 -200 {lab=tail}
N 1020 -200 1120 -200 {lab=tail}
N 1020 -200 1020 -170 {lab=tail}
N 1120 -200 1220 -200 {lab=tail}
N 1220 -200 1220 -170 {lab=tail}
N 860 -140 980 -140 {lab=inp}
N 1260 -140 1380 -140 {lab=inn}
N 1020 -110 1020 -100 {lab=dp}
N 1020 -100 1020 -50 {lab=dp}
N 1220 -110 1220 -100 {lab=dn}
N 1220 -100 1220 -50 {lab=dn}
N 1020 10 1020 50 {lab=op}
N 1020 50 1020 60 {lab=op}
N 1020 60 1020 70 {lab=op}
N 1220 10 1220 30 {lab=on}
N 1220 30 1220 60 {lab=on}
N 1220 60 1220 70 {lab=on}
N 1020 130 1020 150 {lab=vss}
N 1220 130 1220 150 {lab=vss}
N 980 -20 980 30 {lab=on}
N 980 30 980 100 {lab=on}
N 980 30 1220 30 {lab=on}
N 1260 -20 1260 50 {lab=op}
N 1260 50 1260 100 {lab=op}
N 1020 50 1260 50 {lab=op}
N 860 60 860 70 {lab=op}
N 860 60 1020 60 {lab=op}
N 1380 60 1380 70 {lab=on}
N 1220 60 1380 60 {lab=on}
N 860 -100 860 -90 {lab=dp}
N 860 -100 1020 -100 {lab=dp}
N 1380 -100 1380 -90 {lab=dn}
N 1220 -100 1380 -100 {lab=dn}
N 900 100 920 100 {lab=clkb}
N 860 130 860 150 {lab=vss}
N 900 -60 920 -60 {lab=clkb}
N 860 -30 860 -10 {lab=vss}
N 1320 100 1340 100 {lab=clkb}
N 1380 130 1380 150 {lab=vss}
N 1320 -60 1340 -60 {lab=clkb}
N 1380 -30 1380 -10 {lab=vss}
N 1540 -60 1560 -60 {lab=op}
N 1540 100 1560 100 {lab=on}
N 1640 -60 1740 -60 {lab=sp}
N 1640 100 1740 100 {lab=sn}
N 1720 -20 1740 -20 {lab=qb}
N 1720 140 1740 140 {lab=q}
N 1860 -40 1940 -40 {lab=q}
N 1860 120 1940 120 {lab=qb}
C {ipin.sym} 860 -140 0 0 {name=p1 lab=inp}
C {ipin.sym} 1380 -140 0 1 {name=p2 lab=inn}
C {ipin.sym} 560 -260 0 0 {name=p3 lab=clk}
C {opin.sym} 1940 -40 0 0 {name=p4 lab=q}
C {opin.sym} 1940 120 0 0 {name=p5 lab=qb}
C {iopin.sym} 560 160 0 1 {name=p6 lab=vdd}
C {iopin.sym} 560 190 0 1 {name=p7 lab=vss}
C {sky130_stdcells/inv_2.sym} 700 -260 0 0 {name=X0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 740 -260 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -260 0 0 {name=M1
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -140 0 0 {name=M2
L=1
W=100
body=vdd
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 -140 0 1 {name=M3
L=1
W=100
body=vdd
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -20 0 0 {name=M4
L=0.5
W=8
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1240 -20 0 1 {name=M5
L=0.5
W=8
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 100 0 0 {name=M6
L=0.5
W=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1240 100 0 1 {name=M7
L=0.5
W=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -310 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1120 -230 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1020 -50 0 0 {name=l4 sig_type=std_logic lab=dp}
C {lab_wire.sym} 1220 -50 0 0 {name=l5 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1020 50 0 0 {name=l8 sig_type=std_logic lab=op}
C {lab_wire.sym} 1220 30 0 0 {name=l9 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet3_01v8.sym} 880 100 0 1 {name=M8
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -60 0 1 {name=M10
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 100 0 0 {name=M9
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1360 -60 0 0 {name=M11
L=0.5
W=0.42
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 100 0 1 {name=l10 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -60 0 1 {name=l12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 860 -10 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 100 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1380 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -60 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1380 -10 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_stdcells/buf_1.sym} 1600 -60 0 0 {name=X3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1600 100 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1800 -40 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1800 120 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1540 -60 0 0 {name=l18 sig_type=std_logic lab=op}
C {lab_pin.sym} 1540 100 0 0 {name=l19 sig_type=std_logic lab=on}
C {lab_wire.sym} 1740 -60 0 0 {name=l20 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1740 100 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1720 -20 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1720 140 0 0 {name=l23 sig_type=std_logic lab=q}
