* core_dc: static transfer of the whole core at DC, trims at code 8, comparators in reset
Vdd vdd 0 {vdd}
Vinst vinst 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vinst iref Visense 1

* clock held low
Vclk clkg 0 0
Rclk clkg clk 50

* input
Vx xi 0 0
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

.control
set num_threads=1
dc Vx -0.44 0.44 0.001
let x = v(xi)
let u2 = (v(xadc.f1) - v(xadc.o1)) / 0.15
let u3 = (v(xadc.f2) - v(xadc.o2)) / 0.15
let u4 = (v(xadc.f3) - v(xadc.o3)) / 0.15
let u5 = (v(xadc.f4) - v(xadc.o4)) / 0.15
let u6 = (v(xadc.f5) - v(xadc.o5)) / 0.15
set wr_singlescale
set wr_vecnames
wrdata core_dc.dat x u2 u3 u4 u5 u6
.endc
.end
