# A project-written case for docs/results.py: two rows of the project's own, one included from demo.limits.toml.
include = "demo.limits.toml"
name = "demo"

[[spec]]
name = "lag"
about = "Lag | with a bar in its words"
figure = "lag_bench.lag_us"
max = 1.0
unit = "us"

[[spec]]
name = "peak_stretch"
about = "Stretch peak"
figure = "pulse.peak_v"
max = 6.5
unit = "V"
stretch = true
samples = 12
