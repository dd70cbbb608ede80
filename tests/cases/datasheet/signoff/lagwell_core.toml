# Typed-in test configuration for tests/test_datasheet.py: the drawn core's pole.

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "core_pole"
figure = "pole.l0_hz"
min = 90
max = 110
unit = "Hz"
at = { temp = [0, 70], vdd = [3.0] }
