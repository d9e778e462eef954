v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 M2: minimum L for least channel charge; about 2 kohm, small against the 10 to 20 kohm loads} 60 -380 0 0 0.2 0.2 {}
T {N and P of equal size, so their channel charges of opposite sign partly cancel at mid level} 60 -355 0 0 0.2 0.2 {}
T {M3 M4: matched to M1, M2, both legs get the same injection} 360 100 0 0 0.2 0.2 {}
N 220 -230 260 -230 {lab=outp}
N 260 -230 300 -230 {lab=outp}
N 260 -280 260 -230 {lab=outp}
N 260 -280 460 -280 {lab=outp}
N 220 -170 260 -170 {lab=a}
N 260 -170 300 -170 {lab=a}
N 260 -170 260 -120 {lab=a}
N 80 -120 260 -120 {lab=a}
N 80 -200 180 -200 {lab=en}
N 340 -200 420 -200 {lab=enb}
N 220 30 260 30 {lab=outn}
N 260 30 300 30 {lab=outn}
N 260 -20 260 30 {lab=outn}
N 260 -20 460 -20 {lab=outn}
N 220 90 260 90 {lab=b}
N 260 90 300 90 {lab=b}
N 260 90 260 140 {lab=b}
N 80 140 260 140 {lab=b}
C {ipin.sym} 80 -120 0 0 {name=p1 lab=a}
C {ipin.sym} 80 140 0 0 {name=p2 lab=b}
C {ipin.sym} 80 -200 0 0 {name=p3 lab=en}
C {ipin.sym} 420 -200 2 0 {name=p4 lab=enb}
C {opin.sym} 460 -280 0 0 {name=p5 lab=outp}
C {opin.sym} 460 -20 0 0 {name=p6 lab=outn}
C {iopin.sym} 60 220 0 1 {name=p7 lab=vdd}
C {iopin.sym} 60 250 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 2 0 {name=M2
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M3
L=0.15
W=0.84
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
C {sky130_fd_pr/pfet_01v8.sym} 320 60 2 0 {name=M4
L=0.15
W=0.84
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
C {lab_pin.sym} 220 -200 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -200 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 60 0 0 {name=l3 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 60 0 1 {name=l4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 60 0 0 {name=l6 sig_type=std_logic lab=vdd}
