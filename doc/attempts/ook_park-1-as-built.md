# ook_park, attempt 1: the design as built

Run: `signoff run signoff/autern.toml` of 2026-12-23 (20:00 UTC), ook bench at every corner, core
extracted, buf18, ls25 and mod schematic; a scratch copy of the pa deck at tt with the drain supply at
0.001, 0.02, 0.04, 0.06 and 0.1 V.

Conditions: code 8, RAMP = 0, CLK 64 MHz, the gate parked by PDG eight clocks after the ramp reaches code 0.

Figure: the envelope in the last whole cycle before the park is 6.9 / 8.6 / 6.2 / 8.0 % of the plateau
(tt / ss_hot / ff_hot / fs_cold) against 1 %. On the pa deck the output holds 7.1, 6.8, 7.5, 8.8 and
12.7 % of the plateau's amplitude at those drain supplies, the phase turning from -32 to +42 degrees.

Why no code gives a null: with VMOD at 0 V the running gate still drives the drain through the switch's
C_gd (about 54 fF against about 450 fF of shunt), a feedthrough F about 106 degrees away from the Class-E
component C, whose amplitude follows the supply. Over every amplitude of C the least of |F + C| is
|F| sin 106 degrees, about 0.96 |F|, reached where C is only 0.28 |F|: about 6.8 % of the plateau near a
0.02 V supply, as the pa deck shows. No modulator code reaches below it.

Kept as built, because the two cancellations tried (attempts 2 and 3) cost rows that bind.
