# ls25_duty_error, attempt 2: the follower with a stronger pair

Run: hand decks of the core_ls25 bench (scratch copies, not committed) at tt, ss_hot, ff_hot
and fs_cold, on the extracted cells as in attempt 1, the extracted ls25's M1 and M2 widened from 4 to
6 um and M3 and M4 from 1.0 to 1.5 um (the same strength ratio, 2.3 at fs, -40 C), with attempt 1's
2 um follower.

Conditions: as in attempt 1.

Figure: -10.1 / -15.2 / -8.5 / -12.0 points (tt / ss_hot / ff_hot / fs_cold). VDDG power of ls25 and
drv_pre in the deck rose from 302 to 314 uW at tt.

Why: a larger pair at the same ratio charges its own larger junctions and gates, so the delay of Y's
rise falls by only a point over attempt 1, and the load on A and AB grows by half (buf18's skew would
have to be set again). Not kept: one point for 12 uW more and a heavier A and AB.
