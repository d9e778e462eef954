v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 to M4: minimum L for the least channel charge; W=8.4 for 250 ohm at tt,} 80 -400 0 0 0.2 0.2 {}
T {730 at ss at the pre-fold level, so the detector's strobe kick leaves} 80 -380 0 0 0.2 0.2 {}
T {little difference across the legs' mismatch (W=0.84: 9.7 kohm at ss,} 80 -360 0 0 0.2 0.2 {}
T {detector sigma 3.6 mV in circuit); four fingers for the junctions} 80 -340 0 0 0.2 0.2 {}
T {N and P of equal size, so their channel charges of opposite sign} 80 -290 0 0 0.2 0.2 {}
T {partly cancel at mid level; the two gates matched} 80 -270 0 0 0.2 0.2 {}
N 220 -220 220 -190 {lab=outp}
N 220 -220 480 -220 {lab=outp}
N 480 -220 480 -190 {lab=outp}
N 480 -220 620 -220 {lab=outp}
N 220 -130 220 -100 {lab=a}
N 220 -100 480 -100 {lab=a}
N 480 -130 480 -100 {lab=a}
N 80 -100 220 -100 {lab=a}
N 160 -160 180 -160 {lab=en}
N 420 -160 440 -160 {lab=enb}
N 220 80 220 110 {lab=outn}
N 220 80 480 80 {lab=outn}
N 480 80 480 110 {lab=outn}
N 480 80 620 80 {lab=outn}
N 220 170 220 200 {lab=b}
N 220 200 480 200 {lab=b}
N 480 170 480 200 {lab=b}
N 80 200 220 200 {lab=b}
N 160 140 180 140 {lab=en}
N 420 140 440 140 {lab=enb}
C {ipin.sym} 80 -100 0 0 {name=p1 lab=a}
C {ipin.sym} 80 200 0 0 {name=p2 lab=b}
C {ipin.sym} 80 300 0 0 {name=p3 lab=en}
C {ipin.sym} 80 330 0 0 {name=p4 lab=enb}
C {opin.sym} 620 -220 0 0 {name=p5 lab=outp}
C {opin.sym} 620 80 0 0 {name=p6 lab=outn}
C {iopin.sym} 80 390 0 1 {name=p7 lab=vdd}
C {iopin.sym} 80 420 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -160 0 0 {name=M1
L=0.15
W=8.4
body=vss
nf=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 460 -160 2 1 {name=M2
L=0.15
W=8.4
body=vdd
nf=4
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
C {lab_pin.sym} 160 -160 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -160 0 0 {name=l2 sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet3_01v8.sym} 200 140 0 0 {name=M3
L=0.15
W=8.4
body=vss
nf=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 460 140 2 1 {name=M4
L=0.15
W=8.4
body=vdd
nf=4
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
C {lab_pin.sym} 160 140 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 140 0 0 {name=l4 sig_type=std_logic lab=enb}
