* AUTERN duty bench
* ------------------------------------------------------------------
* duty.spice: switch conduction duty on the board
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- timeline (s)
.param t_car = 2n
.param t_rel = 1n
.param t_pd  = 1
.include sources.spice
.include on_state.spice

.control
set num_threads=1
dc vrg 0.3 1.5 5m
let icrit = v(icrit)[0]
meas dc vth find v(rg) when i(vrd)=-$&icrit
set vthv = "$&vth"

save v(xpa.g)
tran 2p 40n 0 10p
* mean of cycles 10 to 13 at the threshold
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
