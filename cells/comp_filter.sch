v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RFP, RFN 10 kohm: with CF a 5 ns pole, short against the 50 ns before a strobe} 120 -300 0 0 0.2 0.2 {}
T {CF 0.25 pF takes the kick charge (about 10 fC) as a 40 mV step} 380 -160 0 0 0.2 0.2 {}
N 80 -220 170 -220 {lab=inp}
N 230 -220 340 -220 {lab=outp}
N 340 -220 340 -150 {lab=outp}
N 340 -220 460 -220 {lab=outp}
N 80 -40 170 -40 {lab=inn}
N 230 -40 340 -40 {lab=outn}
N 340 -90 340 -40 {lab=outn}
N 340 -40 460 -40 {lab=outn}
N 200 -20 200 40 {lab=vss}
N 80 40 200 40 {lab=vss}
C {ipin.sym} 80 -220 0 0 {name=p1 lab=inp}
C {ipin.sym} 80 -40 0 0 {name=p2 lab=inn}
C {opin.sym} 460 -220 0 0 {name=p3 lab=outp}
C {opin.sym} 460 -40 0 0 {name=p4 lab=outn}
C {iopin.sym} 80 40 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -220 3 0 {name=RFP
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 -40 3 0 {name=RFN
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -120 0 0 {name=CF
model=cap_mim_m3_1
W=11.2
L=11.2
MF=1
spiceprefix=X}
C {lab_pin.sym} 200 -200 3 0 {name=l1 sig_type=std_logic lab=vss}
