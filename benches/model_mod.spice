* AUTERN model bench, block run of the modulator
* ------------------------------------------------------------------
* model_mod.spice: modulator fully on, its series resistance
* ------------------------------------------------------------------
.include board.spice
.include supplies.spice
.include on_state.spice

Rpd   PD 0 10k
Xmod  VPA VMOD SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0
+     BLEED PD PD VDDL VDDS 0 mod
* stage's DC input resistance at tt
Rdc   VMOD 0 344

.control
set num_threads=1
op
let i = v(vmod)/344
let vpa = v(vpa)
let vmod = v(vmod)
echo "vpa_v $&vpa" > mod_dc.txt
echo "vmod_v $&vmod" >> mod_dc.txt
echo "i_a $&i" >> mod_dc.txt
.endc
.end
