include = "tests/cases/results/limits.toml"

[[bench]]
name = "linearity"
deck = "tests/cases/results/linearity.sp"

[[bench]]
name = "comparator"
deck = "tests/cases/results/comparator.sp"

[[spec]]
name = "comparator_residual"
about = "residual offset of one comparator path"
figure = "comparator.residual_na"
min = -1
max = 1
unit = "nA"
