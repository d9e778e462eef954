* The cells of bench stage_fold
* fold_stage1, extracted by the project
.subckt fold_stage1 inp inn out fref v1 v2 c vbn vbnc vbp vbpc vdd vss
.ends
