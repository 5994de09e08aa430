include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "zero_output_iw20"
figure = "zero.iout20_ua"
min = -0.4
max = 0.4
unit = "uA"
about = "Output at Ix = 0, Iw = 20 uA"
