# sw_cdrain, attempt 1: fingers contacted at both ends, full drain straps

Run: `signoff sim signoff/autern_core.toml core_sw --corner tt` on the first drawing of the switch
(layout/core.tcl), 2026-12-23.

Conditions: switch off, drain at the drain supply, 400 MHz, extracted with capacitance only.

Figure: 105.6 fF against the 85 fF first estimate of the device alone (67.1 fF on the schematic device).

Not kept: the full-length drain straps over the finger stripes add most of the excess.
