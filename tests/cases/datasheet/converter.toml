include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "fold_stage1"
extracted = "build/pex/fold_stage1.spice"

[[bench]]
name = "adc_power"
deck = "benches/adc_power.sp"

[[bench]]
name = "stage_fold"
cell = "fold_stage1"
command = "python3 -m fritfold.stage_fold"

[[bench]]
name = "stage_gain"
cell = "fold_stage1"
command = "python3 -m fritfold.stage_gain"

[[bench]]
name = "comp_offset"
cell = "fold_stage1"
command = "python3 -m fritfold.comp_offset"

[[bench]]
name = "detector_offset"
cell = "detector"
command = "python3 -m fritfold.detector_offset"

[[bench]]
name = "model"
cell = "fold_stage1"
command = "python3 -m fritfold.model"

[[bench]]
name = "logic_flow"
command = "python3 -m fritfold.logic_flow"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[spec]]
name = "maxcell_error_seeds"
figure = "stage_fold.maxcell_error_mv"
max = 8
corners = ["ss"]
samples = 2
about = "corrected max cell over seeds"

[[spec]]
name = "trim2_reach"
figure = "stage_gain.trim2_reach_mv"
min = 24
about = "trim 2's reach"

[[spec]]
name = "detector_offset"
figure = "detector_offset.offset_mv"
max = 2
corners = ["tt"]
about = "detector offset"
