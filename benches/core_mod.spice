* AUTERN core_mod bench
* ------------------------------------------------------------------
* core_mod.spice: drawn modulator fully on into the stage
* ------------------------------------------------------------------
.include board.spice

* The stage's DC input resistance is picked by the rails as in the mod_dc bench
* (tt 344, ss_hot 399, ff_hot 325, fs_cold 318 ohm).
.param rstage = 'vddg < 2.4 ? 399 : (vddl > 1.9 ? 325 : (vddg > 2.6 ? 318 : 344))'
.param rcell  = 1.5k
.param cmod   = 47p
.param tseg   = 10n
.param tedge  = 2n

* ---- supplies, pins and load
Vvpa   VPA_S 0 {vdd}
Xsvpa  VPA_S VPA supply
Vvdl   VDDL_S 0 {vddl}
Xsvdl  VDDL_S VDDL supply
Xmod   VPA VMOD
+      SEGON SEGON SEGON SEGON SEGON SEGON SEGON SEGON
+      SEGON SEGON SEGON SEGON SEGON SEGON SEGON SEGON
+      BLEED PD PD VDDL VDDS 0 mod
XbwM   VMOD VCH supply
Rstage VCH 0 {rstage}
Cmod   VCH 0 {cmod}

* ---- SEG as a standard cell drives it, BLEED and PD low
Vseg   SEGDRV 0 PWL(0 0 {tseg} 0 {tseg + tedge} {vddl})
Rseg   SEGDRV SEGON {rcell}
Rbl    BLEED 0 {rcell}
Rpd    PD 0 10k

.control
set num_threads=1
save v(VPA) v(VMOD) v(VCH) i(Vvpa)
tran 0.5n 300n 0 1n

* fully on, after Cmod's 17 ns settling
meas tran vpa_on find v(VPA) at=295n
meas tran vmod_on find v(VMOD) at=295n
meas tran ipa_on find i(Vvpa) at=295n
let ron_ohm = (vpa_on - vmod_on) / (-ipa_on)
let drop_mv = (vpa_on - vmod_on) * 1e3
let drop_pct = (vpa_on - vmod_on) / vpa_on * 100
let ipa_ma = -ipa_on * 1e3
echo "ron_ohm = $&ron_ohm"
echo "drop_mv = $&drop_mv"
echo "drop_pct = $&drop_pct"
echo "ipa_ma = $&ipa_ma"
.endc
.end
