* core_kick: error that the comparators' kicks leave at the next comparators' strobes, whole core
.param tper=100n
Vdd vdd 0 {vdd}
Vinst vinst 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vinst iref Visense 1

* clock
Vclk clkg 0 PULSE(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper})
Rclk clkg clk 50

* input: the ends and levels beside the folds of stages 1 to 3, three cycles each
Vx xi 0 PWL(0 -0.396875 300n -0.396875 301n -0.190625 600n -0.190625 601n -0.096875
+ 900n -0.096875 901n -0.003125 1200n -0.003125 1201n 0.003125 1500n 0.003125 1501n 0.103125
+ 1800n 0.103125 1801n 0.209375 2100n 0.209375 2101n 0.390625)
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p

* control lines: trims at code 8, half steps and switches off
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

.include $ROOT/spice/adc_core.spice
xadc inp inn iref clk g1 g2 g3 g4 g5 g6 det
+ lo lo lo hi lo lo lo hi lo lo lo hi
+ lo lo lo lo lo lo vdd 0 adc_core

.save v(clk) v(xi) v(xadc.s1) v(xadc.s2) v(xadc.s3) v(xadc.s4) v(xadc.s5) v(xadc.s6)
+ v(xadc.o1) v(xadc.f1) v(xadc.o2) v(xadc.f2) v(xadc.o3) v(xadc.f3) v(xadc.o4) v(xadc.f4)
+ v(xadc.o5) v(xadc.f5)
+ v(xadc.xc1.pp) v(xadc.xc1.pn) v(xadc.xc1.xa) v(xadc.xc1.xb)
+ v(xadc.xc2.pp) v(xadc.xc2.pn) v(xadc.xc2.xa) v(xadc.xc2.xb)
+ v(xadc.xc3.pp) v(xadc.xc3.pn) v(xadc.xc3.xa) v(xadc.xc3.xb)
+ v(xadc.xc4.pp) v(xadc.xc4.pn) v(xadc.xc4.xa) v(xadc.xc4.xb)
+ v(xadc.xc5.pp) v(xadc.xc5.pn) v(xadc.xc5.xa) v(xadc.xc5.xb)
+ v(xadc.xc6.pp) v(xadc.xc6.pn) v(xadc.xc6.xa) v(xadc.xc6.xb)
.tran 0.1n 2400n
.control
set num_threads=1
run
let clk = v(clk)
let x = v(xi)
let s1 = v(xadc.s1)
let s2 = v(xadc.s2)
let s3 = v(xadc.s3)
let s4 = v(xadc.s4)
let s5 = v(xadc.s5)
let s6 = v(xadc.s6)
let u2 = (v(xadc.f1) - v(xadc.o1)) / 0.15
let u3 = (v(xadc.f2) - v(xadc.o2)) / 0.15
let u4 = (v(xadc.f3) - v(xadc.o3)) / 0.15
let u5 = (v(xadc.f4) - v(xadc.o4)) / 0.15
let u6 = (v(xadc.f5) - v(xadc.o5)) / 0.15
* the preamplifiers' cascodes MK1 and MK2: drain-source voltage through each strobe
let mka1 = v(xadc.xc1.pn) - v(xadc.xc1.xa)
let mkb1 = v(xadc.xc1.pp) - v(xadc.xc1.xb)
let mka2 = v(xadc.xc2.pn) - v(xadc.xc2.xa)
let mkb2 = v(xadc.xc2.pp) - v(xadc.xc2.xb)
let mka3 = v(xadc.xc3.pn) - v(xadc.xc3.xa)
let mkb3 = v(xadc.xc3.pp) - v(xadc.xc3.xb)
let mka4 = v(xadc.xc4.pn) - v(xadc.xc4.xa)
let mkb4 = v(xadc.xc4.pp) - v(xadc.xc4.xb)
let mka5 = v(xadc.xc5.pn) - v(xadc.xc5.xa)
let mkb5 = v(xadc.xc5.pp) - v(xadc.xc5.xb)
let mka6 = v(xadc.xc6.pn) - v(xadc.xc6.xa)
let mkb6 = v(xadc.xc6.pp) - v(xadc.xc6.xb)
linearize clk x s1 s2 s3 s4 s5 s6 u2 u3 u4 u5 u6 mka1 mkb1 mka2 mkb2 mka3 mkb3 mka4 mkb4 mka5 mkb5 mka6 mkb6
set wr_singlescale
set wr_vecnames
wrdata core_kick.dat clk x s1 s2 s3 s4 s5 s6 u2 u3 u4 u5 u6 mka1 mkb1 mka2 mkb2 mka3 mkb3 mka4 mkb4 mka5 mkb5 mka6 mkb6
.endc
.end
