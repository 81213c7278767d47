* AUTERN duty bench: conduction duty of the switch, the share of the carrier period with the
* gate above the switch's own threshold, with the drain on the board. Run with fixed-seed
* mismatch at typical for the duty row, and at every corner.
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

Vvdd  VPA 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}
Xsg   VDDG_S VDDG supply
Xsl   VDDL_S VDDL supply
Vin  IN_S 0 PULSE(0 {vddl} 2n 100p 100p {tper/2-100p} {tper})
Rin  IN_S IN 100
Vpd  PD_S 0 PWL(0 {vddl} 1n {vddl} 2n 0)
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

* replica of the switch: threshold at I_D = 100 nA * W/L (W/L of sw: 180 um / 0.5 um), V_DS = 0.1 V
Xrep RD RG 0 sw
Vrd  RD 0 0.1
Vrg  RG 0 0

.control
set num_threads=1
dc vrg 0 2.7 2m
meas dc vth find v(rg) when i(vrd)=-36u
set vthv = "$&vth"
save v(xpa.g)
tran 2p 40n 0 5p
* mean over 4 whole cycles, the 10th to the 13th rising crossing of the threshold
meas tran tr1 when v(xpa.g)=$vthv rise=10
meas tran tr5 when v(xpa.g)=$vthv rise=14
let k = 10
let ton = 0
while k < 14
  meas tran tra when v(xpa.g)=$vthv rise=$&k
  meas tran tfa when v(xpa.g)=$vthv fall=$&k
  let ton = ton + tfa - tra
  let k = k + 1
end
let duty_pct = 100*ton/(tr5 - tr1)
print duty_pct
echo "sw_vth_v = $vthv"
.endc
.end
