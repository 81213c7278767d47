# Test input of tests/test_datasheet.py: the project's part of the configuration.
include = "signoff/autern.limits.toml"

[library]
cells = ["buf18", "sw"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "sw"
layout = "build/gds/sw.gds"
parasitics = "c"

[[spec]]
name = "von_cold"
figure = "pa.von_pct"
max = 10
unit = "% of peak"
about = "turn-on voltage at ss, -40 C"
corners = ["ss_hot"]
at = {temp = -40}
reason = "a crossing"

[[spec]]
name = "eta_typ"
figure = "pa.eta_total_pct"
min = 45
unit = "%"
about = "overall efficiency at typical"
corners = ["tt"]
reason = "a stretch row"
stretch = true
