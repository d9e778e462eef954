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
+ v(xadc.ci2) v(xadc.cn2) v(xadc.ci3) v(xadc.cn3) v(xadc.ci4) v(xadc.cn4) v(xadc.ci5) v(xadc.cn5)
+ v(xadc.ci6) v(xadc.cn6)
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
let u2 = (v(xadc.cn2) - v(xadc.ci2)) / 0.15
let u3 = (v(xadc.cn3) - v(xadc.ci3)) / 0.15
let u4 = (v(xadc.cn4) - v(xadc.ci4)) / 0.15
let u5 = (v(xadc.cn5) - v(xadc.ci5)) / 0.15
let u6 = (v(xadc.cn6) - v(xadc.ci6)) / 0.15
linearize clk x s1 s2 s3 s4 s5 s6 u2 u3 u4 u5 u6
set wr_singlescale
set wr_vecnames
wrdata core_kick.dat clk x s1 s2 s3 s4 s5 s6 u2 u3 u4 u5 u6
.endc
.end
