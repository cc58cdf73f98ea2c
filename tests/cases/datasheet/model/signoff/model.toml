# a small configuration of the datasheet generator's tests: a command bench that runs the model, with
# block runs of blk_a (schematic) and blk_b (extracted), two mismatch samples a corner
include = "signoff/model.limits.toml"

[library]
cells = ["blk_a", "blk_b"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "blk_b"
extracted = "build/blk_b.spice"

[[bench]]
name = "mp"
command = ".venv/bin/python -m tupix.model"
cell = ["blk_a", "blk_b"]

[[spec]]
name = "precise_error"
figure = "mp.err_c"
max = 2.0
unit = "degC"
about = "precise range on the model after one offset trim: largest |error|"

[[spec]]
name = "precise_error_mismatch"
figure = "mp.err_c"
max = 2.0
unit = "degC"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
about = "the same, every mismatch sample at every corner"

[[spec]]
name = "fast_error_mismatch_model"
figure = "mp.fast_err_c"
max = 6.0
unit = "degC"
samples = 2
corners = ["tt", "slow_cold", "fast_hot"]
about = "fast range on the model under mismatch, no trim: largest |error|"

[[spec]]
name = "precise_error_stretch"
figure = "mp.err_c"
max = 1.0
unit = "degC"
stretch = true
about = "precise range on the model after the trim: the stretch limit"
