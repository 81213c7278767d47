* AUTERN stuck-length bench
* ------------------------------------------------------------------
* stuck_sweep.spice: carrier held high for stuck_ns, then resumed
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- stuck length (ns)
* benches/stuck_sweep.py sets stuck_ns through --at.
.param stuck_ns = 2.5
.param t_len    = 'stuck_ns*1n'

* ---- timeline (s)
.param t_rel = 3n
.param t_car = 8n
.param t_s   = 't_car + 10*tper'
* The carrier resumes at its first rising edge at least half a period after the release and skips
* at least one period, so every length ends with IN low for at least 1.25 ns.
.param k_res = 'max(2, ceil((t_len + tper/2)/tper - 1e-6))'
.param t_res = 't_s + k_res*tper'
.param t_end = 't_res + 12n'

* ---- pins
.include supplies.spice
Vcar  CAR  0 PULSE(0 1 {t_car} 100p 100p {tper/2-100p} {tper})
Vgate GATE 0 PWL(0 1 {t_s+0.75*tper} 1 {t_s+0.75*tper+10p} 0 {t_res-0.25*tper} 0 {t_res-0.25*tper+10p} 1)
Vhold HOLD 0 PWL(0 0 {t_s} 0 {t_s+100p} 1 {t_s+t_len} 1 {t_s+t_len+100p} 0)
Bin   IN_S 0 V = {vddl}*max(v(CAR)*v(GATE), v(HOLD))
Rin   IN_S IN 100
Vpd   PD_S 0 PWL(0 {vddl} {t_rel} {vddl} {t_rel+1n} 0)
Rpd   PD_S PD 10k

.param tb0 = 'trim_code - 2*floor(trim_code/2)'
.param tb1 = 'floor(trim_code/2) - 2*floor(trim_code/4)'
.param tb2 = 'floor(trim_code/4) - 2*floor(trim_code/8)'
.param tb3 = 'floor(trim_code/8) - 2*floor(trim_code/16)'
Vt0   T0_S 0 {vddl*tb0}
Vt1   T1_S 0 {vddl*tb1}
Vt2   T2_S 0 {vddl*tb2}
Vt3   T3_S 0 {vddl*tb3}
Rt0   T0_S TRIM0 10k
Rt1   T1_S TRIM1 10k
Rt2   T2_S TRIM2 10k
Rt3   T3_S TRIM3 10k

* ---- macro and board
Xpa  IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS 0 autern_pa
Xb   DRAIN OUT VMOD board
.include on_state.spice

* ---- probes
Bhigh HIGH 0 V = v(xpa.g) > {vddg/2} ? 1 : 0
* The stuck window runs from the stuck edge to the carrier's return: the gate can rise in it only
* for the stuck pulse and for a limit that re-arms, whatever the chain's delay at the corner.
Vwin  WIN  0 PWL(0 0 {t_s} 0 {t_s+10p} 1 {t_res} 1 {t_res+10p} 0)
* times as node voltages, because .control cannot read parameters
Vtend TEND 0 {t_end}
Vtsta TSTA 0 {t_s}

.control
set num_threads=1
op
let tend = v(tend)
let tsta = v(tsta)
set tendv = "$&tend"
set tstav = "$&tsta"
save drain high win
tran 2p $tendv 0 5p

meas tran vds_peak_v max v(drain)
meas tran t_peak max_at v(drain)
let peak_after_ns = (t_peak - $tstav)*1e9

* stuck pulse
meas tran ton_r when v(high)=0.5 rise=1 td=$tstav
let tfall = ton_r + 10p
set tfallv = "$&tfall"
meas tran ton_f when v(high)=0.5 fall=1 td=$tfallv
let gate_on_ns = (ton_f - ton_r)*1e9

* gate pulses inside the stuck window
let n = length(time)
let ha = v(high)[1,n-1]
let hb = v(high)[0,n-2]
let pulses = mean(((ha - hb) gt 0.5)*v(win)[1,n-1])*(n-1)

print vds_peak_v peak_after_ns gate_on_ns pulses
.endc
.end
