include = "tests/cases/datasheet/case.limits.toml"

[[spec]]
name = "swing"
figure = "gain.swing_db"
max = 3
unit = "dB"
about = "Project row on the gain bench"
