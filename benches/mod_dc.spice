* AUTERN mod_dc bench
* ------------------------------------------------------------------
* mod_dc.spice: modulator codes, off bit, bleed and header
* ------------------------------------------------------------------
.include board.spice

* ---- stage, sources and times
* The stage is its DC input resistance from the pa bench (tt 344, ss_hot 399, ff_hot 325,
* fs_cold 318 ohm). The deck sees no corner name or temperature, so the value is picked by the
* rails, and a corner run at another temperature keeps its corner's value.
.param rstage = 'vddg < 2.4 ? 399 : (vddl > 1.9 ? 325 : (vddg > 2.6 ? 318 : 344))'
.param rcell  = 1.5k
.param cmod   = 47p
.param tedge  = 2n
.param tcode  = 40n
.param tfall  = 300n
.param tclk   = 15.625n
.param tpd    = 400n

* the times as node voltages, because .control does not evaluate braces
Vtcode NCODE 0 {tcode}
Vtfall NFALL 0 {tfall}
Vtpd   NPD   0 {tpd}

* SEG and BLEED as a standard cell drives them
.subckt rise OUT t=1
Vs DRV 0 PWL(0 0 {t} 0 {t+tedge} {vddl})
Rs DRV OUT {rcell}
.ends rise
.subckt fall OUT t=1
Vs DRV 0 PWL(0 {vddl} {t} {vddl} {t+tedge} 0)
Rs DRV OUT {rcell}
.ends fall

* ---- case A, every code, one each tcode
VvpaA  VPA_SA 0 {vdd}
XsvA   VPA_SA VPA_A supply
VvdlA  VDDL_SA 0 {vddl}
XslA   VDDL_SA VDDL_A supply
XmodA  VPA_A VMOD_A
+      SEGA15 SEGA14 SEGA13 SEGA12 SEGA11 SEGA10 SEGA9 SEGA8
+      SEGA7 SEGA6 SEGA5 SEGA4 SEGA3 SEGA2 SEGA1 SEGA0
+      BLEED_A PD_A PD_A VDDL_A VDDS_A 0 mod
* VMOD's bond wire and the stage
XbwA   VMOD_A VCH_A supply
RstA   VCH_A 0 {rstage}
XdA0   SEGA0  rise t={1*tcode}
XdA1   SEGA1  rise t={2*tcode}
XdA2   SEGA2  rise t={3*tcode}
XdA3   SEGA3  rise t={4*tcode}
XdA4   SEGA4  rise t={5*tcode}
XdA5   SEGA5  rise t={6*tcode}
XdA6   SEGA6  rise t={7*tcode}
XdA7   SEGA7  rise t={8*tcode}
XdA8   SEGA8  rise t={9*tcode}
XdA9   SEGA9  rise t={10*tcode}
XdA10  SEGA10 rise t={11*tcode}
XdA11  SEGA11 rise t={12*tcode}
XdA12  SEGA12 rise t={13*tcode}
XdA13  SEGA13 rise t={14*tcode}
XdA14  SEGA14 rise t={15*tcode}
XdA15  SEGA15 rise t={16*tcode}
RblA   BLEED_A 0 {rcell}
RpdA   PD_A 0 10k

* ---- case B, off bit
* The stage is parked in an off bit, so VMOD carries Cmod only.
VvpaB  VPA_SB 0 {vdd}
XsvB   VPA_SB VPA_B supply
VvdlB  VDDL_SB 0 {vddl}
XslB   VDDL_SB VDDL_B supply
XmodB  VPA_B VMOD_B
+      SEGB SEGB SEGB SEGB SEGB SEGB SEGB SEGB
+      SEGB SEGB SEGB SEGB SEGB SEGB SEGB SEGB
+      BLEED_B PD_B PD_B VDDL_B VDDS_B 0 mod
XbwB   VMOD_B VCH_B supply
CmB    VCH_B 0 {cmod}
RsgB   SEGB 0 {rcell}
XdBl   BLEED_B rise t=5n
RpdB   PD_B 0 10k

* ---- case C, bleed from the full supply
* Code 16 charges Cmod with no stage load. BLEED rises one clock after the segments fall.
VvpaC  VPA_SC 0 {vdd}
XsvC   VPA_SC VPA_C supply
XmodC  VPA_C VMOD_C
+      SEGC SEGC SEGC SEGC SEGC SEGC SEGC SEGC
+      SEGC SEGC SEGC SEGC SEGC SEGC SEGC SEGC
+      BLEED_C PD_C PD_C VDDL_B VDDS_C 0 mod
XbwC   VMOD_C VCH_C supply
CmC    VCH_C 0 {cmod}
XdCs   SEGC fall t={tfall}
XdCb   BLEED_C rise t={tfall+tclk}
RpdC   PD_C 0 10k

* ---- case D, header at 1 mA, then PD
* PD rises with every SEG still high, and every segment must still turn off.
VvpaD  VPA_SD 0 {vdd}
XsvD   VPA_SD VPA_D supply
VvdlD  VDDL_SD 0 {vddl}
XslD   VDDL_SD VDDL_D supply
XmodD  VPA_D VMOD_D
+      SEGD SEGD SEGD SEGD SEGD SEGD SEGD SEGD
+      SEGD SEGD SEGD SEGD SEGD SEGD SEGD SEGD
+      BLEED_D PD_D PD_D VDDL_D VDDS_D 0 mod
XbwD   VMOD_D VCH_D supply
RstD   VCH_D 0 {rstage}
* sequencer's peak current
RdsD   VDDS_D 0 {vddl/1m}
XdDs   SEGD rise t=5n
RblD   BLEED_D 0 {rcell}
VpdD   PD_SD 0 PWL(0 0 {tpd} 0 {tpd+1n} {vddl})
RpdD   PD_SD PD_D 10k

.control
set num_threads=1
save v(NCODE) v(NFALL) v(NPD) v(VDDL_SA) v(VPA_SA) v(VPA_A) v(VMOD_A) v(VCH_A) i(VvpaA) i(VvdlA)
+    v(VPA_SB) i(VvpaB) v(VCH_B)
+    v(BLEED_C) v(VCH_C)
+    v(VDDL_D) v(VDDS_D) v(VCH_D) i(VvdlD)
let t_stop = 700n
tran 0.2n $&t_stop 0 0.5n
let t_code = v(NCODE)[0]
let t_fall = v(NFALL)[0]
let t_pd = v(NPD)[0]
let tlast = 17 * t_code - 1n
let twin = t_stop - t_pd

* ---- case A: VMOD at the end of each code
let vsup = v(VPA_SA)[0]
let vm = vector(17)
let k = 0
while k < 17
  let tk = (k + 1) * t_code - 1n
  meas tran vk find v(VMOD_A) at=$&tk
  let vm[k] = vk
  let k = k + 1
end
let steps = vm[1,16] - vm[0,15]
let step_min_mv = vecmin(steps) * 1e3
let step_max_mv = vecmax(steps) * 1e3
echo "code  VMOD (mV)  share of VPA (%)"
let k = 0
while k < 17
  let pct = vm[k] / vsup * 100
  let mv = vm[k] * 1e3
  echo "$&k  $&mv  $&pct"
  let k = k + 1
end
let found = 0
let k = 0
while k < 16
  if vm[k] < vsup / 2
    if vm[k + 1] >= vsup / 2
      let half_code = k + (vsup / 2 - vm[k]) / (vm[k + 1] - vm[k])
      let found = 1
    end
  end
  let k = k + 1
end
let code1_pct = vm[1] / vsup * 100

* fully on, VPA pad to VMOD pad
meas tran vpa16 find v(VPA_A) at=$&tlast
meas tran ipa16 find i(VvpaA) at=$&tlast
let ron_full_ohm = (vpa16 - vm[16]) / (-ipa16)
let drop_full_pct = (vpa16 - vm[16]) / vpa16 * 100

* staircase gate charge at VDDL
meas tran qgate integ i(VvdlA) from=20n to=$&tlast
let seg_gate_pf = -qgate / v(VDDL_SA)[0] * 1e12

* ---- case B: off bit
meas tran qoff integ i(VvpaB) from=$&t_pd to=$&t_stop
let ivpa_off_ua = -qoff / twin * 1e6
meas tran vmod_off avg v(VCH_B) from=$&t_pd to=$&t_stop
let vmod_off_mv = vmod_off * 1e3

* ---- case C: BLEED at mid-rail to VMOD at 5 mV
let tstart = t_fall + 10n
meas tran vbleed_start_v find v(VCH_C) at=$&tstart
let vhalf = v(VDDL_D)[0] / 2
meas tran t_bl when v(BLEED_C)=$&vhalf rise=1
meas tran t_5mv when v(VCH_C)=5m fall=1 from=$&t_fall
let bleed_ns = (t_5mv - t_bl) * 1e9

* ---- case D: header drop at 1 mA, then power-down
let tload = t_pd - 10n
let tsettle = t_pd + 150n
let tend = t_stop - 1n
let twin_pd = t_stop - tsettle
meas tran vdl_d find v(VDDL_D) at=$&tload
meas tran vds_d find v(VDDS_D) at=$&tload
let vdds_drop_mv = (vdl_d - vds_d) * 1e3
meas tran qdl_pd integ i(VvdlD) from=$&tsettle to=$&t_stop
let ivddl_pd_na = -qdl_pd / twin_pd * 1e9
meas tran vdds_pd_v find v(VDDS_D) at=$&tend
meas tran vmod_pd find v(VCH_D) at=$&tend
let vmod_pd_mv = vmod_pd * 1e3

echo "ron_full_ohm = $&ron_full_ohm"
echo "drop_full_pct = $&drop_full_pct"
if found = 1
  echo "half_code = $&half_code"
end
echo "code1_pct = $&code1_pct"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "seg_gate_pf = $&seg_gate_pf"
echo "ivpa_off_ua = $&ivpa_off_ua"
echo "vmod_off_mv = $&vmod_off_mv"
echo "bleed_ns = $&bleed_ns"
echo "vdds_drop_mv = $&vdds_drop_mv"
echo "ivddl_pd_na = $&ivddl_pd_na"
echo "vmod_pd_mv = $&vmod_pd_mv"
.endc
.end
