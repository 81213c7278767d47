* AUTERN pd bench: power-down current of all supplies with the carrier still toggling.
* Case 1: PD held high, carrier running; the mean current of the drain, gate-rail and logic
* supplies over whole carrier cycles late in the run gives ipd_na. Taken from a transient
* after the circuit has been driven into its state, never from an operating point.
* Case 2 (no row; recorded in the review table): a second macro with VDDL missing (0 V) and
* the drain supply up, while VDDG ramps from 0 to its corner value: the level shifter's
* default state must keep the switch gate low; prints vg_vddl_off_max_v.
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- case 1
Vvdd  VPA 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}
Xsg   VDDG_S VDDG supply
Xsl   VDDL_S VDDL supply
Vin  IN_S 0 PULSE(0 {vddl} 1n 100p 100p {tper/2-100p} {tper})
Rin  IN_S IN 100
Vpd  PD_S 0 {vddl}
Rpd  PD_S PD 10k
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
Xpa IN PD TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VDDL VDDG 0 autern_pa
Xb  DRAIN OUT VPA board

* ---- case 2: VDDL missing; VDDG ramps up in 20 ns with the drain supply already up
Vvdd2  VPA2 0 {vdd}
Vvddg2 VDDG2_S 0 PWL(0 0 5n 0 25n {vddg})
Xsg2   VDDG2_S VDDG2 supply
Xpa2   0 0 0 0 0 0 DRAIN2 0 VDDG2 0 autern_pa
Xb2    DRAIN2 OUT2 VPA2 board

.control
set num_threads=1
save vvdd#branch vvddg#branch vvddl#branch v(xpa2.g)
tran 5p 60n 0 10p
* mean of each supply's delivered current over 8 whole carrier cycles, 40 ns to 60 ns
meas tran qvdd  integ vvdd#branch  from=40n to=60n
meas tran qvddg integ vvddg#branch from=40n to=60n
meas tran qvddl integ vvddl#branch from=40n to=60n
let ipd = -(qvdd + qvddg + qvddl)/20n
let ipd_na = ipd*1e9
let ivdd_na = -qvdd/20n*1e9
let ivddg_na = -qvddg/20n*1e9
let ivddl_na = -qvddl/20n*1e9
print ipd_na ivdd_na ivddg_na ivddl_na
meas tran vg_vddl_off_max_v max v(xpa2.g) from=0 to=60n
.endc
.end
