v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MB1 MB1C: one PMOS unit, 5 uA} -200 -520 0 0 0.2 0.2 {}
T {MB2: W/L = 4, Vdsat about 0.12 V,} 60 440 0 0 0.2 0.2 {}
T {so a tail fits under 0.2 V sources} 60 460 0 0 0.2 0.2 {}
T {M1 M2: wide lvt, 2/gm about 1.4 kohm,} 360 280 0 0 0.2 0.2 {}
T {so RE is most of the degeneration} 360 300 0 0 0.2 0.2 {}
T {RE: about 9.6 kohm, gain centred between ss and ff} 560 520 0 0 0.2 0.2 {}
T {RE + 2/gm = 2 RL / pre-fold gain} 560 540 0 0 0.2 0.2 {}
T {MT1 MT2: I1 = 100 uA, 20 units: the signal current 30% of it} 360 620 0 0 0.2 0.2 {}
T {MP1 MP2: I_P = 170 uA, 34 units} 560 -520 0 0 0.2 0.2 {}
T {MC1 MC2: 55 uA mean, 11 cascode units} 560 -500 0 0 0.2 0.2 {}
T {RL = 4 x 2.5 kohm: 34 uA signal gives +-0.34 V} 560 220 0 0 0.2 0.2 {}
T {MOT: I_F = 60 uA, 12 units, so RTO is only 2.5 kohm} 1360 -540 0 0 0.2 0.2 {}
T {RTO: out = m + I_F RT, about 0.15 V, V/R over corners} 1360 -520 0 0 0.2 0.2 {}
T {MXT: one unit; MSM: 9 units, 45 uA; the pair keeps I0 = 20 uA} 1360 -500 0 0 0.2 0.2 {}
T {MX1 + MX1B, MX2 + MX2B: 50 fingers a side, 25 feed back (k = 0.5)} 1360 -40 0 0 0.2 0.2 {}
T {L = 0.65 lifts m 0.15 V and cuts gds: Vsd >= 0.28 V at ff; n-well on m} 1360 -20 0 0 0.2 0.2 {}
T {MS1 MS2: I_S = 15 uA, 3 units, above k I0 = 10 uA} 1360 420 0 0 0.2 0.2 {}
T {MG1 MG2: wide lvt, f1 and f2 about 0.2 V above vss} 1360 440 0 0 0.2 0.2 {}
T {MG1 draws I_S - k I_X1 from a2, MG2 from a1} 1360 460 0 0 0.2 0.2 {}
T {RC1 RC2: 170 kohm, load v1 and v2 by RL/16 only} 2560 20 0 0 0.2 0.2 {}
T {MCS1 MCS2: two units stacked, 2.5 uA:} 2440 250 0 0 0.2 0.2 {}
T {c about V_R + 50 mV below the mean} 2440 270 0 0 0.2 0.2 {}
T {MORT, RTR, MSMR: as MOT, RTO, MSM (matched)} 2260 -540 0 0 0.2 0.2 {}
T {MXRT: one unit, MXR carries I0 = 20 uA} 2260 -520 0 0 0.2 0.2 {}
T {MXR: one whole max-pair side at I0} 2740 -40 0 0 0.2 0.2 {}
T {vbnc is not used, kept for the shared port list} -420 60 0 0 0.2 0.2 {}
N 20 -450 20 -430 {lab=vdd}
N -40 -400 -20 -400 {lab=vbp}
N -40 -280 -20 -280 {lab=vbpc}
N 20 -370 20 -310 {lab=nbc}
N 20 -250 20 100 {lab=nb}
N 20 100 20 370 {lab=nb}
N -20 370 -20 400 {lab=nb}
N -20 370 20 370 {lab=nb}
N 20 100 40 100 {lab=nb}
N 20 430 20 450 {lab=vss}
N 320 430 320 470 {lab=s1}
N 320 470 320 510 {lab=s1}
N 320 470 670 470 {lab=s1}
N 1080 430 1080 470 {lab=s2}
N 1080 470 1080 510 {lab=s2}
N 730 470 1080 470 {lab=s2}
N 700 490 700 510 {lab=vss}
N 260 540 280 540 {lab=nb}
N 1120 540 1140 540 {lab=nb}
N 320 570 320 590 {lab=vss}
N 1080 570 1080 590 {lab=vss}
N 200 400 280 400 {lab=inp}
N 1120 400 1200 400 {lab=inn}
N 520 -450 520 -430 {lab=vdd}
N 460 -400 480 -400 {lab=vbp}
N 460 -280 480 -280 {lab=vbpc}
N 880 -450 880 -430 {lab=vdd}
N 920 -400 940 -400 {lab=vbp}
N 920 -280 940 -280 {lab=vbpc}
N 520 -370 520 -340 {lab=a1}
N 520 -340 520 -310 {lab=a1}
N 320 -340 320 370 {lab=a1}
N 320 -340 520 -340 {lab=a1}
N 880 -370 880 -340 {lab=a2}
N 880 -340 880 -310 {lab=a2}
N 1080 -340 1080 370 {lab=a2}
N 880 -340 1080 -340 {lab=a2}
N 480 -130 500 -130 {lab=vss}
N 520 -100 520 -70 {lab=u1}
N 480 -40 500 -40 {lab=vss}
N 480 -130 480 -40 {lab=vss}
N 520 -10 520 20 {lab=t1}
N 480 50 500 50 {lab=vss}
N 480 -40 480 50 {lab=vss}
N 520 80 520 110 {lab=w1}
N 480 140 500 140 {lab=vss}
N 480 50 480 140 {lab=vss}
N 520 170 520 210 {lab=vss}
N 480 140 480 210 {lab=vss}
N 480 210 520 210 {lab=vss}
N 520 210 520 230 {lab=vss}
N 900 -130 920 -130 {lab=vss}
N 880 -100 880 -70 {lab=u2}
N 900 -40 920 -40 {lab=vss}
N 920 -130 920 -40 {lab=vss}
N 880 -10 880 20 {lab=t2}
N 900 50 920 50 {lab=vss}
N 920 -40 920 50 {lab=vss}
N 880 80 880 110 {lab=w2}
N 900 140 920 140 {lab=vss}
N 920 50 920 140 {lab=vss}
N 880 170 880 210 {lab=vss}
N 920 140 920 210 {lab=vss}
N 880 210 920 210 {lab=vss}
N 880 210 880 230 {lab=vss}
N 520 -250 520 -200 {lab=v1}
N 520 -200 520 -160 {lab=v1}
N 520 -200 620 -200 {lab=v1}
N 880 -250 880 -200 {lab=v2}
N 880 -200 880 -160 {lab=v2}
N 780 -200 880 -200 {lab=v2}
N 1420 -370 1420 -350 {lab=out}
N 1420 -350 1420 -320 {lab=out}
N 1340 -350 1420 -350 {lab=out}
N 1420 -260 1420 -240 {lab=m}
N 1420 -240 1620 -240 {lab=m}
N 1620 -370 1620 -240 {lab=m}
N 1620 -240 1620 -200 {lab=m}
N 1620 -240 1680 -240 {lab=m}
N 1380 -290 1400 -290 {lab=vss}
N 1420 -450 1420 -430 {lab=vdd}
N 1620 -450 1620 -430 {lab=vdd}
N 1360 -400 1380 -400 {lab=vbp}
N 1560 -400 1580 -400 {lab=vbp}
N 1560 -170 1580 -170 {lab=vbn}
N 1620 -140 1620 -120 {lab=vss}
N 1420 40 1420 70 {lab=m}
N 1420 40 1580 40 {lab=m}
N 1580 40 1580 70 {lab=m}
N 1580 40 1780 40 {lab=m}
N 1780 40 1780 70 {lab=m}
N 1780 40 1940 40 {lab=m}
N 1940 40 1940 70 {lab=m}
N 1360 100 1380 100 {lab=v1}
N 1520 100 1540 100 {lab=v1}
N 1820 100 1840 100 {lab=v2}
N 1980 100 2000 100 {lab=v2}
N 1580 130 1580 150 {lab=vss}
N 1780 130 1780 150 {lab=vss}
N 1420 130 1420 280 {lab=f1}
N 1420 280 1420 310 {lab=f1}
N 1280 260 1280 280 {lab=f1}
N 1280 280 1420 280 {lab=f1}
N 1940 130 1940 280 {lab=f2}
N 1940 280 1940 310 {lab=f2}
N 2080 260 2080 280 {lab=f2}
N 1940 280 2080 280 {lab=f2}
N 1280 180 1280 200 {lab=a2}
N 2080 180 2080 200 {lab=a1}
N 1360 340 1380 340 {lab=nb}
N 1220 230 1240 230 {lab=nb}
N 1980 340 2000 340 {lab=nb}
N 2120 230 2140 230 {lab=nb}
N 1420 370 1420 390 {lab=vss}
N 1940 370 1940 390 {lab=vss}
N 2300 90 2300 130 {lab=c}
N 2300 130 2400 130 {lab=c}
N 2400 130 2500 130 {lab=c}
N 2500 90 2500 130 {lab=c}
N 2400 130 2400 190 {lab=c}
N 2400 250 2400 290 {lab=cs}
N 2360 220 2360 320 {lab=vbn}
N 2340 320 2360 320 {lab=vbn}
N 2400 350 2400 370 {lab=vss}
N 2300 10 2300 30 {lab=v1}
N 2500 10 2500 30 {lab=v2}
N 2260 60 2280 60 {lab=vss}
N 2520 60 2540 60 {lab=vss}
N 2320 -370 2320 -350 {lab=fref}
N 2320 -350 2320 -320 {lab=fref}
N 2240 -350 2320 -350 {lab=fref}
N 2320 -260 2320 -240 {lab=mr}
N 2320 -240 2520 -240 {lab=mr}
N 2520 -370 2520 -240 {lab=mr}
N 2520 -240 2520 -200 {lab=mr}
N 2520 -240 2700 -240 {lab=mr}
N 2700 -240 2700 -100 {lab=mr}
N 2600 -70 2660 -70 {lab=c}
N 2600 -70 2600 130 {lab=c}
N 2500 130 2600 130 {lab=c}
N 2700 -40 2700 -20 {lab=vss}
N 2280 -290 2300 -290 {lab=vss}
N 2320 -450 2320 -430 {lab=vdd}
N 2520 -450 2520 -430 {lab=vdd}
N 2260 -400 2280 -400 {lab=vbp}
N 2460 -400 2480 -400 {lab=vbp}
N 2460 -170 2480 -170 {lab=vbn}
N 2520 -140 2520 -120 {lab=vss}
C {ipin.sym} 200 400 0 0 {name=p1 lab=inp}
C {ipin.sym} 1200 400 0 1 {name=p2 lab=inn}
C {opin.sym} 1340 -350 0 1 {name=p3 lab=out}
C {opin.sym} 2240 -350 0 1 {name=p4 lab=fref}
C {iopin.sym} 620 -200 0 0 {name=p5 lab=v1}
C {iopin.sym} 780 -200 0 1 {name=p6 lab=v2}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=vbn}
C {ipin.sym} -300 -130 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -300 -100 0 0 {name=p9 lab=vbp}
C {ipin.sym} -300 -70 0 0 {name=p10 lab=vbpc}
C {iopin.sym} -300 -10 0 1 {name=p11 lab=vdd}
C {iopin.sym} -300 20 0 1 {name=p12 lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -400 0 0 {name=MB1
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -280 0 0 {name=MB1C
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
C {sky130_fd_pr/nfet3_01v8.sym} 0 400 0 0 {name=MB2
L=1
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
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -400 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -40 -280 0 0 {name=l3 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 20 -310 0 0 {name=l4 sig_type=std_logic lab=nbc}
C {lab_pin.sym} 40 100 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 450 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 300 400 0 0 {name=M1
L=0.5
W=40
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 300 540 0 0 {name=MT1
L=1
W=4
body=vss
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1100 400 0 1 {name=M2
L=0.5
W=40
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 540 0 1 {name=MT2
L=1
W=4
body=vss
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 700 470 3 0 {name=RE
W=1
L=28.3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 320 470 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_wire.sym} 1080 470 0 0 {name=l8 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 510 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 540 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 540 0 1 {name=l11 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 590 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 590 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -400 0 0 {name=MP1
L=2
W=4
body=vdd
nf=1
mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -280 0 0 {name=MC1
L=1
W=4
body=vdd
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -400 0 1 {name=MP2
L=2
W=4
body=vdd
nf=1
mult=34
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -280 0 1 {name=MC2
L=1
W=4
body=vdd
nf=1
mult=11
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -450 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 -400 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 -280 0 0 {name=l16 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 880 -450 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -400 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -280 0 1 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_wire.sym} 320 -340 0 0 {name=l20 sig_type=std_logic lab=a1}
C {lab_wire.sym} 1080 -340 0 0 {name=l21 sig_type=std_logic lab=a2}
C {sky130_fd_pr/res_high_po.sym} 520 -130 0 0 {name=RL1A
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 520 -40 0 0 {name=RL1B
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 520 -70 0 0 {name=l22 sig_type=std_logic lab=u1}
C {sky130_fd_pr/res_high_po.sym} 520 50 0 0 {name=RL1C
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 520 20 0 0 {name=l23 sig_type=std_logic lab=t1}
C {sky130_fd_pr/res_high_po.sym} 520 140 0 0 {name=RL1D
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 520 110 0 0 {name=l24 sig_type=std_logic lab=w1}
C {lab_pin.sym} 520 230 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 880 -130 0 1 {name=RL2A
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 -40 0 1 {name=RL2B
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 880 -70 0 0 {name=l26 sig_type=std_logic lab=u2}
C {sky130_fd_pr/res_high_po.sym} 880 50 0 1 {name=RL2C
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 880 20 0 0 {name=l27 sig_type=std_logic lab=t2}
C {sky130_fd_pr/res_high_po.sym} 880 140 0 1 {name=RL2D
W=1
L=6.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_wire.sym} 880 110 0 0 {name=l28 sig_type=std_logic lab=w2}
C {lab_pin.sym} 880 230 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -400 0 0 {name=MOT
L=2
W=4
body=vdd
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1420 -290 0 0 {name=RTO
W=1
L=6.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -400 0 0 {name=MXT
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
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -170 0 0 {name=MSM
L=2
W=1
body=vss
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1680 -240 0 1 {name=l30 sig_type=std_logic lab=m}
C {lab_pin.sym} 1380 -290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -450 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 -400 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 -400 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1560 -170 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 -120 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1400 100 0 0 {name=MX1
L=0.65
W=50
body=m
nf=25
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1560 100 0 0 {name=MX1B
L=0.65
W=50
body=m
nf=25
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 100 0 1 {name=MX2B
L=0.65
W=50
body=m
nf=25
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
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 100 0 1 {name=MX2
L=0.65
W=50
body=m
nf=25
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
C {lab_pin.sym} 1680 40 0 1 {name=l38 sig_type=std_logic lab=m}
C {lab_pin.sym} 1360 100 0 0 {name=l39 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1520 100 0 0 {name=l40 sig_type=std_logic lab=v1}
C {lab_pin.sym} 1840 100 0 1 {name=l41 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2000 100 0 1 {name=l42 sig_type=std_logic lab=v2}
C {lab_pin.sym} 1580 150 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 340 0 0 {name=MS1
L=1
W=4
body=vss
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1260 230 0 0 {name=MG1
L=0.5
W=40
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 340 0 1 {name=MS2
L=1
W=4
body=vss
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2100 230 0 1 {name=MG2
L=0.5
W=40
body=vss
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_wire.sym} 1420 280 0 0 {name=l45 sig_type=std_logic lab=f1}
C {lab_wire.sym} 1940 280 0 0 {name=l46 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1280 180 0 1 {name=l47 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2080 180 0 1 {name=l48 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1360 340 0 0 {name=l49 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1220 230 0 0 {name=l50 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2000 340 0 1 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2140 230 0 1 {name=l52 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1420 390 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 390 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 60 0 0 {name=RC1
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2500 60 0 1 {name=RC2
W=0.35
L=170
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 220 0 0 {name=MCS1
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
C {sky130_fd_pr/nfet3_01v8.sym} 2380 320 0 0 {name=MCS2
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
C {lab_wire.sym} 2400 130 0 0 {name=l55 sig_type=std_logic lab=c}
C {lab_wire.sym} 2400 290 0 0 {name=l56 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2340 320 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2400 370 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 10 0 1 {name=l59 sig_type=std_logic lab=v1}
C {lab_pin.sym} 2500 10 0 1 {name=l60 sig_type=std_logic lab=v2}
C {lab_pin.sym} 2260 60 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 60 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -400 0 0 {name=MORT
L=2
W=4
body=vdd
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 2320 -290 0 0 {name=RTR
W=1
L=6.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -400 0 0 {name=MXRT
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
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -170 0 0 {name=MSMR
L=2
W=1
body=vss
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2680 -70 0 0 {name=MXR
L=0.65
W=100
body=mr
nf=50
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
C {lab_pin.sym} 2700 -20 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -290 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -450 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -450 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -400 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2460 -400 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2460 -170 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 -120 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2520 -240 0 0 {name=l71 sig_type=std_logic lab=mr}
N 2600 130 2700 130 {lab=c}
C {iopin.sym} 2700 130 0 0 {name=p13 lab=c}
T {c: the next stage's trim enters here} 2720 100 0 0 0.2 0.2 {}
