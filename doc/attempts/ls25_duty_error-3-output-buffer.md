# ls25_duty_error, attempt 3: the follower and a two-inverter output buffer

Run: hand decks of the core_ls25 bench (scratch copies, not committed) at tt, ss_hot, ff_hot
and fs_cold. The extracted ls25's old output node becomes an inner node X with its wiring, with
attempt 1's 2 um follower on X; X drives an inverter with a low threshold (nfet 2 um, pfet 0.42 um,
both g5v0d10v5 at L = 0.5 um), which drives a second inverter (nfet 1 um, pfet 2 um) onto Y. The new
nodes carry no wiring in the deck.

Conditions: as in attempt 1.

Figure: +0.97 / +1.29 / +1.44 / -1.32 points (tt / ss_hot / ff_hot / fs_cold), within the 2 point
budget at the four corners. VDDG power of ls25 and drv_pre in the deck: 324 against 302 uW at tt.

Why it works: the first inverter's 2 um nfet against its 0.42 um pfet puts its threshold well under
VDDG/2, in the range the follower lifts X to as soon as A rises, and X's fall through the 4 um
pull-down crosses it as quickly, so both edges of Y come from fast paths and the weak cross-coupled
pull-up only completes the level (the threshold itself was not measured).

Not built in this pass. Y's duty moves up by about 17 points, and the chain now centres the switch's
duty on ls25's error: buf18's thick-oxide N2 pull-down (A at 57-61 %) and drv_pre's skewed first two
stages compensate it over the corners. The switch's duty would leave its 45-55 % row unless buf18's
and drv_pre's compensation is taken out with it, and that redesign, its drawing (six more devices in
ls25) and the amplifier's rows at every corner were not done.

Built afterwards on a scratch branch with the chain re-centred (buf18's M7 a thin nfet, its series
pfets at 4-4.5 um, drv_pre's first stage re-sized): the row held at three corners, but the switch's
duty fell about 6 points from hot to cold (44.7 % at ff, -40 C) because A's rise then rides on two hvt
pfets, so it was not kept (design notes, the re-centred chain).
