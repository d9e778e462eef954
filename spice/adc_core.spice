.subckt adc_core inp inn iref clk g1 g2 g3 g4 g5 g6 det
+ t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3
+ half1 half2 half3 cal1 cal2 cal3 vdd vss

* bias and strobe line
xbias iref vbn vbnc vbp vbpc vdd vss bias_tree
xclkbuf clk vss vss vdd vdd clkb sky130_fd_sc_hd__buf_2
xdelay clkb vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd vss strobe_delay
* cw_* are estimated wire loads, about 0.1 fF/um of metal 1-2 over an assumed floorplan
cw_s1 s1 vss 10f
cw_s2 s2 vss 15f
cw_s3 s3 vss 20f
cw_s4 s4 vss 25f
cw_s5 s5 vss 30f
cw_s6 s6 vss 35f
cw_sdet sdet vss 20f

* fold chain
* a stage gives out - fref = -V_R u(k+1), so stage k+1 takes the pair swapped, (fref_k, out_k),
* to see +u(k+1)
xst1 inp inn o1 f1 p1a p1b c1 vbn vbnc vbp vbpc vdd vss fold_stage1
xst2 f1 o1 o2 f2 p2a p2b c2 vbn vbnc vbp vbpc vdd vss fold_stage
xst3 f2 o2 o3 f3 p3a p3b c3 vbn vbnc vbp vbpc vdd vss fold_stage
xst4 f3 o3 o4 f4 p4a p4b c4 vbn vbnc vbp vbpc vdd vss fold_stage
xst5 f4 o4 o5 f5 p5a p5b c5 vbn vbnc vbp vbpc vdd vss fold_stage
* outputs run about 60 um to the next stage and its comparator; stage 1's wiring is in its
* extraction
cw_o2 o2 vss 8f
cw_f2 f2 vss 8f
cw_o3 o3 vss 8f
cw_f3 f3 vss 8f
cw_o4 o4 vss 8f
cw_f4 f4 vss 8f
cw_o5 o5 vss 8f
cw_f5 f5 vss 8f
* pre-fold nodes of stages 2 and 3 run about 40 um to their calibration switch
cw_p2a p2a vss 5f
cw_p2b p2b vss 5f
cw_p3a p3a vss 5f
cw_p3b p3b vss 5f

* comparators
* comparator k+1 takes (out_k, fref_k) unswapped, so that g(k+1) = [u(k+1) < 0] as the Gray code
* wants
xc1 inp inn s1 vbn q1 qb1 vdd vss comparator
xc2 o1 f1 s2 vbn q2 qb2 vdd vss comparator
xc3 o2 f2 s3 vbn q3 qb3 vdd vss comparator
xc4 o3 f3 s4 vbn q4 qb4 vdd vss comparator
xc5 o4 f4 s5 vbn q5 qb5 vdd vss comparator
xc6 o5 f5 s6 vbn q6 qb6 vdd vss comparator
xgb1 q1 vss vss vdd vdd g1 sky130_fd_sc_hd__buf_1
xgb2 q2 vss vss vdd vdd g2 sky130_fd_sc_hd__buf_1
xgb3 q3 vss vss vdd vdd g3 sky130_fd_sc_hd__buf_1
xgb4 q4 vss vss vdd vdd g4 sky130_fd_sc_hd__buf_1
xgb5 q5 vss vss vdd vdd g5 sky130_fd_sc_hd__buf_1
xgb6 q6 vss vss vdd vdd g6 sky130_fd_sc_hd__buf_1
* matching cell loads on the complementary outputs keep each latch symmetric
xgl1 qb1 vss vss vdd vdd nc_l1 sky130_fd_sc_hd__buf_1
xgl2 qb2 vss vss vdd vdd nc_l2 sky130_fd_sc_hd__buf_1
xgl3 qb3 vss vss vdd vdd nc_l3 sky130_fd_sc_hd__buf_1
xgl4 qb4 vss vss vdd vdd nc_l4 sky130_fd_sc_hd__buf_1
xgl5 qb5 vss vss vdd vdd nc_l5 sky130_fd_sc_hd__buf_1
xgl6 qb6 vss vss vdd vdd nc_l6 sky130_fd_sc_hd__buf_1

* trims
* trims 2 and 3 enter the fold reference gate c of the stage before, so they also move the
* inputs of comparators 2 and 3
xtb10 t1_0 vss vss vdd vdd tb1_0 sky130_fd_sc_hd__buf_1
xtb11 t1_1 vss vss vdd vdd tb1_1 sky130_fd_sc_hd__buf_1
xtb12 t1_2 vss vss vdd vdd tb1_2 sky130_fd_sc_hd__buf_1
xtb13 t1_3 vss vss vdd vdd tb1_3 sky130_fd_sc_hd__buf_1
xtb20 t2_0 vss vss vdd vdd tb2_0 sky130_fd_sc_hd__buf_1
xtb21 t2_1 vss vss vdd vdd tb2_1 sky130_fd_sc_hd__buf_1
xtb22 t2_2 vss vss vdd vdd tb2_2 sky130_fd_sc_hd__buf_1
xtb23 t2_3 vss vss vdd vdd tb2_3 sky130_fd_sc_hd__buf_1
xtb30 t3_0 vss vss vdd vdd tb3_0 sky130_fd_sc_hd__buf_1
xtb31 t3_1 vss vss vdd vdd tb3_1 sky130_fd_sc_hd__buf_1
xtb32 t3_2 vss vss vdd vdd tb3_2 sky130_fd_sc_hd__buf_1
xtb33 t3_3 vss vss vdd vdd tb3_3 sky130_fd_sc_hd__buf_1
xhb1 half1 vss vss vdd vdd hb1 sky130_fd_sc_hd__buf_1
xhb2 half2 vss vss vdd vdd hb2 sky130_fd_sc_hd__buf_1
xhb3 half3 vss vss vdd vdd hb3 sky130_fd_sc_hd__buf_1
xtrim1 tb1_3 tb1_2 tb1_1 tb1_0 hb1 p1a p1b vbp vbpc vdd vss trim_dac1
xtrim2 tb2_3 tb2_2 tb2_1 tb2_0 hb2 c1 vbp vdd vss trim_dac2
xtrim3 tb3_3 tb3_2 tb3_1 tb3_0 hb3 c2 vbp vdd vss trim_dac3
* the trims of stages 2 and 3 run about 50 um to the fold reference of the stage before
cw_c1 c1 vss 5f
cw_c2 c2 vss 5f

* calibration switches and detector
xcb1 cal1 vss vss vdd vdd en1 sky130_fd_sc_hd__buf_1
xci1 cal1 vss vss vdd vdd enb1 sky130_fd_sc_hd__inv_1
xcb2 cal2 vss vss vdd vdd en2 sky130_fd_sc_hd__buf_1
xci2 cal2 vss vss vdd vdd enb2 sky130_fd_sc_hd__inv_1
xcb3 cal3 vss vss vdd vdd en3 sky130_fd_sc_hd__buf_1
xci3 cal3 vss vss vdd vdd enb3 sky130_fd_sc_hd__inv_1
xsw1 p1a p1b en1 enb1 busa busb vdd vss cal_switch
xsw2 p2a p2b en2 enb2 busa busb vdd vss cal_switch
xsw3 p3a p3b en3 enb3 busa busb vdd vss cal_switch
* the bus runs past the three stages, about 200 um
cw_busa busa vss 25f
cw_busb busb vss 25f
* the detector takes (v2 side, v1 side), so det = [v2 > v1]: a higher trim code raises v1
* against v2 of the stage it trims, and det = 1 keeps the bit
xdet busb busa sdet qd qbd vdd vss detector
xdb qd vss vss vdd vdd det sky130_fd_sc_hd__buf_1
xdl qbd vss vss vdd vdd nc_dl sky130_fd_sc_hd__buf_1
.ends adc_core
