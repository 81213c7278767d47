# Test input of tests/test_datasheet.py: the locked part of a sign-off configuration, cut down to
# two corners and four rows.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.7
temp = 85

[[spec]]
name = "pout"
figure = "pa.pout_dbm"
min = -3
unit = "dBm"
about = "output power into 50 ohms"

[[spec]]
name = "pdc"
figure = "pa.pdc_mw"
max = 5
unit = "mW"
about = "total DC power"
corners = ["tt"]
reason = "the specification names typical"

[[spec]]
name = "duty_mismatch"
figure = "duty.duty_pct"
min = 45
max = 55
samples = 3
unit = "%"
about = "conduction duty over mismatch"
