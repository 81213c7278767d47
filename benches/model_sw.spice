* AUTERN model bench, switch block run
* ------------------------------------------------------------------
* model_sw.spice: the switch alone for the model's fit
* ------------------------------------------------------------------
.include ../build/netlist/sw_size.spice

Xsw D G 0 sw
* DC source for the sweeps, in series with a ramp that rests at 0 V
Vd   D DR 0
Vrmp DR 0 PWL(0 0 1n 0 5.5n 4.5 6n 4.5 7.5n 0)
Vg   G GR 0
Vgr  GR 0 PWL(0 0 8n 0 9n 2.7)
.csparam wl = {sw_w_um/sw_l_um}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- threshold, 100 nA * W/L
alter vd dc = 0.1
dc vg 0 2.7 2m
let icrit = 100n*wl
let idn = -i(vd)
meas dc vth find v(g) when idn=$&icrit
echo "vth_v $&vth" > sw_vth.txt

* ---- forward I-V, triode to saturation
foreach vdv 0.025 0.1 0.3 0.6 1.2 2.4
  alter vd dc = $vdv
  dc vg 0 2.7 10m
  let vg = v(g)
  let id = -i(vd)
  let vds = v(d)
  wrdata sw_iv_$vdv vg vds id
end

* ---- reverse conduction, gate low
alter vd dc = 0
dc vd -0.9 0 5m
let vds = v(d)
let id = -i(vd)
wrdata sw_rev.txt vds id

* ---- charge ramps, drain then gate
* i_d = C_dd dV/dt and i_g = -C_gd dV/dt on the drain's ramp
alter vd dc = 0
tran 2p 10n 0 5p
let vds = v(d)
let vgs = v(g)
let id = -i(vd)
let ig = -i(vg)
wrdata sw_ramp.txt vds vgs id ig
.endc
.end
