* AUTERN stuck bench
* ------------------------------------------------------------------
* stuck.spice: carrier stuck high with PD low
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ---- timeline (s)
.param t_rel = 3n
.param t_car = 8n
.param t_s   = 't_car + 10*tper'
* Every copy resumes at the first carrier edge at least half a period after its release.
.param t_r2  = 't_s + 2*tper'
.param t_r20 = 't_s + 9*tper'
.param t_pdx = 't_s + 10n'

* ---- supplies, package in each copy
Vvdd  VPA 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}

* ---- carrier, gates and stuck levels
* IN is max(carrier x gate, stuck), and each gate changes only while the carrier is low.
Vcar   CAR  0 PULSE(0 1 {t_car} 100p 100p {tper/2-100p} {tper})
Vg185  G185 0 PWL(0 1 {t_s+0.75*tper} 1 {t_s+0.75*tper+10p} 0 {t_r2-0.25*tper} 0 {t_r2-0.25*tper+10p} 1)
Vg2    G2   0 PWL(0 1 {t_s+0.75*tper} 1 {t_s+0.75*tper+10p} 0 {t_r2-0.25*tper} 0 {t_r2-0.25*tper+10p} 1)
Vg5    G5   0 PWL(0 1 {t_s+0.75*tper} 1 {t_s+0.75*tper+10p} 0)
Vg20   G20  0 PWL(0 1 {t_s+0.75*tper} 1 {t_s+0.75*tper+10p} 0 {t_r20-0.25*tper} 0 {t_r20-0.25*tper+10p} 1)
Vs185  S185 0 PWL(0 0 {t_s} 0 {t_s+100p} 1 {t_s+1.85n} 1 {t_s+1.85n+100p} 0)
Vs2    S2   0 PWL(0 0 {t_s} 0 {t_s+100p} 1 {t_s+2n} 1 {t_s+2n+100p} 0)
Vs5    S5   0 PWL(0 0 {t_s} 0 {t_s+100p} 1 {t_s+5n} 1 {t_s+5n+100p} 0)
Vs20   S20  0 PWL(0 0 {t_s} 0 {t_s+100p} 1 {t_s+20n} 1 {t_s+20n+100p} 0)
Vspd   SPD  0 PWL(0 0 {t_s} 0 {t_s+100p} 1)
Bin185 IN185_S 0 V = {vddl}*max(v(CAR)*v(G185), v(S185))
Bin2   IN2_S   0 V = {vddl}*max(v(CAR)*v(G2), v(S2))
Bin5   IN5_S   0 V = {vddl}*max(v(CAR)*v(G5), v(S5))
Bin20  IN20_S  0 V = {vddl}*max(v(CAR)*v(G20), v(S20))
Binpd  INPD_S  0 V = {vddl}*max(v(CAR)*v(G5), v(SPD))

* ---- PD, xpd's asserted at t_pdx
Vpd   PD_S   0 PWL(0 {vddl} {t_rel} {vddl} {t_rel+1n} 0)
Vpdx  PDX_S  0 PWL(0 {vddl} {t_rel} {vddl} {t_rel+1n} 0 {t_pdx} 0 {t_pdx+1n} {vddl})

* ---- TRIM levels from the committed code
.param tb0 = 'trim_code - 2*floor(trim_code/2)'
.param tb1 = 'floor(trim_code/2) - 2*floor(trim_code/4)'
.param tb2 = 'floor(trim_code/4) - 2*floor(trim_code/8)'
.param tb3 = 'floor(trim_code/8) - 2*floor(trim_code/16)'
Vt0 T0_S 0 {vddl*tb0}
Vt1 T1_S 0 {vddl*tb1}
Vt2 T2_S 0 {vddl*tb2}
Vt3 T3_S 0 {vddl*tb3}

* ---- one copy, macro and board
.subckt stuckcopy IN_S PD_S T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S DRAIN
Rin  IN_S IN 100
Rpd  PD_S PD 10k
Rt0  T0_S TRIM0 10k
Rt1  T1_S TRIM1 10k
Rt2  T2_S TRIM2 10k
Rt3  T3_S TRIM3 10k
Xsg  VDDG_S VDDG supply
Xsl  VDDL_S VDDL supply
Xsp  VPA VPAP supply
Xpa  IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPAP VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS 0 autern_pa
Xb   DRAIN OUT VMOD board
.include on_state.spice
.ends stuckcopy

* ---- five copies
* x185 is held high 1.85 ns, the worst length at ff, -40 C (design review E1).
* x2 and x20 are held 2 and 20 ns and resume, x5 is held 5 ns and stays low, and xpd stays high
* until PD is asserted 10 ns later.
X185 IN185_S PD_S  T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S D185 stuckcopy
X2   IN2_S  PD_S  T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S D2  stuckcopy
X5   IN5_S  PD_S  T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S D5  stuckcopy
X20  IN20_S PD_S  T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S D20 stuckcopy
Xpd  INPD_S PDX_S T0_S T1_S T2_S T3_S VPA VDDG_S VDDL_S DPD stuckcopy

* ---- probes, highest off bit's bottom plate
.param w0 = '1 - tb0'
.param w1 = '1 - tb1'
.param w2 = '1 - tb2'
.param w3 = '1 - tb3'
Bbp185 BPX185 0 V = max(max({w0}*v(x185.xpa.xbank.bp0), {w1}*v(x185.xpa.xbank.bp1)), max({w2}*v(x185.xpa.xbank.bp2), {w3}*v(x185.xpa.xbank.bp3)))
Bbp2  BPX2  0 V = max(max({w0}*v(x2.xpa.xbank.bp0), {w1}*v(x2.xpa.xbank.bp1)), max({w2}*v(x2.xpa.xbank.bp2), {w3}*v(x2.xpa.xbank.bp3)))
Bbp5  BPX5  0 V = max(max({w0}*v(x5.xpa.xbank.bp0), {w1}*v(x5.xpa.xbank.bp1)), max({w2}*v(x5.xpa.xbank.bp2), {w3}*v(x5.xpa.xbank.bp3)))
Bbp20 BPX20 0 V = max(max({w0}*v(x20.xpa.xbank.bp0), {w1}*v(x20.xpa.xbank.bp1)), max({w2}*v(x20.xpa.xbank.bp2), {w3}*v(x20.xpa.xbank.bp3)))
Bbppd BPXPD 0 V = max(max({w0}*v(xpd.xpa.xbank.bp0), {w1}*v(xpd.xpa.xbank.bp1)), max({w2}*v(xpd.xpa.xbank.bp2), {w3}*v(xpd.xpa.xbank.bp3)))
* gate high flags, for counting pulses
Bh2  H2  0 V = v(x2.xpa.g)  > {vddg/2} ? 1 : 0
Bh5  H5  0 V = v(x5.xpa.g)  > {vddg/2} ? 1 : 0
Bh20 H20 0 V = v(x20.xpa.g) > {vddg/2} ? 1 : 0
Bhpd HPD 0 V = v(xpd.xpa.g) > {vddg/2} ? 1 : 0
* stuck windows
Vw5  W5  0 PWL(0 0 {t_s-200p} 0 {t_s-190p} 1 {t_s+5n} 1 {t_s+5n+10p} 0)
Vw20 W20 0 PWL(0 0 {t_s-200p} 0 {t_s-190p} 1 {t_s+20n} 1 {t_s+20n+10p} 0)
Vwpd WPD 0 PWL(0 0 {t_s-200p} 0 {t_s-190p} 1)

.control
set num_threads=1
save d185 d2 d5 d20 dpd bpx185 bpx2 bpx5 bpx20 bpxpd h5 h20 hpd w5 w20 wpd x5.xpa.g x20.xpa.g xpd.xpa.g
+ x5.xpa.a x20.xpa.a xpd.xpa.a VDDL_S
* The stop time is written out, because braces are not evaluated here (t_s 33 ns + 20 ns + 22 ns).
tran 2p 75n 0 10p

* ---- drain and bottom-plate peaks
meas tran vpk185 max v(d185)
meas tran vpk2  max v(d2)
meas tran vpk5  max v(d5)
meas tran vpk20 max v(d20)
meas tran vpkpd max v(dpd)
let stuck_vds_peak_v = vpk185
if vpk2 > stuck_vds_peak_v
  let stuck_vds_peak_v = vpk2
end
if vpk5 > stuck_vds_peak_v
  let stuck_vds_peak_v = vpk5
end
if vpk20 > stuck_vds_peak_v
  let stuck_vds_peak_v = vpk20
end
if vpkpd > stuck_vds_peak_v
  let stuck_vds_peak_v = vpkpd
end
meas tran bpk185 max v(bpx185)
meas tran bpk2  max v(bpx2)
meas tran bpk5  max v(bpx5)
meas tran bpk20 max v(bpx20)
meas tran bpkpd max v(bpxpd)
let stuck_bp_max_v = bpk185
if bpk2 > stuck_bp_max_v
  let stuck_bp_max_v = bpk2
end
if bpk5 > stuck_bp_max_v
  let stuck_bp_max_v = bpk5
end
if bpk20 > stuck_bp_max_v
  let stuck_bp_max_v = bpk20
end
if bpkpd > stuck_bp_max_v
  let stuck_bp_max_v = bpkpd
end

* ---- gate pulses in each stuck window
* stuck_pulses is the largest count over x5, x20 and xpd if any exceeds 1, otherwise the smallest.
* Each window opens when buf18's A answers the stuck edge. The chain from A to G takes up to about a
* carrier period at ss_hot, so a window opened at the edge itself would count the last normal pulse.
meas tran vlogic find v(VDDL_S) at=30n
let alevel = vlogic/2
meas tran ta5  when v(x5.xpa.a)=$&alevel rise=1 td=32.9n
meas tran ta20 when v(x20.xpa.a)=$&alevel rise=1 td=32.9n
meas tran tapd when v(xpd.xpa.a)=$&alevel rise=1 td=32.9n
let n = length(time)
let tn = time[1,n-1]
let h5a = v(h5)[1,n-1]
let h5b = v(h5)[0,n-2]
let p5 = mean(((h5a - h5b) gt 0.5)*v(w5)[1,n-1]*(tn gt ta5))*(n-1)
let h20a = v(h20)[1,n-1]
let h20b = v(h20)[0,n-2]
let p20 = mean(((h20a - h20b) gt 0.5)*v(w20)[1,n-1]*(tn gt ta20))*(n-1)
let hpda = v(hpd)[1,n-1]
let hpdb = v(hpd)[0,n-2]
let ppd = mean(((hpda - hpdb) gt 0.5)*v(wpd)[1,n-1]*(tn gt tapd))*(n-1)
let pmax = p5
let pmin = p5
if p20 > pmax
  let pmax = p20
end
if ppd > pmax
  let pmax = ppd
end
if p20 < pmin
  let pmin = p20
end
if ppd < pmin
  let pmin = ppd
end
let stuck_pulses = pmin
if pmax > 1.5
  let stuck_pulses = pmax
end

* ---- on-time of the pulse the limit ends, xpd
meas tran ton_r when v(hpd)=0.5 rise=1 td=33.2n
meas tran ton_f when v(hpd)=0.5 fall=1 td=35.5n
let stuck_ton_ns = (ton_f - ton_r)*1e9
print stuck_ton_ns
print p5 p20 ppd
print stuck_vds_peak_v stuck_pulses stuck_bp_max_v
print vpk185 vpk2 vpk5 vpk20 vpkpd
.endc
.end
