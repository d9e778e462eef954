* stage_chain: stages 1, 2, 3 chained, each loaded by its next stage and a comparator (DC sweep of x)

* supply and reference current
Vdd vdd 0 {vdd}
Vinst vinst 0 {vdd}
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vinst iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd 0 bias_tree

* input
Vx xi 0 0
Bp inpg 0 V = 1.1 + v(xi)/2
Bn inng 0 V = 1.1 - v(xi)/2
Rp inpg inp 50
Rn inng inn 50

* chain, as the core connects it
xst1 inp inn o1 f1 p1a p1b c1 vbn vbnc vbp vbpc vdd 0 fold_stage1
xst2 f1 o1 o2 f2 p2a p2b c2 vbn vbnc vbp vbpc vdd 0 fold_stage
xst3 f2 o2 o3 f3 p3a p3b c3 vbn vbnc vbp vbpc vdd 0 fold_stage
xst4 f3 o3 o4 f4 p4a p4b c4 vbn vbnc vbp vbpc vdd 0 fold_stage
cw_o2 o2 0 8f
cw_f2 f2 0 8f
cw_o3 o3 0 8f
cw_f3 f3 0 8f
cw_o4 o4 0 8f
cw_f4 f4 0 8f
cw_p2a p2a 0 5f
cw_p2b p2b 0 5f
cw_p3a p3a 0 5f
cw_p3b p3b 0 5f

* trims at code 8, half step off
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xtrim1 hi lo lo lo lo p1a p1b vbp vbpc vdd 0 trim_dac1
xtrim2 hi lo lo lo lo c1 vbp vdd 0 trim_dac2
xtrim3 hi lo lo lo lo c2 vbp vdd 0 trim_dac3
cw_c1 c1 0 5f
cw_c2 c2 0 5f

* comparators on each output pair, in reset through the dc sweep
Vclk clkg 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Rclk clkg clkr 50
xclkbuf clkr 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xc2 o1 f1 clk vbn q2 qb2 vdd 0 comparator
xc3 o2 f2 clk vbn q3 qb3 vdd 0 comparator
xc4 o3 f3 clk vbn q4 qb4 vdd 0 comparator

.control
set num_threads=1
op
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
dc Vx -0.45 0.45 0.002
let x = v(inp) - v(inn)
let u1 = x / 0.4
let u2 = (v(f1) - v(o1)) / 0.15
let u3 = (v(f2) - v(o2)) / 0.15
let u4 = (v(f3) - v(o3)) / 0.15
let cm1 = (v(o1) + v(f1)) / 2
let cm2 = (v(o2) + v(f2)) / 2
let cm3 = (v(o3) + v(f3)) / 2
let u2i = 2 * abs(u1) - 1
let u3i = 2 * abs(u2i) - 1
let u4i = 2 * abs(u3i) - 1
let echain = abs(u4 - u4i) * 50
let estage3 = abs(u4 - (2 * abs(u3) - 1)) * 150
* stage 1: points on u1 (x itself)
meas dc s1la find u2 when u1=-0.7
meas dc s1lb find u2 when u1=-0.3
meas dc s1ra find u2 when u1=0.3
meas dc s1rb find u2 when u1=0.7
* stage 2: points on u2, first crossings (both on the first falling segment, x < 0)
meas dc s2la find u3 when u2=-0.7 cross=1
meas dc s2lb find u3 when u2=-0.3 cross=1
meas dc s2ra find u3 when u2=0.3 cross=1
meas dc s2rb find u3 when u2=0.7 cross=1
meas dc s3la find u4 when u3=-0.7 cross=1
meas dc s3lb find u4 when u3=-0.3 cross=1
meas dc s3ra find u4 when u3=0.3 cross=1
meas dc s3rb find u4 when u3=0.7 cross=1
meas dc cm1min min cm1 from=-0.4 to=0.4
meas dc cm1max max cm1 from=-0.4 to=0.4
meas dc cm2min min cm2 from=-0.4 to=0.4
meas dc cm2max max cm2 from=-0.4 to=0.4
meas dc cm3min min cm3 from=-0.4 to=0.4
meas dc cm3max max cm3 from=-0.4 to=0.4
meas dc cm1fold find cm1 at=0
meas dc cm1fs find cm1 at=0.4
meas dc cm2fold find cm2 at=0
meas dc cm2fs find cm2 at=0.4
meas dc cm3fold find cm3 at=0
meas dc cm3fs find cm3 at=0.4
meas dc echmax max echain from=-0.4 to=0.4
meas dc es3max max estage3 from=-0.4 to=0.4
let g1l = -(s1lb - s1la) / 0.4
let g1r = (s1rb - s1ra) / 0.4
let g2l = -(s2lb - s2la) / 0.4
let g2r = (s2rb - s2ra) / 0.4
let g3l = -(s3lb - s3la) / 0.4
let g3r = (s3rb - s3ra) / 0.4
echo "stage1_gain_left = $&g1l"
echo "stage1_gain_right = $&g1r"
echo "stage2_gain_left = $&g2l"
echo "stage2_gain_right = $&g2r"
echo "stage3_gain_left = $&g3l"
echo "stage3_gain_right = $&g3r"
echo "stage1_cm_min_v = $&cm1min"
echo "stage1_cm_max_v = $&cm1max"
echo "stage2_cm_min_v = $&cm2min"
echo "stage2_cm_max_v = $&cm2max"
echo "stage3_cm_min_v = $&cm3min"
echo "stage3_cm_max_v = $&cm3max"
echo "stage1_cm_fold_v = $&cm1fold"
echo "stage1_cm_fs_v = $&cm1fs"
echo "stage2_cm_fold_v = $&cm2fold"
echo "stage2_cm_fs_v = $&cm2fs"
echo "stage3_cm_fold_v = $&cm3fold"
echo "stage3_cm_fs_v = $&cm3fs"
echo "chain_err_mv_max = $&echmax"
echo "stage3_err_mv_max = $&es3max"
wrdata chain.dat x u2 u3 u4 cm1 cm2 cm3
.endc
.end
