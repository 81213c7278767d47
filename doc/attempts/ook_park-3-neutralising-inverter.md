# ook_park, attempt 3: a neutralising inverter on the gate rail

Run: scratch copies of the pa deck at tt, core extracted, code 8, 2026-12-23.

Conditions: an inverter on VDDG (5 um / 8 um, L = 0.5 um) driven by the switch's gate into 100 fF to the
drain; drain supply at 0 V for the park figure, 0.8 V for the rows.

Figure: 2.5 % of the plateau at 0 V. At 0.8 V the gate rail draws 0.31 mW more (1.59 mW) and the overall
efficiency falls to 35.9 % at tt.

Not kept: scaled to ss_hot (33.0 % overall then) the same cost takes the overall efficiency under the
30 % row. A neutraliser switched on only while the supply is down would move the step to the moment it
turns off (6.8 % at code 1) rather than remove it.
