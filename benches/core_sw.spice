* AUTERN core_sw bench
* ------------------------------------------------------------------
* core_sw.spice: drawn switch alone, drain capacitance and R_on
* ------------------------------------------------------------------
* Every gate is held through 50 ohm, about drv_out's output resistance.

* ---- off, C_dd = -Im(I_D) / (2 pi f)
Xoff  DOFF GOFF 0 sw
Vdoff DOFF 0 dc {vdd} ac 1
Rgoff GOFF 0 50

* ---- charge, drain 0 to 3 V in 20 ns
Xq    DQ GQ 0 sw
Vdq   DQ 0 PWL(0 0 1n 0 21n 3)
Rgq   GQ 0 50

* ---- on, 20 mV drain, gate at the rail
Xon   DON GON 0 sw
Vdon  DON 0 dc 0.02
Vgon  GRAIL 0 {vddg}
Rgon  GRAIL GON 50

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
* charge average over the 0-3 V swing, printed only
let cavg = q[length(q) - 1] / 3 * 1e15
echo "cdrain_avg_ff = $&cavg"
quit
.endc
.end
