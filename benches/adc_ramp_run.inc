* run of a ramp segment; fritfold/ramp_report.py reads ramp.dat by these vector names
.save v(clk) v(rstn) v(xi) v(cal_done) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
.control
set num_threads=1
run
let clk = v(clk)
let rstn = v(rstn)
let x = v(xi)
let cal_done = v(cal_done)
let valid = v(valid)
let c0 = v(c0)
let c1 = v(c1)
let c2 = v(c2)
let c3 = v(c3)
let c4 = v(c4)
let c5 = v(c5)
linearize clk rstn x cal_done valid c0 c1 c2 c3 c4 c5
set wr_singlescale
set wr_vecnames
wrdata ramp.dat clk rstn x cal_done valid c0 c1 c2 c3 c4 c5
.endc
