include = "tests/cases/datasheet/stage1_limits.toml"

[[bench]]
name = "stage_fold"
cell = "fold_stage1"
command = "python3 -m fritfold.stage_fold"
