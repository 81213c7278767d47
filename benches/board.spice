* AUTERN board
* ------------------------------------------------------------------
* board.spice: off-chip network and bench sources
* ------------------------------------------------------------------
* Element values come from the sizing report, so they are changed there first.

.param f0 = 400e6
.param tper = '1/f0'

* ---- chip inductor
* C_p is 120 fF for every coil (614 MHz self-resonance at 560 nH). R_p sets Q = 30 at 400 MHz on
* the effective reactance of L || C_p, and the coil's small DC resistance is left out.
.subckt coil a b l=100n
.param cp = 120f
.param xeff = '2*3.14159265*400e6*l / (1 - (2*3.14159265*400e6)**2*l*cp)'
L1 a b {l}
C1 a b {cp}
R1 a b {30*xeff}
.ends coil

* ---- load network, resonator merged with the L-match
.subckt board DRAIN OUT VMOD
.param lch = 240n
.param ls  = 109n
* Ls sets where the least |v_on| falls in the trim range, with the 275 ohm match. With every block
* extracted the floor is flat and near zero at tt: 0.28 / 0.09 / 0.11 / 0.20 % of peak at codes 3 / 4 /
* 5 / 6 (make sweep-trim), and the committed code is 4. A smaller Ls or a lower match resistance moves
* the floor down by codes; below it the switch's reverse conduction holds the drain at 0 V.
.param cs  = 10p
* Cm and Lm match 275 ohm, not the sizing report's 283 ohm (model/steady_state.py, l_match). The
* modulator's supply path (about 2.2 ohm with both bond wires) cost 0.08 dB of output, which no lower
* path resistance returns (+1.04 dBm at 0 ohm).
.param cm  = 2.939p
.param lm  = 42.02n
* VMOD pad, bond wire, Cmod (C0G)
Cpadm VMOD 0 100f
Xbwm  VMOD VCH supply
Cmod  VCH 0 47p
* choke
Xch  VCH DRAIN coil l={lch}
* drain pad, ESD and package, 100 fF in every bench and the model
Cpad DRAIN 0 100f
* series branch, Ls and Cs (C0G)
Xls  DRAIN NS coil l={ls}
Cs   NS M {cs}
* L-match, 275 to 50 ohm, Q_m = 2.12
Cm   M 0 {cm}
Xlm  M OUT coil l={lm}
Rl   OUT 0 50
.ends board

* ---- bond wire and package
* One is placed in series with every supply pin (VPA, VDDG, VDDL) and with VMOD.
.subckt supply S OUT
Lb S MID 1n
Rb MID OUT 0.2
.ends supply
