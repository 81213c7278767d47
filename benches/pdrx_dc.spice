* AUTERN pdrx_dc bench
* ------------------------------------------------------------------
* pdrx_dc.spice: PD receiver thresholds, slow sweeps
* ------------------------------------------------------------------

* ------------------------------------------------------------------ supplies and pins
* A 9 us ramp stands in for a DC sweep, because a DC sweep across the Schmitt trigger's jump
* re-solves with gmin stepping and can land on either branch.
Vvddl VDDL 0 {vddl}
* PD up to 10 us, down to 20 us, high again from 22.1 us
Vpd   PD_S 0 PWL(0 0 1u 0 10u {vddl} 11u {vddl} 20u 0 22u 0 22.1u {vddl})
Rpd   PD_S PD 200
* VDDS up, at 0 from 20.1 us, up at 21-22 us, at 0 from 22.1 us
Vvdds VDDS 0 PWL(0 {vddl} 20u {vddl} 20.1u 0 21u 0 22u {vddl} 22.1u 0)
Xrx   PD VDDS PD_INT VDDL 0 pdrx
* mod's and buf18's gates, sequencer inputs, wiring
Cload PD_INT 0 10f

.control
set num_threads=1
save v(pd) v(vdds) v(pd_int) v(vddl) vvddl#branch
tran 1n 23u 0 2n

* ---- thresholds and the VDDS detector
let half = v(vddl)/2
meas tran vt_rise_v find v(pd) when v(pd_int)=half rise=1
meas tran vt_fall_v find v(pd) when v(pd_int)=half fall=1
meas tran vlogic find v(vddl) at=0.5u
let hyst_mv = (vt_rise_v - vt_fall_v)*1e3
let vt_rise_share = vt_rise_v/vlogic
let vt_fall_share = vt_fall_v/vlogic
print hyst_mv vt_rise_share vt_fall_share
meas tran vdds_up_v find v(vdds) when v(pd_int)=half fall=1 from=20.5u
let vdds_up_share = vdds_up_v/vlogic
print vdds_up_share

* ---- static current, on and in power-down
meas tran i_on avg vvddl#branch from=0.2u to=0.9u
meas tran i_pd avg vvddl#branch from=22.5u to=23u
let ion_rx_na = -i_on*1e9
let ipd_rx_na = -i_pd*1e9
print ion_rx_na ipd_rx_na
.endc
.end
