include = "tests/cases/wire_limits.toml"

[[bench]]
name = "lane"
command = "python3 benches/lane.py lane"
cell = ["rx_term"]

[[bench]]
name = "logic"
command = "build/model/ilmora logic"
no_corners = "cycle based"

[[bench]]
name = "rl"
deck = "benches/rl.sp"
