# Typed-in test configuration for tests/test_datasheet.py: a few rows of the channel's limits.

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27C_3v0"
process = "tt"
vdd = 3.0
temp = 27

[[corner]]
name = "ss_0C_2v5"
process = "ss"
vdd = 2.5
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_70C_3v6"
process = "ff"
vdd = 3.6
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "pole"
figure = "pole.l0_hz"
min = 90
max = 110
unit = "Hz"
at = { temp = [0, 70], vdd = [3.0] }

[[spec]]
name = "pole_stretch"
figure = "pole.l0_hz"
min = 95
max = 105
unit = "Hz"
at = { temp = [0, 70], vdd = [3.0] }
stretch = true

[[spec]]
name = "impulse_l0"
figure = "impulse.l0_nrmse_pct"
max = 5
unit = "%"
samples = 3

[[spec]]
name = "impulse_l1"
figure = "impulse.l1_nrmse_pct"
max = 5
unit = "%"
samples = 3

[[spec]]
name = "impulse_l2"
figure = "impulse.l2_nrmse_pct"
max = 5
unit = "%"
samples = 3

[[spec]]
name = "noise"
figure = "noise.l2_noise_uvrms"
max = 200
unit = "uVrms"

[[spec]]
name = "power"
figure = "power.total_uw"
max = 2.2
unit = "uW"
corners = ["tt_27C_3v0"]

[[spec]]
name = "model"
figure = "model.pole_err_pct"
max = 3
unit = "%"
