Fritfold switch_inject: calibration switch injection and off leakage on the pre-fold nodes

.param lev=0.5 lev2h=0.9 lev2l=0.1
* xsw1 on until ton1, its injection read until t2on, then xsw2 stands it off until tend
.param ton1=300n t2on=700n tend=1300n
.csparam lev_v={lev}

Vdd vdd 0 {vdd}
Vss vss 0 0

* pre-fold-like sources of the stage under test, and the same with no switch (reference legs)
Va  va 0 {lev}
Vb  vb 0 {lev}
XRa  va  a    vss sky130_fd_pr__res_high_po W=1 L=30
XRb  vb  b    vss sky130_fd_pr__res_high_po W=1 L=30
XRar va  aref vss sky130_fd_pr__res_high_po W=1 L=30
XRbr vb  bref vss sky130_fd_pr__res_high_po W=1 L=30
* estimated wire loads of the route from the stage
Cwa  a    vss 20f
Cwb  b    vss 20f
Cwar aref vss 20f
Cwbr bref vss 20f
* test leg: the source resistor's value at this corner and seed (0.5 V across it)
XRt va rt vss sky130_fd_pr__res_high_po W=1 L=30
Vrt rt 0 0

* another stage's pre-fold at the ends of its swing
V2a v2a 0 {lev2h}
V2b v2b 0 {lev2l}
XR2a v2a a2 vss sky130_fd_pr__res_high_po W=1 L=30
XR2b v2b b2 vss sky130_fd_pr__res_high_po W=1 L=30
Cw2a a2 vss 20f
Cw2b b2 vss 20f

* switch controls: logic pulses with 1 ns edges into kit cells, as the core drives them
Vc1 c1 0 PWL(0 {vdd} {ton1} {vdd} {ton1 + 1n} 0)
Vc2 c2 0 PWL(0 0 {t2on} 0 {t2on + 1n} {vdd})
Xcb1 c1 vss vss vdd vdd en1  sky130_fd_sc_hd__buf_1
Xci1 c1 vss vss vdd vdd enb1 sky130_fd_sc_hd__inv_1
Xcb2 c2 vss vss vdd vdd en2  sky130_fd_sc_hd__buf_1
Xci2 c2 vss vss vdd vdd enb2 sky130_fd_sc_hd__inv_1

* 0 V probes: the current into the switch's source-side pins
Vpa a asw 0
Vpb b bsw 0
Xsw1 asw bsw en1 enb1 busa busb vdd vss cal_switch
Xsw2 a2 b2 en2 enb2 busa busb vdd vss cal_switch
* the bus: wire past three stages, and the detector's inputs (clock held low)
Cwba busa vss 25f
Cwbb busb vss 25f
Xdet busb busa vss dq dqb vdd vss detector

* tight tolerances for microvolt differences on 0.5 V nodes, and gmin 1e-15 because the default
* 1e-12 S across each junction alone draws about 1 pA, more than the switch leaks at tt
.option reltol=1e-5 vntol=1e-8 abstol=1e-16 gmin=1e-15

.control
set num_threads=1
tran 0.05n 1300n
let bad = 0
let tf = 300n
let t50 = 350n
let tset = 700n - 1n
let tlk = 1300n - 1n
let as = -999
let bs = -999
meas tran as FIND v(a) AT=$&tset
meas tran bs FIND v(b) AT=$&tset
if as < -900 or bs < -900
  echo "ERROR: settled-value measure failed"
  let bad = 1
end
let amax = -999
let amin = -999
let bmax = -999
let bmin = -999
meas tran amax MAX v(a) FROM=$&t50 TO=$&tset
meas tran amin MIN v(a) FROM=$&t50 TO=$&tset
meas tran bmax MAX v(b) FROM=$&t50 TO=$&tset
meas tran bmin MIN v(b) FROM=$&t50 TO=$&tset
if amax < -900 or amin < -900 or bmax < -900 or bmin < -900
  echo "ERROR: injection measure failed"
  let bad = 1
end
let pamax = -999
let pamin = -999
let pbmax = -999
let pbmin = -999
meas tran pamax MAX v(a) FROM=$&tf TO=$&tset
meas tran pamin MIN v(a) FROM=$&tf TO=$&tset
meas tran pbmax MAX v(b) FROM=$&tf TO=$&tset
meas tran pbmin MIN v(b) FROM=$&tf TO=$&tset
if pamax < -900 or pamin < -900 or pbmax < -900 or pbmin < -900
  echo "ERROR: injection peak measure failed"
  let bad = 1
end
let la = -999
let lb = -999
let lar = -999
let lbr = -999
let bus_a = -999
let ipa = -999
let ipb = -999
let irt = -999
meas tran ipa FIND i(Vpa) AT=$&tlk
meas tran ipb FIND i(Vpb) AT=$&tlk
meas tran irt FIND i(Vrt) AT=$&tlk
meas tran la FIND v(a) AT=$&tlk
meas tran lb FIND v(b) AT=$&tlk
meas tran lar FIND v(aref) AT=$&tlk
meas tran lbr FIND v(bref) AT=$&tlk
meas tran bus_a FIND v(busa) AT=$&tlk
if la < -900 or lb < -900 or lar < -900 or lbr < -900 or bus_a < -900 or ipa < -900 or ipb < -900 or irt < -900
  echo "ERROR: leakage measure failed"
  let bad = 1
end
* the leakage phase must really stand the switch off against the other stage's levels
if bus_a < 0.85
  echo "ERROR: the bus did not reach the second stage's level: leakage not exercised"
  let bad = 1
end
if irt < 1e-6
  echo "ERROR: test-leg current not read: no source resistance"
  let bad = 1
end
if bad > 0
  echo "ERROR: switch_inject run void"
  quit 1
end
let switch_inject_mv = 1000*max(max(abs(amax - as), abs(amin - as)), max(abs(bmax - bs), abs(bmin - bs)))
let switch_inject_peak_mv = 1000*max(max(abs(pamax - as), abs(pamin - as)), max(abs(pbmax - bs), abs(pbmin - bs)))
let rsrc = lev_v/irt
let switch_leak_mv = 1000*rsrc*max(abs(ipa), abs(ipb))
let switch_leak_direct_mv = 1000*max(abs(la - lar), abs(lb - lbr))
let switch_leak_pa = 1e12*max(abs(ipa), abs(ipb))
let switch_src_kohm = rsrc/1000
let switch_resolution_mv = 1e-5
echo "switch_inject_mv = $&switch_inject_mv"
echo "switch_inject_peak_mv = $&switch_inject_peak_mv"
echo "switch_leak_mv = $&switch_leak_mv"
echo "switch_leak_pa = $&switch_leak_pa"
echo "switch_leak_direct_mv = $&switch_leak_direct_mv"
echo "switch_src_kohm = $&switch_src_kohm"
echo "switch_resolution_mv = $&switch_resolution_mv"
.endc
.end
