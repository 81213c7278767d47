* core_drv: the drawn driver (drv_pre then drv_out) on their extracted netlists, driving the drawn
* switch (sw, extracted too) whose drain sits on 300 ohm to {vdd}, about the Class-E load. The input
* is a 400 MHz square wave from 0 to {vddg} with 100 ps edges through 1 kohm, about ls25's output.
* signoff supplies the models, the temperature and the cells.
*   fall_ps  gate fall 90-10 % of {vddg}: the switch's turn-off edge
*   rise_ps  gate rise 10-90 %: the zero-voltage turn-on edge
* Both on the third cycle, when the decoupling and the drain have settled.

.param tper = 2.5n
Vsrc SRC 0 PULSE(0 {vddg} 0.5n 100p 100p {tper/2 - 100p} {tper})
Rsrc SRC IN 1k
Vvddg VDDG 0 {vddg}
Vref REF 0 {vddg}
Xpre IN Y VDDG 0 drv_pre
Xout Y G VDDG 0 drv_out
Xsw D G 0 sw
Rload VPA D 300
Vvdd VPA 0 {vdd}

.control
set num_threads=1
tran 1p 10n
let v10 = 0.1 * v(ref)[0]
let v90 = 0.9 * v(ref)[0]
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
