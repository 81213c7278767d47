* AUTERN board: the off-chip network and bench sources, shared by every bench and by the model.
* Element values come from the sizing report (model/sizing_report.md, made by model/sizing.py);
* change them there first, then here.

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
.param ls  = 111n
* Lch: 240 nH, from the design point of model/sizing.py (width and choke together; the script's own search
* on its grid now gives 250 nH, where the bank's corner spread costs 5.9 % of turn-on voltage against 6.1 %
* at 240 nH; the transistors at ss_hot show the margin, so the board keeps the value it was centred at).
* Ls: 111 nH, chosen on the extracted core at tt (make sweep-trim) so that the least |v_on| falls on code 8
* with a sharp minimum: with the steady state's 107-108 nH the drain reaches 0 V before the gate reaches V_th
* at every lower code, the switch's reverse conduction holds it there, and |v_on| is flat (0.13-0.54 % from
* code 0 to 7, no minimum); a larger Ls leaves the drain still falling at turn-on (106: flat, 111: minimum
* at code 8, 113: at 9, 116: at 10) and costs output power (+1.06 dBm at code 8 with 111 nH).
.param cs  = 10p
.param cm  = 2.907p
.param lm  = 42.73n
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
* L-match from R_L (about 283 ohm) to 50 ohm: Q_m = 2.16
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
