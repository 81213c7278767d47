* AUTERN wake bench
* ------------------------------------------------------------------
* wake.spice: sequencer reset while its supply rises
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice
.include ../build/netlist/sc_hd.spice
.include ../build/netlist/ook_seq.spice

* ------------------------------------------------------------------ timeline (s)
* PD falls 6.9 ns after a rising edge of CLK, and PD_INT follows 10-22 ns later (ff_hot to ss_hot).
* That lands at least 1.6 ns from the edges at 16.7 and 32.4 ns, so the reset is released at the
* edge at 48.0 ns at every corner.
.param tclk   = 15.625n
.param t_clk  = 1.1n
.param t_car  = 2n
.param t_rel  = 8n
.param t_stop = 51n

* ------------------------------------------------------------------ macro pins
.include supplies.spice
Vin   IN_S 0 PULSE(0 {vddl} {t_car} 100p 100p {tper/2-100p} {tper})
Rin   IN_S IN 100
* PD as a standard cell drives it
Vpd   PD_S 0 PWL(0 {vddl} {t_rel} {vddl} {t_rel+100p} 0)
Rpd   PD_S PD 200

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

* ------------------------------------------------------------------ macro and board
Xpa   IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+     SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+     VDDL VDDG VDDS 0 autern_pa
Xb    DRAIN OUT VMOD board

* ------------------------------------------------------------------ sequencer on VDDS
Vclk  CLK_S 0 PULSE(0 {vddl} {t_clk} 200p 200p {tclk/2-200p} {tclk})
Rclk  CLK_S CLK 1k
Vdat  DATA_S 0 {vddl}
Rdat  DATA_S DATA 10k
Rrmp1 RAMP1 0 10k
Rrmp0 RAMP0 0 10k
Xseq  CLK PD_INT DATA RAMP1 RAMP0 SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4
+     SEG3 SEG2 SEG1 SEG0 PDG BLEED VDDS 0 ook_seq

* ------------------------------------------------------------------ probes (measurement only)
.include ../build/netlist/ook_seq_resets.spice
Bseg  SEGG_MAX 0 V = max(max(max(max(v(xpa.xmod.g0), v(xpa.xmod.g1)), max(v(xpa.xmod.g2), v(xpa.xmod.g3))),
+     max(max(v(xpa.xmod.g4), v(xpa.xmod.g5)), max(v(xpa.xmod.g6), v(xpa.xmod.g7)))),
+     max(max(max(v(xpa.xmod.g8), v(xpa.xmod.g9)), max(v(xpa.xmod.g10), v(xpa.xmod.g11))),
+     max(max(v(xpa.xmod.g12), v(xpa.xmod.g13)), max(v(xpa.xmod.g14), v(xpa.xmod.g15)))))

.control
set num_threads=1
save v(vdds) v(vddl) v(pd) v(pd_int) v(resetb_max) v(segg_max) v(xpa.g) v(xseq.xcells.reset_n)
* Times are written out, because braces are not evaluated here (51 ns is t_stop, 8 ns t_rel).
tran 10p 51n 0 20p

* ---- reset held while VDDS rises, 0.3 V to 0.9 VDDL
let vdds_share = v(vdds)/v(vddl)
meas tran t_vdds_low_s when v(vdds)=0.3 rise=1
meas tran t_vdds_up_s when vdds_share=0.9 rise=1
let resetb_share = v(resetb_max)/v(vdds)
meas tran resetb_share_max max resetb_share from=$&t_vdds_low_s to=$&t_vdds_up_s
meas tran vdds_start_v find v(vdds) at=7n

* ---- gate and segments until the reset's release
meas tran t_reset_release_s when v(xseq.xcells.reset_n)=0.5*v(vdds) rise=1 from=$&t_vdds_up_s
meas tran g_wake_max_v max v(xpa.g) from=8n to=51n
meas tran seg_wake_max_v max v(segg_max) from=8n to=51n
let vdds_rise_ns = (t_vdds_up_s - t_vdds_low_s)*1e9
meas tran t_pd_int_fall_s when v(pd_int)=0.5*v(vddl) fall=1
let release_after_up_ns = (t_pd_int_fall_s - t_vdds_up_s)*1e9
print vdds_rise_ns release_after_up_ns
.endc
.end
