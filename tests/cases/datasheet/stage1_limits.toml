kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "stage1_maxcell_error"
figure = "stage_fold.maxcell_error_mv"
max = 8
about = "drawn stage 1's fold error"
