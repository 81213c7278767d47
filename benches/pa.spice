* AUTERN pa bench
* ------------------------------------------------------------------
* pa.spice: whole macro on the board, transient
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- timeline (s)
* The carrier starts well after PD's release, so that the gate is seen parked while IN rests low.
.param t_rel  = 3n
.param t_car  = 35n
.param t_win  = 77n
.param n_win  = 4
.param t_stop = 't_win + n_win*tper'
.param t_pd   = 't_stop + 1n'

.include sources.spice
.include on_state.spice

* ---- probe, lowest off bit's bottom plate
.param wb0 = '1 - tb0'
.param wb1 = 'tb0*(1 - tb1)'
.param wb2 = 'tb0*tb1*(1 - tb2)'
.param wb3 = 'tb0*tb1*tb2*(1 - tb3)'
Bbp BPOFF 0 V = {wb0}*v(xpa.xbank.bp0) + {wb1}*v(xpa.xbank.bp1) + {wb2}*v(xpa.xbank.bp2) + {wb3}*v(xpa.xbank.bp3)

.control
set num_threads=1
dc vrg 0.3 1.5 5m
let icrit = v(icrit)[0]
meas dc vth find v(rg) when i(vrd)=-$&icrit
set vthv = "$&vth"

save v(drain) v(xpa.g) v(out) v(vpa_s) v(vddg_s) v(vddl_s) vvdd#branch vvddg#branch vvddl#branch v(bpoff) v(pd_int)
* Times are written out, because braces are not evaluated here (97 ns is t_pd + 9 ns, and the
* window below is t_win to t_stop).
tran 2p 97n 0 5p

* ---- gate parked while IN idles
* PD_INT follows PD only once VDDS is up, 16-24 ns after the release, so the check starts at 30 ns.
meas tran g_idle_max_v max v(xpa.g) from=30n to=35n
meas tran pd_int_idle_max_v max v(pd_int) from=30n to=35n
meas tran idle_ivdd avg vvdd#branch from=34n to=35n
let ivdd_idle_na = -idle_ivdd*1e9
print ivdd_idle_na

* ---- waveforms and scalars
let d = v(drain)
let g = v(xpa.g)
let out = v(out)
let i_vdd = -vvdd#branch
let i_vddg = -vvddg#branch
let i_vddl = -vvddl#branch
let v_vdd = v(vpa_s)
let v_vddg = v(vddg_s)
let v_vddl = v(vddl_s)
let bp = v(bpoff)
set wr_singlescale
set wr_vecnames
wrdata pa_wave.txt d g out i_vdd i_vddg i_vddl v_vdd v_vddg v_vddl bp
let t0 = 77n
let t1 = 87n
echo "vth_v $vthv" > pa_scalars.txt
echo "f0_hz 400e6" >> pa_scalars.txt
echo "rload_ohm 50" >> pa_scalars.txt
echo "t_start_s $&t0" >> pa_scalars.txt
echo "t_stop_s $&t1" >> pa_scalars.txt
echo "sw_vth_v = $vthv"
.endc
.end
