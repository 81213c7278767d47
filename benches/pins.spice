* AUTERN bench pins
* ------------------------------------------------------------------
* pins.spice: supplies, carrier, PD and TRIM as a board drives them
* ------------------------------------------------------------------
* t_car, t_rel and t_pd must be set, and board.spice and trim_code.spice included, before this file.

* ---- supplies
.include supplies.spice

* ---- carrier, low until t_car
Vin  IN_S 0 PULSE(0 {vddl} {t_car} 100p 100p {tper/2-100p} {tper})
Rin  IN_S IN 100

* ---- PD, released at t_rel, asserted at t_pd
Vpd  PD_S 0 PWL(0 {vddl} {t_rel} {vddl} {t_rel+1n} 0 {t_pd} 0 {t_pd+1n} {vddl})
Rpd  PD_S PD 10k

* ---- TRIM pins from the committed code
.param tb0 = 'trim_code - 2*floor(trim_code/2)'
.param tb1 = 'floor(trim_code/2) - 2*floor(trim_code/4)'
.param tb2 = 'floor(trim_code/4) - 2*floor(trim_code/8)'
.param tb3 = 'floor(trim_code/8) - 2*floor(trim_code/16)'
Vt0 T0_S 0 {vddl*tb0}
Vt1 T1_S 0 {vddl*tb1}
Vt2 T2_S 0 {vddl*tb2}
Vt3 T3_S 0 {vddl*tb3}
Rt0 T0_S TRIM0 10k
Rt1 T1_S TRIM1 10k
Rt2 T2_S TRIM2 10k
Rt3 T3_S TRIM3 10k
