* AUTERN ook bench
* ------------------------------------------------------------------
* ook.spice: keyed amplifier with its sequencer in the run
* ------------------------------------------------------------------
.include ../cells/autern_pa.spice
.include board.spice
.include trim_code.spice

* ------------------------------------------------------------------ timeline (s)
.param tclk   = 15.625n
.param t_car  = 120n
.param t_rel  = 10n
.param t_pd   = 2
.param t_d1   = 100n
.param t_df1  = 500n
.param t_dr   = 't_df1 + 8*tclk'
.param t_df2  = 780n
.param t_pla  = 470n
.param t_plb  = 't_df1'
.param t_offa = 1195n
.param t_offb = 1215n
.param t_stop = 1220n

.include sources.spice

* ------------------------------------------------------------------ sequencer pins
Vclk  CLK_S  0 PULSE(0 {vddl} 5n 200p 200p {tclk/2-200p} {tclk})
Rclk  CLK_S  CLK 1k
Vdat  DATA_S 0 PWL(0 0 {t_d1} 0 {t_d1+1n} {vddl} {t_df1} {vddl} {t_df1+1n} 0
+                 {t_dr} 0 {t_dr+1n} {vddl} {t_df2} {vddl} {t_df2+1n} 0)
Rdat  DATA_S DATA 10k
Rrmp1 RAMP1 0 10k
Rrmp0 RAMP0 0 10k

* ------------------------------------------------------------------ sequencer (Icarus)
* The thresholds are equal, because an input between in_low and in_high is unknown and Icarus
* would take it as an edge.
Ain   [CLK PD_INT DATA RAMP1 RAMP0] [dclk dpd ddata dramp1 dramp0] seq_in
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p)
Aseq  [dclk dpd ddata dramp1 dramp0]
+     [dseg15 dseg14 dseg13 dseg12 dseg11 dseg10 dseg9 dseg8 dseg7 dseg6 dseg5 dseg4 dseg3 dseg2
+      dseg1 dseg0 dpdg dbleed] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/ook_cosim"]

* outputs as a standard cell drives them
Aout  [dseg15 dseg14 dseg13 dseg12 dseg11 dseg10 dseg9 dseg8 dseg7 dseg6 dseg5 dseg4 dseg3 dseg2
+      dseg1 dseg0 dpdg dbleed]
+     [QSEG15 QSEG14 QSEG13 QSEG12 QSEG11 QSEG10 QSEG9 QSEG8 QSEG7 QSEG6 QSEG5 QSEG4 QSEG3 QSEG2
+      QSEG1 QSEG0 QPDG QBLEED] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=100p t_fall=100p
+                         input_load=1f)
Rq15  QSEG15 SEG15 2k
Rq14  QSEG14 SEG14 2k
Rq13  QSEG13 SEG13 2k
Rq12  QSEG12 SEG12 2k
Rq11  QSEG11 SEG11 2k
Rq10  QSEG10 SEG10 2k
Rq9   QSEG9  SEG9  2k
Rq8   QSEG8  SEG8  2k
Rq7   QSEG7  SEG7  2k
Rq6   QSEG6  SEG6  2k
Rq5   QSEG5  SEG5  2k
Rq4   QSEG4  SEG4  2k
Rq3   QSEG3  SEG3  2k
Rq2   QSEG2  SEG2  2k
Rq1   QSEG1  SEG1  2k
Rq0   QSEG0  SEG0  2k
Rqpdg QPDG   PDG   2k
Rqbl  QBLEED BLEED 2k

.csparam tstop = {t_stop}
.csparam tcar  = {t_car}
.csparam tpla  = {t_pla}
.csparam tplb  = {t_plb}
.csparam tdf1  = {t_df1}
.csparam tdr   = {t_dr}
.csparam tdf2  = {t_df2}
.csparam toffa = {t_offa}
.csparam toffb = {t_offb}
.csparam vlog  = {vddl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(drain) v(out) v(xpa.vpam) v(xpa.vmodm) v(pdg) vvdd#branch
tran 20p $&tstop 0 20p

let d = v(drain)
let out = v(out)
let vpa = v(xpa.vpam)
let vmod = v(xpa.vmodm)
let i_vdd = -vvdd#branch
let pdg = v(pdg)
wrdata ook_wave.txt d out vpa vmod i_vdd pdg

echo "f0_hz 400e6" > ook_scalars.txt
echo "rload_ohm 50" >> ook_scalars.txt
echo "vddl_v $&vlog" >> ook_scalars.txt
echo "t_car_s $&tcar" >> ook_scalars.txt
echo "t_plateau_a_s $&tpla" >> ook_scalars.txt
echo "t_plateau_b_s $&tplb" >> ook_scalars.txt
echo "t_data_fall_s $&tdf1" >> ook_scalars.txt
echo "t_data_rise_s $&tdr" >> ook_scalars.txt
echo "t_data_fall2_s $&tdf2" >> ook_scalars.txt
echo "t_off_a_s $&toffa" >> ook_scalars.txt
echo "t_off_b_s $&toffb" >> ook_scalars.txt
.endc
.end
