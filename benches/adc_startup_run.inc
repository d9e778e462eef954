* start-up run: cal.dat as the calibration decks write it, then the chain's nodes in hold.dat,
* which fritfold/startup.py reads by these vector names
.include $ROOT/benches/adc_cal_run.inc
.save v(vdd) v(xadc.vbn) v(xadc.vbnc) v(xadc.vbp) v(xadc.vbpc) v(xadc.xtrim2.vt) v(xadc.xtrim3.vt)
+ v(xadc.c1) v(xadc.c2) v(xadc.c3) v(xadc.c4) v(xadc.c5)
+ v(xadc.p1a) v(xadc.p1b) v(xadc.p2a) v(xadc.p2b) v(xadc.p3a) v(xadc.p3b)
+ v(xadc.o1) v(xadc.f1) v(xadc.o2) v(xadc.f2) v(xadc.o3) v(xadc.f3) v(xadc.o4) v(xadc.f4)
+ v(xadc.o5) v(xadc.f5)
.control
let vsup = v(vdd)
let vbn = v(xadc.vbn)
let vbnc = v(xadc.vbnc)
let vbp = v(xadc.vbp)
let vbpc = v(xadc.vbpc)
let vt2 = v(xadc.xtrim2.vt)
let vt3 = v(xadc.xtrim3.vt)
let c1 = v(xadc.c1)
let c2 = v(xadc.c2)
let c3 = v(xadc.c3)
let c4 = v(xadc.c4)
let c5 = v(xadc.c5)
let p1 = v(xadc.p1a) - v(xadc.p1b)
let p2 = v(xadc.p2a) - v(xadc.p2b)
let p3 = v(xadc.p3a) - v(xadc.p3b)
let u1 = v(xadc.o1) - v(xadc.f1)
let u2 = v(xadc.o2) - v(xadc.f2)
let u3 = v(xadc.o3) - v(xadc.f3)
let u4 = v(xadc.o4) - v(xadc.f4)
let u5 = v(xadc.o5) - v(xadc.f5)
wrdata hold.dat clk vsup rstn vbn vbnc vbp vbpc vt2 vt3 c1 c2 c3 c4 c5 p1 p2 p3 u1 u2 u3 u4 u5
.endc
