v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MN0 MN0C: 4 units, 20 uA} 20 180 0 0 0.2 0.2 {}
T {MN0C: low-voltage cascode,} 20 200 0 0 0.2 0.2 {}
T {MN0 Vds near its copies} 20 220 0 0 0.2 0.2 {}
T {MP0 MP0C: 2 PMOS units, 10 uA} 560 -400 0 0 0.2 0.2 {}
T {MN2: 2 units, no cascode} 560 180 0 0 0.2 0.2 {}
T {(vbp only 0.3 V above vss at ss)} 560 200 0 0 0.2 0.2 {}
T {MPC: vbpc = vdd - Vsg(pfet); the lvt} 960 -400 0 0 0.2 0.2 {}
T {cascodes keep about 0.45 V Vsd} 960 -380 0 0 0.2 0.2 {}
T {MN3: one unit, 5 uA} 960 180 0 0 0.2 0.2 {}
T {MP1 MP1C: one PMOS unit, 5 uA} 1360 -400 0 0 0.2 0.2 {}
T {MN1: the unit diode, vbn is its gate at 5 uA} 1360 180 0 0 0.2 0.2 {}
T {RNC: about 110 kohm, 5 uA} 1740 -240 0 0 0.2 0.2 {}
T {MNC: W/L a sixth of the unit,} 1760 180 0 0 0.2 0.2 {}
T {Vov about 2.4 times the unit} 1760 200 0 0 0.2 0.2 {}
N 120 30 120 90 {lab=n0}
N 120 -80 120 -30 {lab=iref}
N 40 -80 120 -80 {lab=iref}
N 160 120 220 120 {lab=iref}
N 220 -80 220 120 {lab=iref}
N 120 -80 220 -80 {lab=iref}
N 60 0 80 0 {lab=vbnc}
N 120 150 120 170 {lab=vss}
N 520 -290 520 -250 {lab=p0}
N 520 -190 520 -120 {lab=vbp}
N 520 -120 520 -60 {lab=vbp}
N 520 -60 520 90 {lab=vbp}
N 440 -320 480 -320 {lab=vbp}
N 440 -320 440 -120 {lab=vbp}
N 440 -120 520 -120 {lab=vbp}
N 520 -370 520 -350 {lab=vdd}
N 460 -220 480 -220 {lab=vbpc}
N 460 120 480 120 {lab=iref}
N 520 150 520 170 {lab=vss}
N 520 -60 560 -60 {lab=vbp}
N 920 -290 920 -60 {lab=vbpc}
N 920 -60 920 90 {lab=vbpc}
N 880 -320 880 -290 {lab=vbpc}
N 880 -290 920 -290 {lab=vbpc}
N 920 -370 920 -350 {lab=vdd}
N 860 120 880 120 {lab=iref}
N 920 150 920 170 {lab=vss}
N 920 -60 960 -60 {lab=vbpc}
N 1320 -290 1320 -250 {lab=p1}
N 1320 -190 1320 -60 {lab=vbn}
N 1320 -60 1320 90 {lab=vbn}
N 1280 90 1280 120 {lab=vbn}
N 1280 90 1320 90 {lab=vbn}
N 1260 -320 1280 -320 {lab=vbp}
N 1320 -370 1320 -350 {lab=vdd}
N 1260 -220 1280 -220 {lab=vbpc}
N 1320 150 1320 170 {lab=vss}
N 1320 -60 1360 -60 {lab=vbn}
N 1700 -170 1700 -60 {lab=vbnc}
N 1700 -60 1700 90 {lab=vbnc}
N 1660 90 1660 120 {lab=vbnc}
N 1660 90 1700 90 {lab=vbnc}
N 1700 -250 1700 -230 {lab=vdd}
N 1660 -200 1680 -200 {lab=vss}
N 1700 150 1700 170 {lab=vss}
N 1700 -60 1740 -60 {lab=vbnc}
C {ipin.sym} 40 -80 0 0 {name=p1 lab=iref}
C {opin.sym} 2000 -380 0 0 {name=p2 lab=vbn}
C {opin.sym} 2000 -350 0 0 {name=p3 lab=vbnc}
C {opin.sym} 2000 -320 0 0 {name=p4 lab=vbp}
C {opin.sym} 2000 -290 0 0 {name=p5 lab=vbpc}
C {iopin.sym} 2000 -230 0 0 {name=p6 lab=vdd}
C {iopin.sym} 2000 -200 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 100 0 0 0 {name=MN0C
L=1
W=1
body=vss
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 140 120 0 1 {name=MN0
L=2
W=1
body=vss
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -320 0 0 {name=MP0
L=2
W=4
body=vdd
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -220 0 0 {name=MP0C
L=1
W=4
body=vdd
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 500 120 0 0 {name=MN2
L=2
W=1
body=vss
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 520 -250 0 0 {name=l4 sig_type=std_logic lab=p0}
C {lab_pin.sym} 520 -370 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -220 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 460 120 0 0 {name=l7 sig_type=std_logic lab=iref}
C {lab_pin.sym} 520 170 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -60 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -320 0 0 {name=MPC
L=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 120 0 0 {name=MN3
L=2
W=1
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
C {lab_pin.sym} 920 -370 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 120 0 0 {name=l11 sig_type=std_logic lab=iref}
C {lab_pin.sym} 920 170 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -60 0 1 {name=l13 sig_type=std_logic lab=vbpc}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -320 0 0 {name=MP1
L=2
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 -220 0 0 {name=MP1C
L=1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 120 0 0 {name=MN1
L=2
W=1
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
C {lab_wire.sym} 1320 -250 0 0 {name=l14 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1260 -320 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -370 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -220 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1320 170 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -60 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 0 0 {name=RNC
W=0.35
L=120
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 120 0 0 {name=MNC
L=12
W=1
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
C {lab_pin.sym} 1700 -250 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 -200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -60 0 1 {name=l23 sig_type=std_logic lab=vbnc}
