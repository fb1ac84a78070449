# three corners and three rows of the specification, for tests/test_datasheet.py
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40

[[spec]]
name = "strike_flips"
cell = "hard11t"
figure = "strike.flips"
max = 0
about = "stored-data flips over every legal strike case"

[[spec]]
name = "write0_delay"
cell = "hard11t"
figure = "write.t_write0_ps"
max = 500
unit = "ps"

[[spec]]
name = "read_swing_mc"
cell = "hard11t"
figure = "read.swing_mv"
min = 100
unit = "mV"
samples = 3
