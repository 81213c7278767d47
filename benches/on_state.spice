* AUTERN on-state pins
* ------------------------------------------------------------------
* on_state.spice: the sequencer's on state, from pins
* ------------------------------------------------------------------

* ---- segments all on
Vseg  SEG_S 0 {vddl}
Rs15  SEG_S SEG15 10k
Rs14  SEG_S SEG14 10k
Rs13  SEG_S SEG13 10k
Rs12  SEG_S SEG12 10k
Rs11  SEG_S SEG11 10k
Rs10  SEG_S SEG10 10k
Rs9   SEG_S SEG9  10k
Rs8   SEG_S SEG8  10k
Rs7   SEG_S SEG7  10k
Rs6   SEG_S SEG6  10k
Rs5   SEG_S SEG5  10k
Rs4   SEG_S SEG4  10k
Rs3   SEG_S SEG3  10k
Rs2   SEG_S SEG2  10k
Rs1   SEG_S SEG1  10k
Rs0   SEG_S SEG0  10k

* ---- bleeder off, gate free
Rbl   BLEED 0 10k
Rpdg  PDG   0 10k
