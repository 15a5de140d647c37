include = ["tests/cases/wire_config.toml"]

[[corner]]
name = "tt_wire2x"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = 0.30e-15}
