include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "zero_output_iw20"
figure = "zero.iout20_ua"
min = -0.4
max = 0.4
unit = "uA"
about = "Output at Ix = 0, Iw = 20 uA"

[[spec]]
name = "powerup_settling"
figure = "powerup.settle_us"
max = 10.0
unit = "us"
about = "Settling after vdd ramps from 0"
reason = "ten times the settling row"
