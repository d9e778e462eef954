* The cells of bench stage_fold
.subckt fold_stage1 inp inn out fref v1 v2 c vbn vbnc vbp vbpc vdd vss
.ends
