include = "signoff/demo.limits.toml"

[[cell]]
name = "tapram_array"
schematic = "spice/array.spice"
layout = "build/layout/tapram_array.gds"
parasitics = "c"

[[bench]]
name = "access"
deck = "bench/access.sp"

[[bench]]
name = "refresh"
command = "python3 -m tapram.benches.refresh"
no_corners = "logic only"

[[spec]]
name = "refresh_row_age"
figure = "refresh.worst_age_cycles"
max = 340
unit = "cycles"
about = "Oldest row"
corners = ["tt"]
reason = "logic only"
