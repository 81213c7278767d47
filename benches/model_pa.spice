* AUTERN model bench, the model on the board
* ------------------------------------------------------------------
* model_pa.spice: Verilog-A switch, bank and drive on the board
* ------------------------------------------------------------------
.include board.spice
* written beside this deck by benches/model.py
.include model_params.spice
.include supplies.spice

* ---- gate, the drive run's trapezoid
Vg  G 0 PULSE(0 {g_hi} {g_t0} {g_tr} {g_tf} {g_pw} {tper})

* ---- switch, bank and drive models
Vsd   DRAIN DSW 0
Nsw   DSW G 0 sw_model
Nbank DRAIN 0 bank_model
Ndrv  VDDG VDDL 0 drive_model
Cwd   DRAIN 0 {c_wire}
Xb    DRAIN OUT VMOD board
* modulator fully on, with the top's supply wires
Rmod  VPA VMOD {r_mod}
.csparam tstop = {t_stop}
.csparam tstart = {t_start}
.csparam tend = {t_end}
.csparam vthc = {vth_crit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drain) v(g) v(out) v(vpa_s) v(vddg_s) v(vddl_s) vvdd#branch vvddg#branch vvddl#branch
save v(xb.ns) v(xb.m) vsd#branch vg#branch
tran 2p $&tstop 0 5p
let d = v(drain)
let g = v(g)
let out = v(out)
let i_vdd = -vvdd#branch
let i_vddg = -vvddg#branch
let i_vddl = -vvddl#branch
let v_vdd = v(vpa_s)
let v_vddg = v(vddg_s)
let v_vddl = v(vddl_s)
* no bottom plate in the model
let bp = 0*d
wrdata pa_wave.txt d g out i_vdd i_vddg i_vddl v_vdd v_vddg v_vddl bp
let ns = v(xb.ns)
let m = v(xb.m)
let i_sw = vsd#branch
let i_g = -vg#branch
wrdata model_nodes.txt ns m i_sw i_g
echo "vth_v $&vthc" > pa_scalars.txt
echo "f0_hz 400e6" >> pa_scalars.txt
echo "rload_ohm 50" >> pa_scalars.txt
echo "t_start_s $&tstart" >> pa_scalars.txt
echo "t_stop_s $&tend" >> pa_scalars.txt
.endc
.end
