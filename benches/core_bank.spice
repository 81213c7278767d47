* AUTERN core_bank bench
* ------------------------------------------------------------------
* core_bank.spice: drawn bank at every code, total shunt
* ------------------------------------------------------------------
.include ../build/netlist/sw_size.spice

* drain supply's mean at tt
.param vdrain = 0.8

* ---- one copy at one code
.subckt bank_at D VDDL code=0
Vd   D DS dc 0 ac 0
Vdc  DS 0 dc {vdrain} ac 1
Cpad D 0 100f
Cwd  D 0 10f
* switch held off, a kit device of the sw cell's size
Xoff D 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L={sw_l_um} W={sw_w_um} nf=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
Rt0 T0S TRIM0 10k
Rt1 T1S TRIM1 10k
Rt2 T2S TRIM2 10k
Rt3 T3S TRIM3 10k
Vt0 T0S 0 {vddl*(code - 2*floor(code/2))}
Vt1 T1S 0 {vddl*(floor(code/2) - 2*floor(code/4))}
Vt2 T2S 0 {vddl*(floor(code/4) - 2*floor(code/8))}
Vt3 T3S 0 {vddl*(floor(code/8) - 2*floor(code/16))}
Xbank D TRIM3 TRIM2 TRIM1 TRIM0 0 VDDL bank
.ends bank_at

* ---- VDDL through the package
Vvddl VDDL_S 0 {vddl}
Lb    VDDL_S VDDL_M 1n
Rb    VDDL_M VDDL 0.2

* ---- codes 0 to 15
X0  D0  VDDL bank_at code=0
X1  D1  VDDL bank_at code=1
X2  D2  VDDL bank_at code=2
X3  D3  VDDL bank_at code=3
X4  D4  VDDL bank_at code=4
X5  D5  VDDL bank_at code=5
X6  D6  VDDL bank_at code=6
X7  D7  VDDL bank_at code=7
X8  D8  VDDL bank_at code=8
X9  D9  VDDL bank_at code=9
X10 D10 VDDL bank_at code=10
X11 D11 VDDL bank_at code=11
X12 D12 VDDL bank_at code=12
X13 D13 VDDL bank_at code=13
X14 D14 VDDL bank_at code=14
X15 D15 VDDL bank_at code=15

.control
set num_threads=1
ac lin 1 400meg 400meg
let w = 2*pi*400e6
let c = vector(16)
let q = vector(16)
let c[0] = imag(-i(v.x0.vd))/w
let q[0] = imag(-i(v.x0.vd))/real(-i(v.x0.vd))
let c[1] = imag(-i(v.x1.vd))/w
let q[1] = imag(-i(v.x1.vd))/real(-i(v.x1.vd))
let c[2] = imag(-i(v.x2.vd))/w
let q[2] = imag(-i(v.x2.vd))/real(-i(v.x2.vd))
let c[3] = imag(-i(v.x3.vd))/w
let q[3] = imag(-i(v.x3.vd))/real(-i(v.x3.vd))
let c[4] = imag(-i(v.x4.vd))/w
let q[4] = imag(-i(v.x4.vd))/real(-i(v.x4.vd))
let c[5] = imag(-i(v.x5.vd))/w
let q[5] = imag(-i(v.x5.vd))/real(-i(v.x5.vd))
let c[6] = imag(-i(v.x6.vd))/w
let q[6] = imag(-i(v.x6.vd))/real(-i(v.x6.vd))
let c[7] = imag(-i(v.x7.vd))/w
let q[7] = imag(-i(v.x7.vd))/real(-i(v.x7.vd))
let c[8] = imag(-i(v.x8.vd))/w
let q[8] = imag(-i(v.x8.vd))/real(-i(v.x8.vd))
let c[9] = imag(-i(v.x9.vd))/w
let q[9] = imag(-i(v.x9.vd))/real(-i(v.x9.vd))
let c[10] = imag(-i(v.x10.vd))/w
let q[10] = imag(-i(v.x10.vd))/real(-i(v.x10.vd))
let c[11] = imag(-i(v.x11.vd))/w
let q[11] = imag(-i(v.x11.vd))/real(-i(v.x11.vd))
let c[12] = imag(-i(v.x12.vd))/w
let q[12] = imag(-i(v.x12.vd))/real(-i(v.x12.vd))
let c[13] = imag(-i(v.x13.vd))/w
let q[13] = imag(-i(v.x13.vd))/real(-i(v.x13.vd))
let c[14] = imag(-i(v.x14.vd))/w
let q[14] = imag(-i(v.x14.vd))/real(-i(v.x14.vd))
let c[15] = imag(-i(v.x15.vd))/w
let q[15] = imag(-i(v.x15.vd))/real(-i(v.x15.vd))

* ---- steps, range and Q
let s = vector(15)
let sl = vector(15)
let k = 0
while k < 15
  let s[k] = c[k+1] - c[k]
  let sl[k] = s[k]/c[k]
  let k = k + 1
end
let c_ff = c*1e15
print c_ff q
let bank_c08_ff = c[8]*1e15
let bank_step_min_ff = vecmin(s)*1e15
let bank_step_max_pct = 100*vecmax(s)/c[8]
let bank_step_local_max_pct = 100*vecmax(sl)
let bank_range_lo_pct = 100*(c[0] - c[8])/c[8]
let bank_range_hi_pct = 100*(c[15] - c[8])/c[8]
let bank_q_min = vecmin(q)
print bank_c08_ff bank_step_min_ff bank_step_max_pct bank_step_local_max_pct
print bank_range_lo_pct bank_range_hi_pct bank_q_min
.endc
.end
