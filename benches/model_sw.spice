* AUTERN model bench, block run of the switch: the sw cell alone (extracted where drawn), body and
* source at VSS, at the corner. Run by benches/model.py, which includes the corner's header and cells
* and reads what this deck writes into its run folder (model/params.py fits the model's switch):
*   sw_vth.txt    the threshold by the benches' criterion, I_D = 100 nA * W/L at V_DS = 0.1 V
*   sw_iv_VDS     drain current against gate voltage (0 to 2.7 V) at each drain voltage VDS
*   sw_rev.txt    drain current against drain voltage (-0.9 to 0 V), gate at 0 V: the reverse
*                 conduction (junction and channel) when the drain swings below 0 V
*   sw_ramp.txt   two charge ramps in one run: the drain driven from 0 to 4.5 V at 1 V/ns (1 to 5.5 ns)
*                 with the gate at 0 V, whose drain and gate currents give C_dd(V) and C_gd(V); then,
*                 the drain back at 0 V, the gate driven from 0 to 2.7 V at 2.7 V/ns (8 to 9 ns),
*                 whose drain current gives the charge the gate moves through the drain
.include ../build/netlist/sw_size.spice

Xsw D G 0 sw
* the drain and the gate: a DC source for the sweeps, each in series with its ramp (0 V until it starts)
Vd   D DR 0
Vrmp DR 0 PWL(0 0 1n 0 5.5n 4.5 6n 4.5 7.5n 0)
Vg   G GR 0
Vgr  GR 0 PWL(0 0 8n 0 9n 2.7)
.csparam wl = {sw_w_um/sw_l_um}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* threshold by the criterion of every bench
alter vd dc = 0.1
dc vg 0 2.7 2m
let icrit = 100n*wl
let idn = -i(vd)
meas dc vth find v(g) when idn=$&icrit
echo "vth_v $&vth" > sw_vth.txt
* forward I-V: gate swept at each drain voltage (triode to saturation, for the channel's fit)
foreach vdv 0.025 0.1 0.3 0.6 1.2 2.4
  alter vd dc = $vdv
  dc vg 0 2.7 10m
  let vg = v(g)
  let id = -i(vd)
  let vds = v(d)
  wrdata sw_iv_$vdv vg vds id
end
* reverse conduction with the gate low
alter vd dc = 0
dc vd -0.9 0 5m
let vds = v(d)
let id = -i(vd)
wrdata sw_rev.txt vds id
* charge ramps: the drain's (i_d = C_dd dV/dt, i_g = -C_gd dV/dt), then the gate's
alter vd dc = 0
tran 2p 10n 0 5p
let vds = v(d)
let vgs = v(g)
let id = -i(vd)
let ig = -i(vg)
wrdata sw_ramp.txt vds vgs id ig
.endc
.end
