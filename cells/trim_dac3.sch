v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {complements of the code lines} 0 20 0 0 0.2 0.2 {}
T {unit W=0.42 L=20 on vt: Iu about 25 nA} 380 -320 0 0 0.2 0.2 {}
T {MS3 to MS0: 8, 4, 2, 1 parallel units, one code step = 2 Iu} 380 -300 0 0 0.2 0.2 {}
T {no cascode: c sits near 0.45 V; the long channel keeps the output conductance small} 380 -280 0 0 0.2 0.2 {}
T {MP to ip when tk = 1, MQ to iout when tk = 0} 400 30 0 0 0.2 0.2 {}
T {minimum size: under 1 uA each} 400 50 0 0 0.2 0.2 {}
T {MSH: one unit, half a code step in Idiff} 1360 -120 0 0 0.2 0.2 {}
T {MPH: to iout when half = 1, against the code, so the search rounds} 1100 250 0 0 0.2 0.2 {}
T {MDH: dumped when half = 0, the source stays on} 1100 270 0 0 0.2 0.2 {}
N 40 100 60 100 {lab=t3,t2,t1,t0}
N 140 100 180 100 {lab=t3b,t2b,t1b,t0b}
N 40 200 60 200 {lab=half}
N 140 200 180 200 {lab=halfb}
N 420 -250 420 -230 {lab=vdd}
N 380 -200 380 -140 {lab=vt}
N 420 -170 420 -100 {lab=c3}
N 620 -250 620 -230 {lab=vdd}
N 580 -200 580 -140 {lab=vt}
N 620 -170 620 -100 {lab=c2}
N 820 -250 820 -230 {lab=vdd}
N 780 -200 780 -140 {lab=vt}
N 820 -170 820 -100 {lab=c1}
N 1020 -250 1020 -230 {lab=vdd}
N 980 -200 980 -140 {lab=vt}
N 1020 -170 1020 -100 {lab=c0}
N 1320 -250 1320 -230 {lab=vdd}
N 1280 -200 1280 -140 {lab=vt}
N 280 -140 380 -140 {lab=vt}
N 380 -140 580 -140 {lab=vt}
N 580 -140 780 -140 {lab=vt}
N 780 -140 980 -140 {lab=vt}
N 980 -140 1280 -140 {lab=vt}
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
N 520 180 520 320 {lab=ip}
N 520 320 1600 320 {lab=ip}
N 780 180 780 360 {lab=iout}
N 780 360 1220 360 {lab=iout}
N 1220 360 1600 360 {lab=iout}
N 1220 180 1220 360 {lab=iout}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=t3}
C {ipin.sym} -200 -130 0 0 {name=p2 lab=t2}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=t1}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=t0}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=half}
C {opin.sym} 2100 360 0 0 {name=p7 lab=iout}
C {ipin.sym} -200 20 0 0 {name=p8 lab=vbp}
C {iopin.sym} -200 120 0 1 {name=p10 lab=vdd}
C {iopin.sym} -200 150 0 1 {name=p11 lab=vss}
C {sky130_stdcells/inv_1.sym} 100 100 0 0 {name=X3,X2,X1,X0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=t3,t2,t1,t0}
C {lab_pin.sym} 180 100 0 1 {name=l2 sig_type=std_logic lab=t3b,t2b,t1b,t0b}
C {sky130_stdcells/inv_1.sym} 100 200 0 0 {name=XH VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 40 200 0 0 {name=l3 sig_type=std_logic lab=half}
C {lab_pin.sym} 180 200 0 1 {name=l4 sig_type=std_logic lab=halfb}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -200 0 0 {name=MS3
L=20
W=0.42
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
L=20
W=0.42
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
L=20
W=0.42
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
L=20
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
C {lab_pin.sym} 1020 -250 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 sig_type=std_logic lab=c0}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -200 0 0 {name=MSH
L=20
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
C {lab_pin.sym} 1320 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l14 sig_type=std_logic lab=vt}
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
T {MR: one unit from vbp, about 100 nA} -220 -560 0 0 0.2 0.2 {}
T {MN1 MN2: into MD} -220 -540 0 0 0.2 0.2 {}
T {MD: four units, MN2 2.5% narrower: a unit carries 0.24 of MR's, step 4.0 to 4.2 mV at stage 3's input} -220 -520 0 0 0.2 0.2 {}
T {MSA MSB: one unit each into ip and iout, net zero: the mirror never starts from off} 1460 -320 0 0 0.2 0.2 {}
T {MM1 MM2: W=1 L=4, a few % apart; ip leaves iout, so iout = (15 - 2c + half) Iu} 1760 500 0 0 0.2 0.2 {}
T {into stage 2's c: a higher code lowers fref, d = out - fref rises} 1760 520 0 0 0.2 0.2 {}
N -80 -420 -80 -380 {lab=nr}
N -120 -350 -120 -380 {lab=nr}
N -120 -380 -80 -380 {lab=nr}
N -120 -350 -120 -300 {lab=nr}
N -120 -300 40 -300 {lab=nr}
N 40 -300 40 -350 {lab=nr}
N 80 -420 80 -380 {lab=vt}
N 40 -450 40 -420 {lab=vt}
N 40 -420 80 -420 {lab=vt}
N 1280 -140 1480 -140 {lab=vt}
N 1480 -140 1680 -140 {lab=vt}
N 1480 -200 1480 -140 {lab=vt}
N 1680 -200 1680 -140 {lab=vt}
N 1600 320 1820 320 {lab=ip}
N 1820 320 1820 350 {lab=ip}
N 1780 350 1820 350 {lab=ip}
N 1820 350 1820 370 {lab=ip}
N 1780 350 1780 400 {lab=ip}
N 1780 400 1780 460 {lab=ip}
N 1780 460 1940 460 {lab=ip}
N 1940 460 1940 400 {lab=ip}
N 1600 360 1980 360 {lab=iout}
N 1980 360 2100 360 {lab=iout}
N 1980 360 1980 370 {lab=iout}
C {sky130_fd_pr/pfet3_01v8.sym} -100 -450 0 0 {name=MR
L=20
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
C {lab_pin.sym} -80 -480 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -450 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet3_01v8.sym} -100 -350 0 0 {name=MN1
L=4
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
C {lab_pin.sym} -80 -320 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 60 -350 0 0 {name=MN2
L=4
W=0.975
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
C {lab_pin.sym} 80 -320 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 60 -450 0 0 {name=MD
L=20
W=0.42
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
C {lab_pin.sym} 80 -480 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 80 -400 0 0 {name=l28 sig_type=std_logic lab=vt}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -200 0 0 {name=MSA
L=20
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
C {lab_pin.sym} 1520 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -170 0 1 {name=l30 sig_type=std_logic lab=ip}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -200 0 0 {name=MSB
L=20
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
C {lab_pin.sym} 1720 -250 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -170 0 1 {name=l32 sig_type=std_logic lab=iout}
C {sky130_fd_pr/nfet3_01v8.sym} 1800 400 0 0 {name=MM1
L=4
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
C {lab_pin.sym} 1820 430 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 400 0 0 {name=MM2
L=4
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
C {lab_pin.sym} 1980 430 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1520 -250 1520 -230 {lab=vdd}
N 1720 -250 1720 -230 {lab=vdd}
C {lab_wire.sym} 1700 320 0 0 {name=l35 sig_type=std_logic lab=ip}
C {lab_wire.sym} -40 -300 0 0 {name=l36 sig_type=std_logic lab=nr}
