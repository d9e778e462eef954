* adc_startup: a deck as signoff writes it, cut to the lines that fritfold/startup.py edits
.param vdd=1.8
.include cells.spice
.param tper=100n xfirst=0 xstep=0 xamp=0 fin=1 nstart=30 tshift=0 tsup=10n twait=20u
.param rst_cycles={(tsup + twait)/tper}
.model engine d_cosim simulation="ivlng" sim_args=["./cosim42"] delay=1p
.control
alter @vdd[pwl] = [ 0 0 $&c_tsup $&c_vdd ]
alter @vbg[pwl] = [ 0 0 $&c_tsup 1.2 ]
.endc
.tran 1n {tsup + twait + 3.2u}
.end
