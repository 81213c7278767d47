* AUTERN board
* ------------------------------------------------------------------
* board.spice: off-chip network and bench sources
* ------------------------------------------------------------------
* Element values come from the sizing report; change them there first, then here.

.param f0 = 400e6
.param tper = '1/f0'

* ---- Chip inductor: L || C_p || R_p. C_p = 120 fF for every coil (self-resonance 614 MHz at
* 560 nH); R_p sets Q = 30 at 400 MHz on the coil's own effective reactance, that of L || C_p.
* The small DC resistance of a chip inductor is left out.
.subckt coil a b l=100n
.param cp = 120f
.param xeff = '2*3.14159265*400e6*l / (1 - (2*3.14159265*400e6)**2*l*cp)'
L1 a b {l}
C1 a b {cp}
R1 a b {30*xeff}
.ends coil

* ---- The amplifier's load network (architecture: resonator merged with the L-match).
* DRAIN: the macro's drain pad. VMOD: the macro's modulated drain supply pin. OUT: the 50 ohm load.
.subckt board DRAIN OUT VMOD
.param lch = 240n
.param ls  = 109n
* Ls: 109 nH, chosen on the extracted core at tt with the 275-ohm match below so that the least |v_on| falls
* on code 8 with a sharp minimum (|v_on| 0.50 / 0.05 / 0.75 % at codes 7 / 8 / 9). With the 283-ohm match
* the same criterion gave 111 nH; a smaller Ls or a lower match resistance each move the zero down by codes.
* Below the zero the drain reaches 0 V before the gate reaches V_th, the switch's reverse conduction holds it
* there, and |v_on| goes flat over the lower codes (283 ohm: 107 nH flat, 111 nH minimum at code 8).
.param cs  = 10p
* Cm, Lm: the L-match solved with its coil (model/steady_state.py, l_match) for 275 ohm, not the sizing
* report's 283 ohm: the supply path through the modulator (about 2.2 ohm with both bond wires) cost the
* headline 0.08 dB, which no lower resistance there can return (+1.04 dBm with the path at 0 ohm)
.param cm  = 2.939p
.param lm  = 42.02n
* VMOD pad and bond wire to the choke's supply end, decoupled there by Cmod (C0G)
Cpadm VMOD 0 100f
Xbwm  VMOD VCH supply
Cmod  VCH 0 47p
* choke
Xch  VCH DRAIN coil l={lch}
* drain pad, ESD diodes and package: a fixed 100 fF in every bench and in the model
Cpad DRAIN 0 100f
* series branch: excess reactance L_X (Ls) and the DC block / series tuning (Cs, C0G part)
Xls  DRAIN NS coil l={ls}
Cs   NS M {cs}
* L-match from R_L (275 ohm) to 50 ohm: Q_m = 2.12
Cm   M 0 {cm}
Xlm  M OUT coil l={lm}
Rl   OUT 0 50
.ends board

* ---- Bond wire and package: 1 nH and 0.2 ohm. Each supply pin (VPA, VDDG, VDDL) is fed through
* one, and VMOD leaves the chip through one.
.subckt supply S OUT
Lb S MID 1n
Rb MID OUT 0.2
.ends supply
