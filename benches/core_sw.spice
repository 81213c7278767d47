* AUTERN core_sw bench
* ------------------------------------------------------------------
* core_sw.spice: drawn switch alone, drain capacitance and R_on
* ------------------------------------------------------------------
* Each copy's gate is held through 50 ohm, about drv_out's output resistance.
* cdrain_avg_ff is printed only: the charge average over the drain's 0-3 V swing.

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
