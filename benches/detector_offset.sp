Fritfold detector_offset: the calibration detector as adc_core drives it in stage 1's search

.param tper=100n
* set by fritfold/comp_offset.py: x = xa + xs * time / tper (xa in V at time 0, xs in V a
* period), xlead lower until tlead, at most ncyc periods, the first counted strobe at tcount, and
* ramp = 1 for the transient, 0 for the operating points
.param tstop={ncyc*tper + 5n}
.csparam c_tstop={tstop}
.csparam c_tper={tper}
.csparam c_tcount={tcount}
.csparam c_high={0.8*vdd}
.csparam c_ramp={ramp}

Vdd vdd 0 {vdd}

* iref: the instrument's 1.2 V over a kit res_high_po, its current copied into the IP
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1

* bias and strobe line as in adc_core
xbias iref vbn vbnc vbp vbpc vdd 0 bias_tree
xclkbuf clk 0 0 vdd vdd clkb sky130_fd_sc_hd__buf_2
xdelay clkb vbn vbp vbpc s1 s2 s3 s4 s5 s6 sdet vdd 0 strobe_delay

* stages 1 to 3, their trims and switches as adc_core connects them
xst1 inp inn o1 f1 p1a p1b c1 vbn vbnc vbp vbpc vdd 0 fold_stage1
xst2 f1 o1 o2 f2 p2a p2b c2 vbn vbnc vbp vbpc vdd 0 fold_stage
xst3 f2 o2 o3 f3 p3a p3b c3 vbn vbnc vbp vbpc vdd 0 fold_stage
xtb10 lo 0 0 vdd vdd tb1_0 sky130_fd_sc_hd__buf_1
xtb11 lo 0 0 vdd vdd tb1_1 sky130_fd_sc_hd__buf_1
xtb12 lo 0 0 vdd vdd tb1_2 sky130_fd_sc_hd__buf_1
xtb13 hi 0 0 vdd vdd tb1_3 sky130_fd_sc_hd__buf_1
xhb1 hi 0 0 vdd vdd hb1 sky130_fd_sc_hd__buf_1
xtrim1 tb1_3 tb1_2 tb1_1 tb1_0 hb1 p1a p1b vbp vbpc vdd 0 trim_dac1
xtb20 lo 0 0 vdd vdd tb2_0 sky130_fd_sc_hd__buf_1
xtb21 lo 0 0 vdd vdd tb2_1 sky130_fd_sc_hd__buf_1
xtb22 lo 0 0 vdd vdd tb2_2 sky130_fd_sc_hd__buf_1
xtb23 hi 0 0 vdd vdd tb2_3 sky130_fd_sc_hd__buf_1
xhb2 lo 0 0 vdd vdd hb2 sky130_fd_sc_hd__buf_1
xtrim2 tb2_3 tb2_2 tb2_1 tb2_0 hb2 c1 vbp vdd 0 trim_dac2
xtb30 lo 0 0 vdd vdd tb3_0 sky130_fd_sc_hd__buf_1
xtb31 lo 0 0 vdd vdd tb3_1 sky130_fd_sc_hd__buf_1
xtb32 lo 0 0 vdd vdd tb3_2 sky130_fd_sc_hd__buf_1
xtb33 hi 0 0 vdd vdd tb3_3 sky130_fd_sc_hd__buf_1
xhb3 lo 0 0 vdd vdd hb3 sky130_fd_sc_hd__buf_1
xtrim3 tb3_3 tb3_2 tb3_1 tb3_0 hb3 c2 vbp vdd 0 trim_dac3
xcb1 hi 0 0 vdd vdd en1 sky130_fd_sc_hd__buf_1
xci1 hi 0 0 vdd vdd enb1 sky130_fd_sc_hd__inv_1
xcb2 lo 0 0 vdd vdd en2 sky130_fd_sc_hd__buf_1
xci2 lo 0 0 vdd vdd enb2 sky130_fd_sc_hd__inv_1
xcb3 lo 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_1
xci3 lo 0 0 vdd vdd enb3 sky130_fd_sc_hd__inv_1
xsw1 p1a p1b en1 enb1 busa busb vdd 0 cal_switch
xsw2 p2a p2b en2 enb2 busa busb vdd 0 cal_switch
xsw3 p3a p3b en3 enb3 busa busb vdd 0 cal_switch
xdet busb busa sdet qd qbd vdd 0 detector
xdb qd 0 0 vdd vdd det sky130_fd_sc_hd__buf_1
xdl qbd 0 0 vdd vdd nc_dl sky130_fd_sc_hd__buf_1

* wire loads as in adc_core; the comparators and stages 4 and 5 are left out
cw_s1 s1 0 10f
cw_s2 s2 0 15f
cw_s3 s3 0 20f
cw_s4 s4 0 25f
cw_s5 s5 0 30f
cw_s6 s6 0 35f
cw_sdet sdet 0 20f
cw_o2 o2 0 8f
cw_f2 f2 0 8f
cw_o3 o3 0 8f
cw_f3 f3 0 8f
cw_p2a p2a 0 5f
cw_p2b p2b 0 5f
cw_p3a p3a 0 5f
cw_p3b p3b 0 5f
cw_c1 c1 0 5f
cw_c2 c2 0 5f
cw_busa busa 0 25f
cw_busb busb 0 25f
cpad_p inp 0 0.5p
cpad_n inn 0 0.5p

* the engine's levels in stage 1's search: trims at code 8, half step 1 and switch 1 on
Vhi hi 0 {vdd}
Vlo lo 0 0

* clock through 50 ohm with 0.5 ns edges, rising at tper/2
Vclk clkg 0 PULSE(0 {vdd} {tper/2} 0.5n 0.5n {tper/2 - 0.5n} {tper})
Rclk clkg clk 50

* the instrument: x through 50 ohm a leg at 1.1 V common mode, a slow ramp
Vxa xa 0 {xa}
Vxl xl 0 PWL(0 {xlead} {tlead} {xlead} {tlead + 1n} 0)
Bp inpg 0 V = 1.1 + 0.5*(v(xa) - v(xl) + {xs}*time/{tper})
Bn inng 0 V = 1.1 - 0.5*(v(xa) - v(xl) + {xs}*time/{tper})
Rp inpg inp 50
Rn inng inn 50

* reltol 1e-4, as comp_offset: the decision rests on sub-millivolt differences
.option reltol=1e-4

.control
set num_threads=1
if c_ramp > 0
* the ramp ends at the falling edge that reads its first counted 1
  save v(clk) v(sdet) v(det) v(busa) v(busb)
  stop when v(det) > $&c_high when time > $&c_tcount
  tran 0.1n $&c_tstop 0 1n
  let thalt = time[length(time) - 1]
  if thalt < c_tstop - 1n
    let tread = (floor(thalt/c_tper) + 1)*c_tper + 2n
    delete all
    stop when time > tread
    resume
  end
  set wr_singlescale
  set wr_vecnames
  wrdata detector_ramp.dat clk sdet det busa busb
else
* the pre-fold level at x = 0, then a secant search for the pre-fold null
  op
  let pf0 = v(p1b) - v(p1a)
  let mid0 = (v(busa) + v(busb))/2
  echo "prefold_diff_v = $&pf0"
  echo "bus_mid_v = $&mid0"
  set xk = 0
  set pk = "$&pf0"
  set xj = 4e-3
  set gain = 0
  alter Vxa dc = $xj
  op
  let pfj = v(p1b) - v(p1a)
  set pj = "$&pfj"
  repeat 5
    let dp = ($pj) - ($pk)
    if abs(dp) > 1e-9
      let xn = ($xj) - ($pj)*(($xj) - ($xk))/dp
      let gk = dp/(($xj) - ($xk))
      set gain = "$&gk"
      set xk = "$xj"
      set pk = "$pj"
      set xj = "$&xn"
      alter Vxa dc = $xj
      op
      let pfj = v(p1b) - v(p1a)
      set pj = "$&pfj"
    end
  end
  echo "prefold_null_x_v = $xj"
  echo "prefold_null_diff_v = $pj"
  echo "prefold_gain = $gain"
end
.endc
.end
