# sw_cdrain, attempt 2: fingers contacted at one end, halved drain straps

Run: `signoff sim signoff/autern_core.toml core_sw` on the second drawing, 2026-12-23.

Conditions: as attempt 1.

Figure: 94.1 / 96.4 / 92.6 / 98.8 fF (tt / ss_hot / ff_hot / fs_cold) against 85 fF. A variant with the
stripes left without metal 1 raised it.

Not kept as a pass: the finger stripes themselves add about 15 fF drain-source and 8 fF drain-gate, which
no strapping removes. The excess is shunt capacitance that the bank's fixed part gives up, so the Class-E
shunt is unchanged.
