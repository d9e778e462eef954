v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements of the code lines} 0 20 0 0 0.2 0.2 {}
T {unit W=0.5 L=12.3: Iu about 0.18 uA, a 2.3 mV step at stage 1, reach +-16 mV (untrimmed sigma 8.6 mV at ss)} 380 -320 0 0 0.2 0.2 {}
T {MS3 to MS0: 8, 4, 2, 1 parallel units, one code step = 2 Iu} 380 -300 0 0 0.2 0.2 {}
T {no cascode: the pre-fold nodes reach 1.1 V, no room at ss; the long channel keeps the output conductance small} 380 -280 0 0 0.2 0.2 {}
T {MP to ioutp when tk = 1, MQ to ioutn when tk = 0} 400 30 0 0 0.2 0.2 {}
T {minimum size: under 1 uA each} 400 50 0 0 0.2 0.2 {}
T {MSH: one unit, half a code step in Idiff} 1360 -120 0 0 0.2 0.2 {}
T {MPH: to ioutn when half = 1, against the code, so the search rounds} 1100 250 0 0 0.2 0.2 {}
T {MDH: dumped when half = 0, the source stays on} 1100 270 0 0 0.2 0.2 {}
T {vbpc is not used, kept for the shared port list} -330 90 0 0 0.2 0.2 {}
N 40 100 60 100 {lab=t3,t2,t1,t0}
N 140 100 180 100 {lab=t3b,t2b,t1b,t0b}
N 40 200 60 200 {lab=half}
N 140 200 180 200 {lab=halfb}
N 420 -250 420 -230 {lab=vdd}
N 380 -200 380 -140 {lab=vbp}
N 420 -170 420 -100 {lab=c3}
N 620 -250 620 -230 {lab=vdd}
N 580 -200 580 -140 {lab=vbp}
N 620 -170 620 -100 {lab=c2}
N 820 -250 820 -230 {lab=vdd}
N 780 -200 780 -140 {lab=vbp}
N 820 -170 820 -100 {lab=c1}
N 1020 -250 1020 -230 {lab=vdd}
N 980 -200 980 -140 {lab=vbp}
N 1020 -170 1020 -100 {lab=c0}
N 1320 -250 1320 -230 {lab=vdd}
N 1280 -200 1280 -140 {lab=vbp}
N 280 -140 380 -140 {lab=vbp}
N 380 -140 580 -140 {lab=vbp}
N 580 -140 780 -140 {lab=vbp}
N 780 -140 980 -140 {lab=vbp}
N 980 -140 1280 -140 {lab=vbp}
N 520 90 520 120 {lab=c3,c2,c1,c0}
N 780 90 780 120 {lab=c3,c2,c1,c0}
N 460 150 480 150 {lab=t3b,t2b,t1b,t0b}
N 720 150 740 150 {lab=t3,t2,t1,t0}
N 1320 -170 1320 60 {lab=ch}
N 1220 60 1320 60 {lab=ch}
N 1220 60 1220 120 {lab=ch}
N 1320 60 1420 60 {lab=ch}
N 1420 60 1420 120 {lab=ch}
N 1160 150 1180 150 {lab=halfb}
N 1360 150 1380 150 {lab=half}
N 1420 180 1420 200 {lab=vss}
N 520 180 520 320 {lab=ioutp}
N 520 320 1600 320 {lab=ioutp}
N 780 180 780 360 {lab=ioutn}
N 780 360 1220 360 {lab=ioutn}
N 1220 360 1600 360 {lab=ioutn}
N 1220 180 1220 360 {lab=ioutn}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=t3}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=t2}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=t1}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=t0}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=half}
C {opin.sym} 1600 320 0 0 {name=p6 lab=ioutp}
C {opin.sym} 1600 360 0 0 {name=p7 lab=ioutn}
C {ipin.sym} -200 20 0 0 {name=p8 lab=vbp}
C {ipin.sym} -200 50 0 0 {name=p9 lab=vbpc}
C {iopin.sym} -200 120 0 1 {name=p10 lab=vdd}
C {iopin.sym} -200 150 0 1 {name=p11 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 100 0 0 {name=X3,X2,X1,X0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=t3b,t2b,t1b,t0b}
C {sky130_stdcells/inv_1.sym} 100 200 0 0 {name=XH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 200 0 0 {name=l3 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 200 0 1 {name=l4 sig_type=std_logic lab=halfb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 0 {name=MS3
L=12.3
W=0.5
body=vdd
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -250 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l6 sig_type=std_logic lab=c3}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -200 0 0 {name=MS2
L=12.3
W=0.5
body=vdd
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l8 sig_type=std_logic lab=c2}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -200 0 0 {name=MS1
L=12.3
W=0.5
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
C {lab_pin.sym} 820 -250 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l10 sig_type=std_logic lab=c1}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -200 0 0 {name=MS0
L=12.3
W=0.5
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
C {lab_pin.sym} 1020 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 sig_type=std_logic lab=c0}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -200 0 0 {name=MSH
L=12.3
W=0.5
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
C {lab_pin.sym} 1320 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet3_01v8.sym} 500 150 0 0 {name=MP3,MP2,MP1,MP0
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
C {sky130_fd_pr/pfet3_01v8.sym} 760 150 0 0 {name=MQ3,MQ2,MQ1,MQ0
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
C {lab_pin.sym} 520 90 0 1 {name=l15 sig_type=std_logic lab=c3,c2,c1,c0}
C {lab_pin.sym} 780 90 0 1 {name=l16 sig_type=std_logic lab=c3,c2,c1,c0}
C {lab_pin.sym} 460 150 0 0 {name=l17 sig_type=std_logic lab=t3b,t2b,t1b,t0b}
C {lab_pin.sym} 720 150 0 0 {name=l18 sig_type=std_logic lab=t3,t2,t1,t0}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 150 0 0 {name=MPH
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
C {sky130_fd_pr/pfet3_01v8.sym} 1400 150 0 0 {name=MDH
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
C {lab_wire.sym} 1320 -170 0 0 {name=l19 sig_type=std_logic lab=ch}
C {lab_pin.sym} 1160 150 0 0 {name=l20 sig_type=std_logic lab=halfb}
C {lab_pin.sym} 1360 150 0 0 {name=l21 sig_type=std_logic lab=half}
C {lab_pin.sym} 1420 200 0 1 {name=l22 sig_type=std_logic lab=vss}
