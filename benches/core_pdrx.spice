* AUTERN core_pdrx bench
* ------------------------------------------------------------------
* core_pdrx.spice: drawn PD receiver, hysteresis and delay
* ------------------------------------------------------------------

* ---- supplies and pins
Vvddl VDDL 0 {vddl}
Vvdds VDDS 0 {vddl}
* slow copy, 9 us a sweep as in the pdrx_dc bench
Vpd   PD_S 0 PWL(0 0 1u 0 10u {vddl} 11u {vddl} 20u 0)
Rpd   PD_S PD 200
* fast copy, 100 ps edges
Vpdf  PDF_S 0 PWL(0 0 10n 0 10.1n {vddl} 30n {vddl} 30.1n 0)
Rpdf  PDF_S PDF 200

* ---- receivers and their fan-out
* The load is the top's wire estimate to buf18 and the sequencer, buf18's PD gates (0.84 um hvt
* pfet, 0.42 um nfet), mod's PD_INT inverter (0.42 um each) and the sequencer's nor2b_1 input.
Xrx   PD VDDS PD_INT VDDL 0 pdrx
Cwire PD_INT 0 15f
Cbuf  PD_INT 0 2f
Cmod  PD_INT 0 1.3f
Cseq  PD_INT 0 2.4f
Xfast PDF VDDS PDI_F VDDL 0 pdrx
Cwf   PDI_F 0 15f
Cbf   PDI_F 0 2f
Cmf   PDI_F 0 1.3f
Csf   PDI_F 0 2.4f

.control
set num_threads=1
* ---- delay on the fast edge, VDDL/2 to VDDL/2
tran 1p 50n
let half = 0.5 * v(vddl)[0]
meas tran tpr when v(pdf)=half rise=1
meas tran tir when v(pdi_f)=half rise=1
meas tran tpf when v(pdf)=half fall=1
meas tran tif when v(pdi_f)=half fall=1
let delay_rise_ps = (tir - tpr) * 1e12
let delay_fall_ps = (tif - tpf) * 1e12
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"

* ---- thresholds on the slow sweeps
save v(pd) v(pd_int) v(vddl)
tran 1n 21u 0 2n
let half = 0.5 * v(vddl)[0]
meas tran vt_rise_v find v(pd) when v(pd_int)=half rise=1
meas tran vt_fall_v find v(pd) when v(pd_int)=half fall=1
let hyst_mv = (vt_rise_v - vt_fall_v) * 1e3
let vt_rise_share = vt_rise_v / (2 * half)
let vt_fall_share = vt_fall_v / (2 * half)
echo "hyst_mv = $&hyst_mv"
echo "vt_rise_share = $&vt_rise_share"
echo "vt_fall_share = $&vt_fall_share"
quit
.endc
.end
