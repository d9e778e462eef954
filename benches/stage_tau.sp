* stage_tau: each stage's time constant in the loaded core, from small steps of x beside its fold
.param lsb=0.0125
Vdd vdd 0 {vdd}
Vinst vinst 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vinst iref Visense 1

* clock held low: the comparators' preamplifiers load the stages, their latches rest
Vclk clkg 0 0
Rclk clkg clk 50

* x: a quarter-LSB step 0.5, 1, 2 and 5 LSB to either side of a fold of stage 1 (0 V), 2 (0.2 V),
* 3 (0.1 V), 4 (0.05 V, 3 LSB at most) and 5 (0.025 V, 1.5 LSB at most), in order of x, 200 ns
* a step: 100 ns to settle, then the step and 100 ns more
Vx xi 0 PWL(0 {-4.875*lsb}
+ 100n {-4.875*lsb} 100.5n {-4.875*lsb} 200n {-4.875*lsb} 200.5n {-5.125*lsb}
+ 300n {-5.125*lsb} 300.5n {-1.875*lsb} 400n {-1.875*lsb} 400.5n {-2.125*lsb}
+ 500n {-2.125*lsb} 500.5n {-0.875*lsb} 600n {-0.875*lsb} 600.5n {-1.125*lsb}
+ 700n {-1.125*lsb} 700.5n {-0.375*lsb} 800n {-0.375*lsb} 800.5n {-0.625*lsb}
+ 900n {-0.625*lsb} 900.5n {0.375*lsb} 1000n {0.375*lsb} 1000.5n {0.625*lsb}
+ 1100n {0.625*lsb} 1100.5n {0.025 - 1.375*lsb} 1200n {0.025 - 1.375*lsb} 1200.5n {0.025 - 1.625*lsb}
+ 1300n {0.025 - 1.625*lsb} 1300.5n {0.875*lsb} 1400n {0.875*lsb} 1400.5n {1.125*lsb}
+ 1500n {1.125*lsb} 1500.5n {0.05 - 2.875*lsb} 1600n {0.05 - 2.875*lsb} 1600.5n {0.05 - 3.125*lsb}
+ 1700n {0.05 - 3.125*lsb} 1700.5n {0.025 - 0.875*lsb} 1800n {0.025 - 0.875*lsb} 1800.5n {0.025 - 1.125*lsb}
+ 1900n {0.025 - 1.125*lsb} 1900.5n {0.025 - 0.375*lsb} 2000n {0.025 - 0.375*lsb} 2000.5n {0.025 - 0.625*lsb}
+ 2100n {0.025 - 0.625*lsb} 2100.5n {1.875*lsb} 2200n {1.875*lsb} 2200.5n {2.125*lsb}
+ 2300n {2.125*lsb} 2300.5n {0.05 - 1.875*lsb} 2400n {0.05 - 1.875*lsb} 2400.5n {0.05 - 2.125*lsb}
+ 2500n {0.05 - 2.125*lsb} 2500.5n {0.025 + 0.375*lsb} 2600n {0.025 + 0.375*lsb} 2600.5n {0.025 + 0.625*lsb}
+ 2700n {0.025 + 0.625*lsb} 2700.5n {0.025 + 0.875*lsb} 2800n {0.025 + 0.875*lsb} 2800.5n {0.025 + 1.125*lsb}
+ 2900n {0.025 + 1.125*lsb} 2900.5n {0.1 - 4.875*lsb} 3000n {0.1 - 4.875*lsb} 3000.5n {0.1 - 5.125*lsb}
+ 3100n {0.1 - 5.125*lsb} 3100.5n {0.05 - 0.875*lsb} 3200n {0.05 - 0.875*lsb} 3200.5n {0.05 - 1.125*lsb}
+ 3300n {0.05 - 1.125*lsb} 3300.5n {0.025 + 1.375*lsb} 3400n {0.025 + 1.375*lsb} 3400.5n {0.025 + 1.625*lsb}
+ 3500n {0.025 + 1.625*lsb} 3500.5n {0.05 - 0.375*lsb} 3600n {0.05 - 0.375*lsb} 3600.5n {0.05 - 0.625*lsb}
+ 3700n {0.05 - 0.625*lsb} 3700.5n {0.05 + 0.375*lsb} 3800n {0.05 + 0.375*lsb} 3800.5n {0.05 + 0.625*lsb}
+ 3900n {0.05 + 0.625*lsb} 3900.5n {4.875*lsb} 4000n {4.875*lsb} 4000.5n {5.125*lsb}
+ 4100n {5.125*lsb} 4100.5n {0.05 + 0.875*lsb} 4200n {0.05 + 0.875*lsb} 4200.5n {0.05 + 1.125*lsb}
+ 4300n {0.05 + 1.125*lsb} 4300.5n {0.05 + 1.875*lsb} 4400n {0.05 + 1.875*lsb} 4400.5n {0.05 + 2.125*lsb}
+ 4500n {0.05 + 2.125*lsb} 4500.5n {0.1 - 1.875*lsb} 4600n {0.1 - 1.875*lsb} 4600.5n {0.1 - 2.125*lsb}
+ 4700n {0.1 - 2.125*lsb} 4700.5n {0.05 + 2.875*lsb} 4800n {0.05 + 2.875*lsb} 4800.5n {0.05 + 3.125*lsb}
+ 4900n {0.05 + 3.125*lsb} 4900.5n {0.1 - 0.875*lsb} 5000n {0.1 - 0.875*lsb} 5000.5n {0.1 - 1.125*lsb}
+ 5100n {0.1 - 1.125*lsb} 5100.5n {0.1 - 0.375*lsb} 5200n {0.1 - 0.375*lsb} 5200.5n {0.1 - 0.625*lsb}
+ 5300n {0.1 - 0.625*lsb} 5300.5n {0.1 + 0.375*lsb} 5400n {0.1 + 0.375*lsb} 5400.5n {0.1 + 0.625*lsb}
+ 5500n {0.1 + 0.625*lsb} 5500.5n {0.1 + 0.875*lsb} 5600n {0.1 + 0.875*lsb} 5600.5n {0.1 + 1.125*lsb}
+ 5700n {0.1 + 1.125*lsb} 5700.5n {0.1 + 1.875*lsb} 5800n {0.1 + 1.875*lsb} 5800.5n {0.1 + 2.125*lsb}
+ 5900n {0.1 + 2.125*lsb} 5900.5n {0.2 - 4.875*lsb} 6000n {0.2 - 4.875*lsb} 6000.5n {0.2 - 5.125*lsb}
+ 6100n {0.2 - 5.125*lsb} 6100.5n {0.1 + 4.875*lsb} 6200n {0.1 + 4.875*lsb} 6200.5n {0.1 + 5.125*lsb}
+ 6300n {0.1 + 5.125*lsb} 6300.5n {0.2 - 1.875*lsb} 6400n {0.2 - 1.875*lsb} 6400.5n {0.2 - 2.125*lsb}
+ 6500n {0.2 - 2.125*lsb} 6500.5n {0.2 - 0.875*lsb} 6600n {0.2 - 0.875*lsb} 6600.5n {0.2 - 1.125*lsb}
+ 6700n {0.2 - 1.125*lsb} 6700.5n {0.2 - 0.375*lsb} 6800n {0.2 - 0.375*lsb} 6800.5n {0.2 - 0.625*lsb}
+ 6900n {0.2 - 0.625*lsb} 6900.5n {0.2 + 0.375*lsb} 7000n {0.2 + 0.375*lsb} 7000.5n {0.2 + 0.625*lsb}
+ 7100n {0.2 + 0.625*lsb} 7100.5n {0.2 + 0.875*lsb} 7200n {0.2 + 0.875*lsb} 7200.5n {0.2 + 1.125*lsb}
+ 7300n {0.2 + 1.125*lsb} 7300.5n {0.2 + 1.875*lsb} 7400n {0.2 + 1.875*lsb} 7400.5n {0.2 + 2.125*lsb}
+ 7500n {0.2 + 2.125*lsb} 7500.5n {0.2 + 4.875*lsb} 7600n {0.2 + 4.875*lsb} 7600.5n {0.2 + 5.125*lsb})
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

.save v(xi) v(inp) v(inn) v(xadc.o1) v(xadc.f1) v(xadc.o2) v(xadc.f2) v(xadc.o3) v(xadc.f3)
+ v(xadc.o4) v(xadc.f4) v(xadc.o5) v(xadc.f5)
.options klu
.tran 0.2n 7700n
.control
set num_threads=1
run
let x = v(xi)
let d1 = v(inp) - v(inn)
let d2 = v(xadc.f1) - v(xadc.o1)
let d3 = v(xadc.f2) - v(xadc.o2)
let d4 = v(xadc.f3) - v(xadc.o3)
let d5 = v(xadc.f4) - v(xadc.o4)
let d6 = v(xadc.f5) - v(xadc.o5)
linearize x d1 d2 d3 d4 d5 d6
set wr_singlescale
set wr_vecnames
wrdata stage_tau.dat x d1 d2 d3 d4 d5 d6
.endc
.end
