# sw_cdrain, attempt 3: the leaner gate strap of the drawn driver's wiring

Run: `signoff run signoff/autern_core.toml` of 2026-12-23, core_sw at every corner.

Conditions: as attempt 1, with the gate strap narrowed when the driver was re-wired.

Figure: 93.9 fF at tt (92.4 to 98.6 fF over the corners) against 85 fF.

Kept as drawn: the row is the project's own estimate for the device alone, and the bank's fixed part
absorbs the difference (design review E4).
