v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {X0: the line sees one kit-cell edge} -600 -60 0 0 0.2 0.2 {}
T {XTD: the detector strobes at s1} -340 180 0 0 0.2 0.2 {}
T {segment k of 5, tap s(k+1) rises k segment delays after s1} 100 -380 0 0 0.2 0.2 {}
T {MPS MNS: starved by 2 units (5 uA a unit) from vbps, vbns, one device each} 100 -350 0 0 0.2 0.2 {}
T {MP MN: switches, minimum, they only steer the starved current} 100 -330 0 0 0.2 0.2 {}
T {C: 4.15 um a side, the tap spacing equals the mean stage delay (about 5.9 ns at tt)} 100 280 0 0 0.2 0.2 {}
T {a rising edge crosses one NMOS- and one PMOS-starved ramp, as a falling edge does} 100 300 0 0 0.2 0.2 {}
T {XB: restores the edge and drives the next segment} 860 -120 0 0 0.2 0.2 {}
T {XT: a buffer for each tap, so taps do not load the line} 860 -100 0 0 0.2 0.2 {}
T {vbns, vbps: the tree's vbn and vbp copied for the line alone,} -600 360 0 0 0.2 0.2 {}
T {so the starved gates' kicks stay off the stages' bias} -600 380 0 0 0.2 0.2 {}
T {MLP MLPC MLN: as MP1 MP1C MN1 of the tree, one unit} -600 720 0 0 0.2 0.2 {}
T {MLF MLQ: as MN2 MP0 of the tree, two units; MLQ a plain diode:} -600 740 0 0 0.2 0.2 {}
T {with MP0C's cascode it held ngspice to steps of tens of ps} -600 760 0 0 0.2 0.2 {}
N -640 0 -540 0 {lab=clk}
N -460 0 -380 0 {lab=n0}
N -380 -120 -380 0 {lab=n0}
N -380 -120 -300 -120 {lab=n0}
N -380 0 -380 120 {lab=n0}
N -380 120 -300 120 {lab=n0}
N -380 0 -120 0 {lab=n0}
N -220 -120 -140 -120 {lab=s1}
N -220 120 -140 120 {lab=sdet}
N 220 -250 220 -230 {lab=vdd}
N 160 -200 180 -200 {lab=vbps}
N 220 -170 220 -120 {lab=p1a,p2a,p3a,p4a,p5a}
N 220 -60 220 -10 {lab=a1,a2,a3,a4,a5}
N 220 -10 220 40 {lab=a1,a2,a3,a4,a5}
N 220 -10 340 -10 {lab=a1,a2,a3,a4,a5}
N 340 -10 340 60 {lab=a1,a2,a3,a4,a5}
N 140 -90 180 -90 {lab=n0,n1,n2,n3,n4}
N 140 -90 140 -10 {lab=n0,n1,n2,n3,n4}
N 140 -10 140 70 {lab=n0,n1,n2,n3,n4}
N 140 70 180 70 {lab=n0,n1,n2,n3,n4}
N 220 100 220 150 {lab=m1a,m2a,m3a,m4a,m5a}
N 160 180 180 180 {lab=vbns}
N 220 210 220 230 {lab=vss}
N 340 120 340 140 {lab=vss}
N 620 -250 620 -230 {lab=vdd}
N 560 -200 580 -200 {lab=vbps}
N 620 -170 620 -120 {lab=p1b,p2b,p3b,p4b,p5b}
N 620 -60 620 -10 {lab=c1,c2,c3,c4,c5}
N 620 -10 620 40 {lab=c1,c2,c3,c4,c5}
N 620 -10 740 -10 {lab=c1,c2,c3,c4,c5}
N 740 -10 740 60 {lab=c1,c2,c3,c4,c5}
N 540 -90 580 -90 {lab=a1,a2,a3,a4,a5}
N 540 -90 540 -10 {lab=a1,a2,a3,a4,a5}
N 540 -10 540 70 {lab=a1,a2,a3,a4,a5}
N 540 70 580 70 {lab=a1,a2,a3,a4,a5}
N 620 100 620 150 {lab=m1b,m2b,m3b,m4b,m5b}
N 560 180 580 180 {lab=vbns}
N 620 210 620 230 {lab=vss}
N 740 120 740 140 {lab=vss}
N 60 -10 140 -10 {lab=n0,n1,n2,n3,n4}
N 340 -10 540 -10 {lab=a1,a2,a3,a4,a5}
N 740 -10 880 -10 {lab=c1,c2,c3,c4,c5}
N 960 -10 1040 -10 {lab=n1,n2,n3,n4,n5}
N 1040 -10 1120 -10 {lab=n1,n2,n3,n4,n5}
N 1040 -10 1040 100 {lab=n1,n2,n3,n4,n5}
N 1200 -10 1280 -10 {lab=s2,s3,s4,s5,s6}
N -480 490 -480 530 {lab=lp1}
N -480 590 -480 610 {lab=vbns}
N -480 610 -480 630 {lab=vbns}
N -520 660 -540 660 {lab=vbns}
N -540 660 -540 610 {lab=vbns}
N -540 610 -480 610 {lab=vbns}
N -230 490 -230 590 {lab=vbps}
N -230 590 -230 610 {lab=vbps}
N -230 610 -230 630 {lab=vbps}
N -270 460 -290 460 {lab=vbps}
N -290 460 -290 610 {lab=vbps}
N -290 610 -230 610 {lab=vbps}
C {ipin.sym} -640 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -640 260 0 0 {name=p2 lab=vbn}
C {ipin.sym} -640 290 0 0 {name=p3 lab=vbp}
C {ipin.sym} -640 320 0 0 {name=p13 lab=vbpc}
C {opin.sym} -140 -120 0 0 {name=p4 lab=s1}
C {opin.sym} 1440 -100 0 0 {name=p5 lab=s2}
C {opin.sym} 1440 -70 0 0 {name=p6 lab=s3}
C {opin.sym} 1440 -40 0 0 {name=p7 lab=s4}
C {opin.sym} 1440 -10 0 0 {name=p8 lab=s5}
C {opin.sym} 1440 20 0 0 {name=p9 lab=s6}
C {opin.sym} -140 120 0 0 {name=p10 lab=sdet}
C {iopin.sym} -640 350 0 1 {name=p11 lab=vdd}
C {iopin.sym} -640 380 0 1 {name=p12 lab=vss}
C {sky130_stdcells/buf_2.sym} -500 0 0 0 {name=X0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} -260 -120 0 0 {name=XT1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} -260 120 0 0 {name=XTD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} -460 0 0 0 {name=l1 sig_type=std_logic lab=n0}
C {lab_pin.sym} -120 0 0 1 {name=l2 sig_type=std_logic lab=n0}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -200 0 0 {name=MPS1a,MPS2a,MPS3a,MPS4a,MPS5a
L=2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -90 0 0 {name=MP1a,MP2a,MP3a,MP4a,MP5a
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 70 0 0 {name=MN1a,MN2a,MN3a,MN4a,MN5a
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 200 180 0 0 {name=MNS1a,MNS2a,MNS3a,MNS4a,MNS5a
L=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 90 0 0 {name=C1a,C2a,C3a,C4a,C5a
model=cap_mim_m3_1
W=4.15
L=4.15
MF=1
spiceprefix=X}
C {lab_pin.sym} 220 -250 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l4 sig_type=std_logic lab=vbps}
C {lab_wire.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=p1a,p2a,p3a,p4a,p5a}
C {lab_wire.sym} 220 150 0 0 {name=l6 sig_type=std_logic lab=m1a,m2a,m3a,m4a,m5a}
C {lab_pin.sym} 160 180 0 0 {name=l7 sig_type=std_logic lab=vbns}
C {lab_pin.sym} 220 230 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 140 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -200 0 0 {name=MPS1b,MPS2b,MPS3b,MPS4b,MPS5b
L=2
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -90 0 0 {name=MP1b,MP2b,MP3b,MP4b,MP5b
L=0.15
W=0.84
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
C {sky130_fd_pr/nfet3_01v8.sym} 600 70 0 0 {name=MN1b,MN2b,MN3b,MN4b,MN5b
L=0.15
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
C {sky130_fd_pr/nfet3_01v8.sym} 600 180 0 0 {name=MNS1b,MNS2b,MNS3b,MNS4b,MNS5b
L=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 90 0 0 {name=C1b,C2b,C3b,C4b,C5b
model=cap_mim_m3_1
W=4.15
L=4.15
MF=1
spiceprefix=X}
C {lab_pin.sym} 620 -250 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -200 0 0 {name=l11 sig_type=std_logic lab=vbps}
C {lab_wire.sym} 620 -120 0 0 {name=l12 sig_type=std_logic lab=p1b,p2b,p3b,p4b,p5b}
C {lab_wire.sym} 620 150 0 0 {name=l13 sig_type=std_logic lab=m1b,m2b,m3b,m4b,m5b}
C {lab_pin.sym} 560 180 0 0 {name=l14 sig_type=std_logic lab=vbns}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 140 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -10 0 0 {name=l17 sig_type=std_logic lab=n0,n1,n2,n3,n4}
C {lab_wire.sym} 340 -10 0 0 {name=l18 sig_type=std_logic lab=a1,a2,a3,a4,a5}
C {sky130_stdcells/buf_1.sym} 920 -10 0 0 {name=XB1,XB2,XB3,XB4,XB5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/buf_2.sym} 1160 -10 0 0 {name=XT2,XT3,XT4,XT5,XT6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_wire.sym} 740 -10 0 0 {name=l19 sig_type=std_logic lab=c1,c2,c3,c4,c5}
C {lab_pin.sym} 1040 100 0 1 {name=l20 sig_type=std_logic lab=n1,n2,n3,n4,n5}
C {lab_pin.sym} 1280 -10 0 1 {name=l21 sig_type=std_logic lab=s2,s3,s4,s5,s6}
C {sky130_fd_pr/pfet3_01v8.sym} -500 460 0 0 {name=MLP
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -500 560 0 0 {name=MLPC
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
C {sky130_fd_pr/nfet3_01v8.sym} -500 660 0 0 {name=MLN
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
C {sky130_fd_pr/pfet3_01v8.sym} -250 460 0 0 {name=MLQ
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
C {sky130_fd_pr/nfet3_01v8.sym} -250 660 0 0 {name=MLF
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
C {lab_pin.sym} -520 460 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 430 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 560 0 0 {name=l24 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} -480 610 0 1 {name=l25 sig_type=std_logic lab=vbns}
C {lab_pin.sym} -480 690 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -230 430 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -230 610 0 1 {name=l29 sig_type=std_logic lab=vbps}
C {lab_pin.sym} -270 660 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -230 690 0 1 {name=l31 sig_type=std_logic lab=vss}
