* core_ls25: ls25 on its extracted netlist, duty error between A and Y
* ------------------------------------------------------------------------------------------------
* buf18 drives ls25 from the bench's 400 MHz carrier (0 to {vddl}, 100 ps edges, 100 ohm), PD and
* PDG low through 10 kohm; Y drives drv_pre's input, whose output is left open.
*   duty_error_pts  Y's high-time share at {vddg}/2 less A's at {vddl}/2, in points, over cycles 4-7
*   a_duty_pct, y_duty_pct  the two shares

* ---- supplies and pins
.param tper = 2.5n
Vvddl VDDL 0 {vddl}
Vvddg VDDG 0 {vddg}
Vsrc  SRC 0 PULSE(0 {vddl} 0.5n 100p 100p {tper/2 - 100p} {tper})
Rsrc  SRC IN 100
Rpd   PD 0 10k
Rpdg  PDG 0 10k

* ---- ls25 between buf18 and drv_pre
Xbuf IN PD PDG A AB VDDL 0 buf18
Xls  A AB Y VDDG 0 ls25
Xpre Y YB VDDG 0 drv_pre

.control
set num_threads=1
save v(a) v(y) v(vddl) v(vddg)
tran 1p 22n
let ha = 0.5 * v(vddl)[0]
let hy = 0.5 * v(vddg)[0]

* high time over four whole cycles of each signal
meas tran a1 when v(a)=ha rise=4
meas tran a5 when v(a)=ha rise=8
meas tran y1 when v(y)=hy rise=4
meas tran y5 when v(y)=hy rise=8
let k = 4
let aon = 0
let yon = 0
while k < 8
  meas tran ar when v(a)=ha rise=$&k
  meas tran af when v(a)=ha fall=$&k
  meas tran yr when v(y)=hy rise=$&k
  meas tran yf when v(y)=hy fall=$&k
  let aon = aon + af - ar
  let yon = yon + yf - yr
  let k = k + 1
end
let a_duty_pct = 100 * aon / (a5 - a1)
let y_duty_pct = 100 * yon / (y5 - y1)
let duty_error_pts = y_duty_pct - a_duty_pct
echo "duty_error_pts = $&duty_error_pts"
echo "a_duty_pct = $&a_duty_pct"
echo "y_duty_pct = $&y_duty_pct"
quit
.endc
.end
