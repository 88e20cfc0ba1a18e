# Configuration of the read results tests

include = "tests/cases/read_results/efuse_otp.limits.toml"
name = "efuse_otp"

[[bench]]
name = "read"
cell = "efuse_column_4"
command = "python3 -m khufusesizer.benches.read"

[[bench]]
name = "sense"
cell = "efuse_column_4"
command = "python3 -m khufusesizer.benches.sense"

[[spec]]
name = "read_bit_errors"
figure = "read.bit_errors"
max = 0
corners = ["tt", "slow", "fast"]
