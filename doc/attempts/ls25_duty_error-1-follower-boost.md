# ls25_duty_error, attempt 1: a source-follower boost on Y

Run: hand decks of the core_ls25 bench (scratch copies, not committed) at tt,
ss_hot, ff_hot and fs_cold, on the extracted buf18, ls25 and drv_pre with one device added to the
extracted ls25: an nfet_g5v0d10v5 from VDDG to Y, gate A, 2 um and 4 um by 0.5 um.

Conditions: the core_ls25 deck as committed (400 MHz carrier, 100 ps edges through 100 ohm, Y into
drv_pre's input), each corner's supplies and temperature.

Figure: -11.1 / -16.5 / -9.1 / -12.8 points (tt / ss_hot / ff_hot / fs_cold) at 2 um, -10.9 / -16.4 /
-8.7 / -13.0 points at 4 um, against -17.2 / -24.2 / -14.9 / -15.8 points as built.

Why: Y's rise waits first on YB's fall (M1 against M3) and then on the 1.0 um pull-up M4. The follower
lifts Y at once with A, which also weakens M3, and turns off with A at Y's fall, so the pull-down ratio
and the default state (A and AB low with VDDL missing) are untouched. It stops about a threshold under
A, near 0.9 V at tt, below the bench's VDDG/2, so a wider device gains nothing and the rest of the rise
is still M4's. Not kept: six points of the seventeen, and the switch's duty would move with Y.
