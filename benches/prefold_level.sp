Fritfold prefold_level: stage 1's pre-fold pair at x = 0, trim code 8 with the half step on

Vdd vdd 0 {vdd}
Vss vss 0 0
* iref as the converter benches make it
Vbg vbg 0 1.2
Visense vbg nrref 0
xrref nrref 0 0 sky130_fd_pr__res_high_po W=1 L=182 mult=1 m=1
Firef vdd iref Visense 1
xbias iref vbn vbnc vbp vbpc vdd vss bias_tree
Vin  in0 0 1.1
Rip  in0 stinp 50
Rin  in0 stinn 50
xst1 stinp stinn o1 f1 p1a p1b c1 vbn vbnc vbp vbpc vdd vss fold_stage1
Vhi  hi 0 {vdd}
xtb0 vss vss vss vdd vdd tb0 sky130_fd_sc_hd__buf_1
xtb1 vss vss vss vdd vdd tb1 sky130_fd_sc_hd__buf_1
xtb2 vss vss vss vdd vdd tb2 sky130_fd_sc_hd__buf_1
xtb3 hi vss vss vdd vdd tb3 sky130_fd_sc_hd__buf_1
xhb  hi vss vss vdd vdd hb sky130_fd_sc_hd__buf_1
xtrim tb3 tb2 tb1 tb0 hb p1a p1b vbp vbpc vdd vss trim_dac1
* trim 2 at code 8 on stage 1's fold reference gate, as in the core
xtrim2 tb3 tb2 tb1 tb0 tb0 c1 vbp vdd vss trim_dac2

.control
set num_threads=1
op
let prefold_mid_v = (v(p1a) + v(p1b))/2
let prefold_diff_mv = 1000*(v(p1b) - v(p1a))
echo "prefold_mid_v = $&prefold_mid_v"
echo "prefold_diff_mv = $&prefold_diff_mv"
.endc
.end
