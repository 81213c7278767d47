* AUTERN pd bench
* ------------------------------------------------------------------
* pd.spice: power-down current and the VDDL-missing default
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- case 1, PD high, carrier running
.param t_car = 1n
.param t_rel = 1
.param t_pd  = 2
.include sources.spice
.include ../build/netlist/sc_hd.spice
.include ../build/netlist/ook_seq.spice

* ---- sequencer on VDDS, 64 MHz clock
Vclk  CLK_S 0 PULSE(0 {vddl} 3n 200p 200p 7.6125n 15.625n)
Rclk  CLK_S CLK 1k
Vdat  DATA_S 0 {vddl}
Rdat  DATA_S DATA 10k
Rrmp1 RAMP1 0 10k
Rrmp0 RAMP0 0 10k
Xseq  CLK PD_INT DATA RAMP1 RAMP0 SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4
+     SEG3 SEG2 SEG1 SEG0 PDG BLEED VDDS 0 ook_seq

* ---- case 2, VDDL missing, VDDG ramped up
Vvdd2  VPA2 0 {vdd}
Vvddg2 VDDG2_S 0 PWL(0 0 5n 0 25n {vddg})
Xsg2   VDDG2_S VDDG2 supply
Xpa2   0 0 0 0 0 0 0 DRAIN2 VPA2 VMOD2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PDI2 0 VDDG2 VDDS2 0 autern_pa
Xb2    DRAIN2 OUT2 VMOD2 board

.control
set num_threads=1
save vvdd#branch vvddg#branch vvddl#branch v(xpa2.g)
* ipd is taken from a transient after the state is reached, not from an operating point. The state
* is reached by 25 ns, when case 2's ramp also ends. A window from 15 ns still caught VDDL settling
* (-121 nA at ff_hot), and 50 ps largest steps moved ipd by 1 % and saved no time.
tran 10p 45n 0 25p
* mean over 8 carrier cycles
meas tran qvdd  integ vvdd#branch  from=25n to=45n
meas tran qvddg integ vvddg#branch from=25n to=45n
meas tran qvddl integ vvddl#branch from=25n to=45n
let ipd = -(qvdd + qvddg + qvddl)/20n
let ipd_na = ipd*1e9
let ivdd_na = -qvdd/20n*1e9
let ivddg_na = -qvddg/20n*1e9
let ivddl_na = -qvddl/20n*1e9
print ipd_na ivdd_na ivddg_na ivddl_na
meas tran vg_vddl_off_max_v max v(xpa2.g) from=0 to=45n
.endc
.end
