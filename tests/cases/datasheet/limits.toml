kind = "models"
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
name = "transfer_typical"
figure = "grid.err_pct"
max = 3.0
unit = "%FS"
about = "Transfer error, typical corner"
corners = ["tt"]
at = {vload = [0.5]}

[[spec]]
name = "transfer"
figure = "grid.err_pct"
max = 5.0
unit = "%FS"
about = "Transfer error, every corner"
at = {vload = [0.5]}

[[spec]]
name = "mismatch"
figure = "mc.err_pct"
min = -6.0
max = 6.0
unit = "%FS"
about = "Mismatch, mean and 3 sigma"
samples = 4
statistic = "3sigma"

[[spec]]
name = "psrr_1mhz"
figure = "psrr.ac1m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 1 MHz"
at = {vload = [0.5, 1.2]}

[[spec]]
name = "settling"
figure = "step.settle_us"
max = 1.0
unit = "us"
about = "Settling to 1% FS"
at = {vload = [0.5]}

[[spec]]
name = "supply_current"
figure = "idd.idd_ua"
max = 600.0
unit = "uA"
about = "Supply current"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.agree_pct"
max = 1.0
unit = "%FS"
about = "Model against transistors"

[[spec]]
name = "psrr_10mhz"
figure = "psrr.ac10m_ua_per_v"
max = 5.0
unit = "uA/V"
about = "Supply rejection at 10 MHz (stretch)"
stretch = true
at = {vload = [0.5, 1.2]}
