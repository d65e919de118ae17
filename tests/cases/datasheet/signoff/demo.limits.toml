kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "read_access"
figure = "access.t_access_ns"
max = 12
unit = "ns"
about = "Read access"

[[spec]]
name = "read_margin"
figure = "margin.read_margin_mv"
min = 50
unit = "mV"
about = "Read margin less 3 sigma"
corners = ["ss_cold"]
samples = 3
statistic = "3sigma"
reason = "slow corner only"

[[spec]]
name = "retention"
figure = "retention.t_retention_us"
min = 20
unit = "us"
about = "Retention"
corners = ["ff_hot"]
at = {vdd = 1.62}
samples = 2
reason = "fast corner only"

[[spec]]
name = "model_access"
figure = "model.access_error_pct"
max = 15
unit = "%"
about = "Model against transistors"

[[spec]]
name = "wakeup_stretch"
figure = "access.t_access_ns"
max = 2
unit = "ns"
stretch = true
