# a small configuration of the datasheet generator's tests: blk_b is drawn and extracted
include = "signoff/mini.limits.toml"

[library]
cells = ["blk_a", "blk_b"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "blk_b"
extracted = "build/blk_b.spice"

[[bench]]
name = "b1"
deck = "benches/b1.sp"

[[spec]]
name = "r1"
figure = "b1.shift_c"
max = 0.5
unit = "degC"
about = "largest |T(1.32 V) - T(1.08 V)| from -40 to 125 degC"

[[spec]]
name = "r2"
figure = "b2.err_c"
max = 2.0
unit = "degC"
about = "a row not run yet"
