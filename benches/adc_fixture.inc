.param tedge=1n
.param trst={rst_cycles*tper}
.param tramp={tper/2 + (2 + nstart)*tper - tper/2}

Vdd vdd 0 {vdd}

* trtol stays at the 1 that ngspice sets where XSPICE devices are present: at 7 a ramp segment
* ran 2.5 times faster but its codes came out up to 31 LSB wrong

* the sparse KLU solver: a ramp segment in 84% of the time, the same codes
.options klu

* iref: 1.2 V over a kit res_high_po (60 kohm at tt, so 20 uA), copied into the iref pin
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1

* clock and reset
Vclk clkg 0 PULSE(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper})
Rclk clkg clk 50
Vrst rstn 0 PWL(0 0 {trst} 0 {trst + 0.5n} {vdd})

* input: ramp and sine when ref_sel = 0, else the level it asks
* ramp value n holds from the falling edge before strobe n
Bramp xr 0 V = xfirst + xstep*max(0, floor((time - tramp)/tper)
+ + min(1, ((time - tramp)/tper - floor((time - tramp)/tper))*tper/tedge) - 1)
+ + xamp*sin(6.283185307179586*fin*(max(0, time - tramp) + tshift))
Bx xi 0 V = (1 - max(v(rs0), v(rs1)))*v(xr) + v(rs1)*(0.2 - 0.1*v(rs0))
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50

* converter
xadc inp inn iref clk g1 g2 g3 g4 g5 g6 det
+ t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3
+ half1 half2 half3 cal1 cal2 cal3 vdd 0 adc_core
* pad and bond load on each input leg
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p

* engine
* one threshold at vdd/2 because a level between two thresholds reads unknown, and 1 ps delays
* because with 50 ps the engine ran ahead of a rejected analog step and Icarus reported time
* reversals
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Abr_in [clk rstn det g1 g2 g3 g4 g5 g6] [dclk drst ddet dg1 dg2 dg3 dg4 dg5 dg6] adcb
* d_cosim maps an instance's node list onto the Verilog vector MSB first: din[8] .. din[0]
Aeng [dg6 dg5 dg4 dg3 dg2 dg1 ddet drst dclk]
+ [dfl3 dfl2 dfl1 ddone drs1 drs0 dcal3 dcal2 dcal1 dh3 dh2 dh1 dt3_3 dt3_2 dt3_1 dt3_0
+  dt2_3 dt2_2 dt2_1 dt2_0 dt1_3 dt1_2 dt1_1 dt1_0 dvalid dc5 dc4 dc3 dc2 dc1 dc0] engine
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fritfold_cosim.vvp"] delay=1p
* control lines into the core's input cells (0 / vdd, 1 ns edges)
.model dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
+ input_load=1f)
Abr_ctl [dt1_0 dt1_1 dt1_2 dt1_3 dt2_0 dt2_1 dt2_2 dt2_3 dt3_0 dt3_1 dt3_2 dt3_3
+ dh1 dh2 dh3 dcal1 dcal2 dcal3]
+ [t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 half1 half2 half3 cal1 cal2 cal3]
+ dacv
* observed lines at 0 / 1 V, and ref_sel for the instrument
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=0.2n t_fall=0.2n input_load=1f)
Abr_obs [dc0 dc1 dc2 dc3 dc4 dc5 dvalid ddone dfl1 dfl2 dfl3 drs0 drs1]
+ [c0 c1 c2 c3 c4 c5 valid cal_done fl1 fl2 fl3 rs0 rs1] dac1
