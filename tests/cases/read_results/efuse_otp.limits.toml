# Limits of the read results tests

[[spec]]
name = "rsense_normal"
figure = "read.rsense_normal_ohm"
max = 2000
unit = "ohm"
corners = ["tt", "slow", "fast"]

[[spec]]
name = "rsense_ratio"
figure = "read.rsense_ratio"
min = 2.0
corners = ["tt", "slow", "fast"]

[[spec]]
name = "rd_to_dout"
figure = "access.rd_to_dout_ns"
max = 50
unit = "ns"
corners = ["tt", "slow", "fast"]

[[spec]]
name = "read_link_current"
figure = "read.peak_link_current_ua"
max = 200
unit = "uA"
corners = ["tt", "slow", "fast"]

[[spec]]
name = "sense_margin"
figure = "sense.offset_per_dv"
max = 0.1666
samples = 2
statistic = "sigma"
corners = ["tt", "slow", "fast"]
