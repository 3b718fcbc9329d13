include = "tests/cases/doc/limits.toml"

[[spec]]
name = "glitches"
figure = "search.glitches"
max = 0
cell = "colslice"
