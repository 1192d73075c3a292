# Test configuration: two rows here, one more through the include
include = "tests/cases/rows_limits.toml"

[library]
cells = ["core"]

[[spec]]
name = "depth"
figure = "notch.rejection_db"
min = 18
unit = "dB"
about = "depth, with a comma"

[[bench]]
name = "notch"
deck = "benches/notch.sp"

[[spec]]
name = "loss"
figure = "notch.loss_db"
max = 3.5    # trailing comment
