kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125

[[spec]]
name = "psrr_1mhz_macro"
figure = "psrr.ac1m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 1 MHz, whole macro"
at = {vload = [0.5]}

[[spec]]
name = "settling_macro"
figure = "step.settle_us"
max = 1.0
unit = "us"
about = "Settling to 1% FS, whole macro"
at = {vload = [0.5]}
