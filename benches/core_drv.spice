* AUTERN core_drv bench
* ------------------------------------------------------------------
* core_drv.spice: drawn driver into the drawn switch, gate edges
* ------------------------------------------------------------------
.param tper = 2.5n

* ---- input, about ls25's output
Vsrc  SRC 0 PULSE(0 {vddg} 0.5n 100p 100p {tper/2 - 100p} {tper})
Rsrc  SRC IN 1k
Vvddg VDDG 0 {vddg}
Vref  REF  0 {vddg}

* ---- driver into the switch
Xpre  IN Y VDDG 0 drv_pre
Xout  Y  G VDDG 0 drv_out
Xsw   D  G 0 sw
* about the Class-E load
Rload VPA D 300
Vvdd  VPA 0 {vdd}

.control
set num_threads=1
tran 1p 10n
let v10 = 0.1 * v(ref)[0]
let v90 = 0.9 * v(ref)[0]
* third cycle, after the decoupling has settled
meas tran tf90 when v(g)=$&v90 fall=3
meas tran tf10 when v(g)=$&v10 fall=3
meas tran tr10 when v(g)=$&v10 rise=3
meas tran tr90 when v(g)=$&v90 rise=3
let fall = (tf10 - tf90) * 1e12
let rise = (tr90 - tr10) * 1e12
echo "fall_ps = $&fall"
echo "rise_ps = $&rise"
quit
.endc
.end
