kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cwire = 0.15e-15}

[[spec]]
name = "prbs_errors"
figure = "lane.bit_errors"
max = 0
unit = "bits"

[[spec]]
name = "sample_margin"
figure = "lane.margin_mv"
min = 50
unit = "mV"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 1.2
unit = "pJ/bit"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "ber_ripple60"
figure = "lane.log10_ber_ripple60"
max = -12
unit = "log10"
stretch = true

[[spec]]
name = "detector_error"
figure = "detector.reading_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "return_loss"
figure = "rl.return_loss_db"
min = 10
unit = "dB"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "cycle based"
