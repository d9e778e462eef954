v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RA1 RA2: about 45 kohm, 5 to 8 uA drop 0.2 to 0.35 V; gain about 6} 40 -470 0 0 0.2 0.2 {}
T {MK1 MK2: cascodes on vdd keep the strongARM kick off xa, xb} 40 -450 0 0 0.2 0.2 {}
T {MA1 MA2: 32 um2 a side, 0.85 mV sigma for the pair} 40 -430 0 0 0.2 0.2 {}
T {MAT: 2.5 tree units, 12.5 uA at every input common mode} 260 150 0 0 0.2 0.2 {}
T {M1: wide clocked tail, the pair sets the current} 1160 280 0 0 0.2 0.2 {}
T {M2 M3: 2 um2 a side, a small gate load for the strobe to pull on pp, pn} 1160 300 0 0 0.2 0.2 {}
T {M4 to M7: latch, 2 um2 for matching, L = 0.5 for speed} 820 -260 0 0 0.2 0.2 {}
T {M8 to M11: minimum reset switches} 820 -240 0 0 0.2 0.2 {}
T {X3 X4: op and on each see one buffer input,} 1500 -200 0 0 0.2 0.2 {}
T {a load that does not depend on the last decision} 1500 -180 0 0 0.2 0.2 {}
T {X1 X2: smallest kit NAND, the latch holds through reset} 1500 160 0 0 0.2 0.2 {}
N 200 -370 200 -350 {lab=vdd}
N 500 -370 500 -350 {lab=vdd}
N 220 -320 240 -320 {lab=vss}
N 460 -320 480 -320 {lab=vss}
N 200 -290 200 -240 {lab=pn}
N 200 -240 200 -210 {lab=pn}
N 500 -290 500 -240 {lab=pp}
N 500 -240 500 -210 {lab=pp}
N 200 -240 260 -240 {lab=pn}
N 500 -240 560 -240 {lab=pp}
N 140 -180 160 -180 {lab=vdd}
N 540 -180 560 -180 {lab=vdd}
N 200 -150 200 -90 {lab=xa}
N 500 -150 500 -90 {lab=xb}
N 200 -30 200 0 {lab=sa}
N 200 0 350 0 {lab=sa}
N 350 0 500 0 {lab=sa}
N 500 -30 500 0 {lab=sa}
N 350 0 350 30 {lab=sa}
N 350 90 350 110 {lab=vss}
N 60 -60 160 -60 {lab=inp}
N 540 -60 640 -60 {lab=inn}
N 1020 130 1020 160 {lab=tail}
N 1020 160 1120 160 {lab=tail}
N 1120 160 1220 160 {lab=tail}
N 1220 130 1220 160 {lab=tail}
N 1120 160 1120 190 {lab=tail}
N 1060 220 1080 220 {lab=clk}
N 1120 250 1120 270 {lab=vss}
N 960 100 980 100 {lab=pp}
N 1260 100 1280 100 {lab=pn}
N 1020 10 1020 70 {lab=dp}
N 1220 10 1220 70 {lab=dn}
N 1020 -110 1020 -100 {lab=op}
N 1020 -100 1020 -90 {lab=op}
N 1020 -90 1020 -50 {lab=op}
N 1220 -110 1220 -100 {lab=on}
N 1220 -100 1220 -70 {lab=on}
N 1220 -70 1220 -50 {lab=on}
N 1020 -190 1020 -170 {lab=vdd}
N 1220 -190 1220 -170 {lab=vdd}
N 980 -140 980 -70 {lab=on}
N 980 -70 980 -20 {lab=on}
N 980 -70 1220 -70 {lab=on}
N 1260 -140 1260 -90 {lab=op}
N 1260 -90 1260 -20 {lab=op}
N 1020 -90 1260 -90 {lab=op}
N 860 -110 860 -100 {lab=op}
N 860 -100 1020 -100 {lab=op}
N 1360 -110 1360 -100 {lab=on}
N 1220 -100 1360 -100 {lab=on}
N 860 70 1020 70 {lab=dp}
N 1220 70 1360 70 {lab=dn}
N 900 -140 920 -140 {lab=clk}
N 860 -190 860 -170 {lab=vdd}
N 900 40 920 40 {lab=clk}
N 860 -10 860 10 {lab=vdd}
N 1300 -140 1320 -140 {lab=clk}
N 1360 -190 1360 -170 {lab=vdd}
N 1300 40 1320 40 {lab=clk}
N 1360 -10 1360 10 {lab=vdd}
N 1500 -100 1520 -100 {lab=op}
N 1500 60 1520 60 {lab=on}
N 1600 -100 1700 -100 {lab=sp}
N 1600 60 1700 60 {lab=sn}
N 1680 -60 1700 -60 {lab=qb}
N 1680 100 1700 100 {lab=q}
N 1820 -80 1900 -80 {lab=q}
N 1820 80 1900 80 {lab=qb}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} 640 -60 0 1 {name=p2 lab=inn}
C {ipin.sym} 60 200 0 0 {name=p3 lab=clk}
C {ipin.sym} 60 230 0 0 {name=p8 lab=vbn}
C {opin.sym} 1900 -80 0 0 {name=p4 lab=q}
C {opin.sym} 1900 80 0 0 {name=p5 lab=qb}
C {iopin.sym} 60 260 0 1 {name=p6 lab=vdd}
C {iopin.sym} 60 290 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -320 2 0 {name=RA1
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 500 -320 2 1 {name=RA2
W=1
L=135
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -180 0 0 {name=MK1
L=0.15
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 -180 0 1 {name=MK2
L=0.15
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 180 -60 0 0 {name=MA1
L=1
W=32
body=vss
nf=16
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
C {sky130_fd_pr/nfet3_01v8.sym} 520 -60 0 1 {name=MA2
L=1
W=32
body=vss
nf=16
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
C {sky130_fd_pr/nfet3_01v8.sym} 330 60 0 0 {name=MAT
L=2
W=2.5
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
C {lab_pin.sym} 200 -370 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -370 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -320 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -320 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 -240 0 1 {name=l5 sig_type=std_logic lab=pn}
C {lab_pin.sym} 560 -240 0 1 {name=l6 sig_type=std_logic lab=pp}
C {lab_pin.sym} 140 -180 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -180 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 200 -90 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_wire.sym} 500 -90 0 0 {name=l10 sig_type=std_logic lab=xb}
C {lab_wire.sym} 350 0 0 0 {name=l11 sig_type=std_logic lab=sa}
C {lab_pin.sym} 350 110 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 60 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 220 0 0 {name=M1
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 1000 100 0 0 {name=M2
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 100 0 1 {name=M3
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
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -20 0 0 {name=M4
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
C {sky130_fd_pr/nfet3_01v8.sym} 1240 -20 0 1 {name=M5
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
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -140 0 0 {name=M6
L=0.5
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
C {sky130_fd_pr/pfet3_01v8.sym} 1240 -140 0 1 {name=M7
L=0.5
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
C {lab_wire.sym} 1120 190 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 220 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 270 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 100 0 0 {name=l17 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1280 100 0 1 {name=l18 sig_type=std_logic lab=pn}
C {lab_wire.sym} 1020 70 0 0 {name=l19 sig_type=std_logic lab=dp}
C {lab_wire.sym} 1220 70 0 0 {name=l20 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1020 -190 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -190 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1020 -90 0 0 {name=l23 sig_type=std_logic lab=op}
C {lab_wire.sym} 1220 -70 0 0 {name=l24 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -140 0 1 {name=M8
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet3_01v8.sym} 880 40 0 1 {name=M10
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet3_01v8.sym} 1340 -140 0 0 {name=M9
L=0.15
W=0.42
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
C {sky130_fd_pr/pfet3_01v8.sym} 1340 40 0 0 {name=M11
L=0.15
W=0.42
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
C {lab_pin.sym} 920 -140 0 1 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 -190 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 40 0 1 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} 860 -10 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -140 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1360 -190 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 40 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1360 -10 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_stdcells/buf_1.sym} 1560 -100 0 0 {name=X3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_1.sym} 1560 60 0 0 {name=X4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1760 -80 0 0 {name=X1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1760 80 0 0 {name=X2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1500 -100 0 0 {name=l33 sig_type=std_logic lab=op}
C {lab_pin.sym} 1500 60 0 0 {name=l34 sig_type=std_logic lab=on}
C {lab_wire.sym} 1700 -100 0 0 {name=l35 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1700 60 0 0 {name=l36 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1680 -60 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1680 100 0 0 {name=l38 sig_type=std_logic lab=q}
