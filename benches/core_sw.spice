* core_sw: the drawn switch (sw) alone, on its extracted netlist: off-state drain capacitance and
* on-resistance. Each copy's gate is held through 50 ohm, about drv_out's output resistance, from a
* rail: 0 V for the off state, {vddg} (the corner's gate rail) for R_on. signoff supplies the models,
* the temperature and the sw cell.
*   cdrain_ff  C_dd at 400 MHz, drain biased at {vdd} (the drain supply, the drain's mean voltage;
*              0.8 V at tt), gate at 0 V: C_db + C_gd, the switch's share of the shunt
*   ron_ohm    R_on at V_DS = 20 mV, gate at {vddg}
*   cdrain_avg_ff  the same capacitance as a charge average over the drain's 0-3 V swing, Q(3 V) / 3 V
*              (the large-signal share of the shunt; printed, not a row)

* off: drain from the drain supply with a 1 V AC part; C_dd = -Im(I_D) / (2 pi f)
Xoff DOFF GOFF 0 sw
Vdoff DOFF 0 dc {vdd} ac 1
Rgoff GOFF 0 50

* charge: the drain ramped 0 -> 3 V in 20 ns (slow against every time constant here)
Xq DQ GQ 0 sw
Vdq DQ 0 PWL(0 0 1n 0 21n 3)
Rgq GQ 0 50

* on: 20 mV across the channel, gate at the rail
Xon DON GON 0 sw
Vdon DON 0 dc 0.02
Vgon GRAIL 0 {vddg}
Rgon GRAIL GON 50

.control
set num_threads=1
op
let ron = 0.02 / (-i(vdon))
echo "ron_ohm = $&ron"
ac lin 1 400meg 400meg
let cdd = -imag(i(vdoff)) / (2 * pi * 400e6) * 1e15
echo "cdrain_ff = $&cdd"
tran 20p 21n
let q = integ(-i(vdq))
let cavg = q[length(q) - 1] / 3 * 1e15
echo "cdrain_avg_ff = $&cavg"
quit
.endc
.end
