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
* DRAIN: the macro's drain pad. VPA: the drain supply. OUT: the 50 ohm load.
.subckt board DRAIN OUT VPA
.param lch = 240n
.param ls  = 107n
* Ls: the sizing script's 108 nH lowered to 107 nH on a 1 nH grid so that the transistors' zero of v_on at tt
* falls on code 8 of the bank with the drawn core extracted (trim bench: 8.36, 8.22, 8.06 at 109, 108,
* 107 nH; 1 nH moves it about 0.15 codes here, one fixed bank unit about 1.6)
.param cs  = 10p
.param cm  = 2.907p
.param lm  = 42.73n
* choke from the drain supply
Xch  VPA DRAIN coil l={lch}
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

* ---- Supplies: VDDL and VDDG come from ideal sources through 1 nH and 0.2 ohm each
* (bond wire and package); the drain supply reaches DRAIN through the choke only.
.subckt supply S OUT
Lb S MID 1n
Rb MID OUT 0.2
.ends supply
