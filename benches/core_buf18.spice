* core_buf18: buf18 on its extracted netlist, A/AB skew into its next stage
* ------------------------------------------------------------------------------------------------
* buf18 (extracted) drives ls25, which drives drv_pre's input; the carrier is the bench's 400 MHz
* square wave from 0 to {vddl} with 100 ps edges through 100 ohm, PD and PDG low through 10 kohm.
*   skew_ps     the larger of |t(A rise) - t(AB fall)| and |t(A fall) - t(AB rise)| at {vddl}/2
*   skew_rise_ps, skew_fall_ps  the signed A-minus-AB differences at A's rise and at A's fall
* Taken on the fourth cycle, once the on-time limit's node and the level shifter have settled.

* ---- supplies and pins
.param tper = 2.5n
Vvddl VDDL 0 {vddl}
Vvddg VDDG 0 {vddg}
Vsrc  SRC 0 PULSE(0 {vddl} 0.5n 100p 100p {tper/2 - 100p} {tper})
Rsrc  SRC IN 100
Rpd   PD 0 10k
Rpdg  PDG 0 10k

* ---- buf18 into its next stage
Xbuf IN PD PDG A AB VDDL 0 buf18
Xls  A AB Y VDDG 0 ls25
Xpre Y YB VDDG 0 drv_pre

.control
set num_threads=1
save v(a) v(ab) v(vddl)
tran 1p 12n
let half = 0.5 * v(vddl)[0]
meas tran tar when v(a)=half rise=4
let from_rise = tar - 0.4n
meas tran tabf when v(ab)=half fall=1 from=$&from_rise
meas tran taf when v(a)=half fall=4
let from_fall = taf - 0.4n
meas tran tabr when v(ab)=half rise=1 from=$&from_fall
let skew_rise_ps = (tar - tabf) * 1e12
let skew_fall_ps = (taf - tabr) * 1e12
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > skew_ps
  let skew_ps = abs(skew_fall_ps)
end
echo "skew_ps = $&skew_ps"
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
quit
.endc
.end
