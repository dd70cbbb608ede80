# Typed-in test configuration for tests/test_datasheet.py: the channel with one project row.

include = "signoff/channel_limits.toml"

[[spec]]
name = "multiplier_gain"
figure = "multiplier.gain_t300"
min = 0.717
max = 0.877
at = { temp = [0, 27, 70], vdd = [3.0], wshift = [0] }
