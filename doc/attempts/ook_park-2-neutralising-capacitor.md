# ook_park, attempt 2: a neutralising capacitor from drv_out's input

Run: scratch copies of the pa deck at tt, core extracted, code 8, 2026-12-23.

Conditions: a MIM capacitor from YB (drv_out's input, the gate's complement) to the drain; drain supply at
0 V for the park figure, 0.8 V for the rows.

Figure: with the drain supply at 0 V the output holds 4.6 / 3.1 / 1.8 / 0.44 / 0.68 % of the plateau at
30 / 50 / 70 / 100 / 130 fF. At 100 fF and 0.8 V the drain couples back into YB: duty 58.7 % (row 45 to
55 %), turn-on voltage 9.7 %, output +0.79 dBm and overall efficiency 36.1 % before any retrim.

Not kept: the duty row fails and the turn-on voltage sits at its limit.
