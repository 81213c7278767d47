* AUTERN mod_codes bench
* ------------------------------------------------------------------
* mod_codes.spice: modulator current against VMOD at every code
* ------------------------------------------------------------------
.include board.spice
* benches/spectra_keyed.py writes '.param rwpa = R rwmod = R' (the top's supply wires) on this line.

* ---- one leg, bond wires, top wires and mod
.subckt leg VPA_S VCH SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3
+ SEG2 SEG1 SEG0 BLEED VDDL
Xsp   VPA_S VPA supply
Rwpa  VPA VPAM {rwpa}
Xmod  VPAM VMODM SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3
+     SEG2 SEG1 SEG0 BLEED PDL PDL VDDL VDDS 0 mod
Rwmod VMODM VMOD {rwmod}
Xsm   VMOD VCH supply
Rpd   PDL 0 10k
.ends leg

* ---- supplies and segment levels
Vvpa  VPA_S 0 {vdd}
Vvdl  VDDL_S 0 {vddl}
Xsl   VDDL_S VDDL supply
* standard cell's output levels
Rhi   VDDL HI 1.5k
Rlo   LO 0 1.5k

* ---- codes 0 to 16, then code 0 with BLEED on
* VCH is swept by one source, and each leg's current is read through its own 0 V source.
Vch   VCH 0 0
Xleg0   VPA_S VCH_0   LO LO LO LO LO LO LO LO
+                     LO LO LO LO LO LO LO LO LO VDDL leg
Vi0     VCH   VCH_0   0
Xleg1   VPA_S VCH_1   LO LO LO LO LO LO LO LO
+                     LO LO LO LO LO LO LO HI LO VDDL leg
Vi1     VCH   VCH_1   0
Xleg2   VPA_S VCH_2   LO LO LO LO LO LO LO LO
+                     LO LO LO LO LO LO HI HI LO VDDL leg
Vi2     VCH   VCH_2   0
Xleg3   VPA_S VCH_3   LO LO LO LO LO LO LO LO
+                     LO LO LO LO LO HI HI HI LO VDDL leg
Vi3     VCH   VCH_3   0
Xleg4   VPA_S VCH_4   LO LO LO LO LO LO LO LO
+                     LO LO LO LO HI HI HI HI LO VDDL leg
Vi4     VCH   VCH_4   0
Xleg5   VPA_S VCH_5   LO LO LO LO LO LO LO LO
+                     LO LO LO HI HI HI HI HI LO VDDL leg
Vi5     VCH   VCH_5   0
Xleg6   VPA_S VCH_6   LO LO LO LO LO LO LO LO
+                     LO LO HI HI HI HI HI HI LO VDDL leg
Vi6     VCH   VCH_6   0
Xleg7   VPA_S VCH_7   LO LO LO LO LO LO LO LO
+                     LO HI HI HI HI HI HI HI LO VDDL leg
Vi7     VCH   VCH_7   0
Xleg8   VPA_S VCH_8   LO LO LO LO LO LO LO LO
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi8     VCH   VCH_8   0
Xleg9   VPA_S VCH_9   LO LO LO LO LO LO LO HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi9     VCH   VCH_9   0
Xleg10  VPA_S VCH_10  LO LO LO LO LO LO HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi10    VCH   VCH_10  0
Xleg11  VPA_S VCH_11  LO LO LO LO LO HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi11    VCH   VCH_11  0
Xleg12  VPA_S VCH_12  LO LO LO LO HI HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi12    VCH   VCH_12  0
Xleg13  VPA_S VCH_13  LO LO LO HI HI HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi13    VCH   VCH_13  0
Xleg14  VPA_S VCH_14  LO LO HI HI HI HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi14    VCH   VCH_14  0
Xleg15  VPA_S VCH_15  LO HI HI HI HI HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi15    VCH   VCH_15  0
Xleg16  VPA_S VCH_16  HI HI HI HI HI HI HI HI
+                     HI HI HI HI HI HI HI HI LO VDDL leg
Vi16    VCH   VCH_16  0
Xlegbl  VPA_S VCH_bl  LO LO LO LO LO LO LO LO
+                     LO LO LO LO LO LO LO LO HI VDDL leg
Vibl    VCH   VCH_bl  0

* KLU is used because the default solver takes about a second a point on these 18 legs.
.option klu
.csparam vsweep = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vch 0 $&vsweep 2m
let vch = v(vch)
let i_0 = i(vi0)
let i_1 = i(vi1)
let i_2 = i(vi2)
let i_3 = i(vi3)
let i_4 = i(vi4)
let i_5 = i(vi5)
let i_6 = i(vi6)
let i_7 = i(vi7)
let i_8 = i(vi8)
let i_9 = i(vi9)
let i_10 = i(vi10)
let i_11 = i(vi11)
let i_12 = i(vi12)
let i_13 = i(vi13)
let i_14 = i(vi14)
let i_15 = i(vi15)
let i_16 = i(vi16)
let i_bl = i(vibl)
wrdata mod_codes.txt vch i_0 i_1 i_2 i_3 i_4 i_5 i_6 i_7 i_8 i_9 i_10 i_11 i_12 i_13 i_14 i_15 i_16 i_bl
.endc
.end
