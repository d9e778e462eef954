* calibration run of the ramp decks; fritfold/ramp_segments.py reads cal.dat by these vector names
.save v(clk) v(rstn) v(cal_done) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
+ v(t3_0) v(t3_1) v(t3_2) v(t3_3) v(half1) v(half2) v(half3) v(cal1) v(cal2) v(cal3)
.control
set num_threads=1
stop when v(cal_done) > 0.5
run
let clk = v(clk)
let rstn = v(rstn)
let cal_done = v(cal_done)
let t1_0 = v(t1_0)
let t1_1 = v(t1_1)
let t1_2 = v(t1_2)
let t1_3 = v(t1_3)
let t2_0 = v(t2_0)
let t2_1 = v(t2_1)
let t2_2 = v(t2_2)
let t2_3 = v(t2_3)
let t3_0 = v(t3_0)
let t3_1 = v(t3_1)
let t3_2 = v(t3_2)
let t3_3 = v(t3_3)
let half1 = v(half1)
let half2 = v(half2)
let half3 = v(half3)
let cal1 = v(cal1)
let cal2 = v(cal2)
let cal3 = v(cal3)
set wr_singlescale
set wr_vecnames
wrdata cal.dat clk rstn cal_done t1_0 t1_1 t1_2 t1_3 t2_0 t2_1 t2_2 t2_3 t3_0 t3_1 t3_2 t3_3 half1 half2 half3 cal1 cal2 cal3
.endc
