* AUTERN switch block run
* ------------------------------------------------------------------
* sw_caps.spice: switch capacitances, R_on, threshold, edge charge
* ------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* ---- switch size, conduction loss <= 8 % at tt
* model/sizing.py rewrites this one line in a temporary copy to run the deck at its chosen width.
.param w_sw=180 nf_sw=10 l_sw=0.5
.param f_ac=400e6
* the values as vectors, because .control does not evaluate braces
.csparam wv = {w_sw}
.csparam nfv = {nf_sw}
.csparam lv = {l_sw}
.csparam fac = {f_ac}

* ---- one source a terminal
Vd d 0 dc 0 ac 1
Vg g 0 dc 0 ac 0
Vs s 0 dc 0
Vb b 0 dc 0

* ---- switch, junctions as the kit's xschem symbol writes them
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 L=l_sw W=w_sw nf=nf_sw
+ ad='int((nf_sw+1)/2) * w_sw/nf_sw * 0.29' as='int((nf_sw+2)/2) * w_sw/nf_sw * 0.29'
+ pd='2*int((nf_sw+1)/2) * (w_sw/nf_sw + 0.29)' ps='2*int((nf_sw+2)/2) * (w_sw/nf_sw + 0.29)'
+ nrd='0.29 / w_sw' nrs='0.29 / w_sw' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set noaskquit
let w2pi = 2*pi*fac
* Every result is one line "KEY name=value ..." that model/sizing.py parses strictly.
echo "SWDEV w_um=$&wv nf=$&nfv l_um=$&lv f_ac=$&fac"

* ---- off state, AC on the drain
foreach vdv 0 0.25 0.5 0.75 1.0 1.25 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.25 3.5
  alter vd dc = $vdv
  alter vd acmag = 1
  alter vg acmag = 0
  ac lin 1 $&fac $&fac
  let cgd = imag(i(vg)) / w2pi
  let cds = (imag(i(vs)) + imag(i(vb))) / w2pi
  let cdd = -imag(i(vd)) / w2pi
  echo "SWOFF vd=$vdv cgd=$&cgd cds=$&cds cdd=$&cdd"
end

* ---- gate capacitance, drain at 0.8 V
alter vd dc = 0.8
alter vd acmag = 0
alter vg acmag = 1
foreach vgv 0 0.125 0.25 0.375 0.5 0.625 0.75 0.875 1.0 1.125 1.25 1.375 1.5 1.625 1.75 1.875 2.0 2.125 2.25 2.375 2.5 2.625 2.75
  alter vg dc = $vgv
  ac lin 1 $&fac $&fac
  let cgg = -imag(i(vg)) / w2pi
  echo "SWGATE vg=$vgv cgg=$&cgg"
end

* ---- on resistance, 2.5 V gate, 20 mV drain
alter vg acmag = 0
alter vg dc = 2.5
alter vd dc = 0.02
op
let ron = 0.02 / (-i(vd))
echo "SWRON vgs=2.5 vds=0.02 ron=$&ron"

* ---- threshold, 0.1 uA * W/L at 0.1 V
alter vd dc = 0.1
dc vg 0 1.5 0.002
let idn = -i(vd)
let icr = 0.1e-6 * wv / lv
meas dc vth find v(g) when idn=icr
echo "SWVTH vds=0.1 icrit=$&icr vth=$&vth"
set vths = "$&vth"

* ---- edge charge to the threshold
* The drain is held at 0 V, because near both edges it sits near 0 V while the gate is below
* threshold. The 1 ns gate ramp is slow enough for the charge to be quasi-static.
alter vd dc = 0
alter vg pwl = [ 0 0 0.2n 0 1.2n 2.5 ]
tran 1p 1.3n
let qd = integ(i(vd))
meas tran qk find qd when v(g)=$vths
let ck = qk / $vths
echo "SWKICK vds=0 vth=$vths qk=$&qk ck=$&ck"
echo "SWDONE"
quit
.endc
.end
