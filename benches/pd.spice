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
* PD held high for the whole run (released past its end), carrier running from 1 ns
.param t_car = 1n
.param t_rel = 1
.param t_pd  = 2
.include sources.spice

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
