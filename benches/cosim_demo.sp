Fritfold logic co-simulated in ngspice (d_cosim, Icarus): calibration timing through kit cells

* kit models at tt
* plain ngspice does not replace $ROOT and $PDK_ROOT: `python3 -m fritfold.logic_build --demo` runs
* a copy with both filled in, and signoff drops these includes for its own header at each corner
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

* clock, 10 MHz
Vclk clk_s 0 PULSE(0 {vdd} 100n 1n 1n 49n 100n)
Rclk clk_s clk_i 50
Xbclk clk_i 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
* rst_n rises between the falling edges at 250 and 350 ns
Vrst rst_s 0 PWL(0 0 330n 0 331n {vdd})
Rrst rst_s rst_i 50
Xbrst rst_i 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
* det is 1 on the falling edges at 150, 350, ... ns and 0 on those at 250, 450, ... ns
Vdet det_s 0 PULSE(0 {vdd} 101n 1n 1n 99n 200n)
Rdet det_s det 50
* g1 to g6 all 1 (code 42)
Vg g_s 0 {vdd}
Rg g_s g 50

* input vector din[8:0] = {g[6:1], det, rst_n, clk}
* d_cosim with Icarus maps an instance's vector onto a Verilog port MSB first, so the first node
* is din[8]
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Ain [g g g g g g det rst_n clk] [d8 d7 d6 d5 d4 d3 d2 d1 d0] a2d

.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/fritfold_cosim.vvp"] delay=10p
Alogic [d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6
+  q5 q4 q3 q2 q1 q0] logic

* outputs taken (q(i) = dout[i]): code[0] q0, code[5] q5, valid q6, trim1 q10..q7, half[1] q19,
* cal_sel[1] q22, ref_sel q26 q25, cal_done q27, range_flag[1] q28
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
Aout [q0 q5 q6 q7 q8 q9 q10 q19 q22 q25 q26 q27 q28]
+ [code0_a code5_a valid_a t10_a t11_a t12_a t13_a half1_a cs1_a rs0_a rs1_a done_a rf1_a] d2a
Xb0 code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 code5_a 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_2
Xb2 valid_a 0 0 vdd vdd valid sky130_fd_sc_hd__buf_2
Xb3 t10_a 0 0 vdd vdd trim1_0 sky130_fd_sc_hd__buf_2
Xb4 t11_a 0 0 vdd vdd trim1_1 sky130_fd_sc_hd__buf_2
Xb5 t12_a 0 0 vdd vdd trim1_2 sky130_fd_sc_hd__buf_2
Xb6 t13_a 0 0 vdd vdd trim1_3 sky130_fd_sc_hd__buf_2
Xb7 half1_a 0 0 vdd vdd half1 sky130_fd_sc_hd__buf_2
Xb8 cs1_a 0 0 vdd vdd cal_sel1 sky130_fd_sc_hd__buf_2
Xb9 rs0_a 0 0 vdd vdd ref_sel0 sky130_fd_sc_hd__buf_2
Xb10 rs1_a 0 0 vdd vdd ref_sel1 sky130_fd_sc_hd__buf_2
Xb11 done_a 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2
Xb12 rf1_a 0 0 vdd vdd range1 sky130_fd_sc_hd__buf_2
* 20 fF on each line, the gate of a switch or trim unit
C0 code0 0 20f
C1 code5 0 20f
C2 valid 0 20f
C3 trim1_0 0 20f
C4 trim1_1 0 20f
C5 trim1_2 0 20f
C6 trim1_3 0 20f
C7 half1 0 20f
C8 cal_sel1 0 20f
C9 ref_sel0 0 20f
C10 ref_sel1 0 20f
C11 cal_done 0 20f
C12 range1 0 20f

.tran 0.5n 3200n
.save v(vdd) v(clk) v(rst_n) v(det) v(cal_done) v(valid) v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3)
+ v(half1) v(cal_sel1) v(ref_sel0) v(ref_sel1) v(code0) v(code5) v(range1)

* measure in .control: a .meas with par() makes ngspice set the circuit up twice, and the second
* set-up finds the Icarus simulation already started, so the logic never runs
.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=10n
let vh = vdd_v / 2
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_done when v(cal_done)=$&vh rise=1
meas tran t_valid when v(valid)=$&vh rise=1
* falling edges are at 150.5 ns + k 100 ns and rst_n rises at 330.5 ns: the n-th falling edge
* after it lies in the n-th 100 ns window
let cal_done_cycle = ceil((t_done - t_rst) / 100n)
let valid_cycle = ceil((t_valid - t_rst) / 100n)
meas tran t0 find v(trim1_0) at=3150n
meas tran t1 find v(trim1_1) at=3150n
meas tran t2 find v(trim1_2) at=3150n
meas tran t3 find v(trim1_3) at=3150n
meas tran c0 find v(code0) at=3150n
meas tran c5 find v(code5) at=3150n
meas tran r1 find v(range1) at=3150n
let trim1_code = floor((8 * t3 + 4 * t2 + 2 * t1 + t0) / vdd_v + 0.5)
let code_bit5 = floor(c5 / vdd_v + 0.5)
let code_bit0 = floor(c0 / vdd_v + 0.5)
let range_flag1 = floor(r1 / vdd_v + 0.5)
print cal_done_cycle valid_cycle trim1_code code_bit5 code_bit0 range_flag1
.endc
.end
