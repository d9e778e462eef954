kind = "models"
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
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "power"
figure = "adc_power.power_mw"
max = 5
corners = ["tt"]
about = "supply power while converting"

[[spec]]
name = "maxcell_error"
figure = "stage_fold.maxcell_error_mv"
max = 8
about = "corrected max cell's fold error"

[[spec]]
name = "sign_comparator_offset"
figure = "comp_offset.sign_offset_mv"
samples = 2
statistic = "sigma"
max = 2
corners = ["tt"]
about = "sign comparator's offset sigma"

[[spec]]
name = "model_sndr"
figure = "model.sndr_1mhz_db"
min = 33
about = "model's SNDR near 1 MHz"

[[spec]]
name = "logic_bench"
figure = "logic_bench.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic bench"

[[spec]]
name = "logic_setup_slow"
figure = "logic_flow.setup_slack_slow_ns"
min = 0
corners = ["tt"]
about = "setup slack at the slow corner"

[[spec]]
name = "missing_codes_20msps"
figure = "adc_ramp_20m.missing_codes"
max = 0
corners = ["tt"]
stretch = true
about = "missing codes at 20 MS/s"
