# AUTERN — design-review table

Each finding of the reviews of the plan, the test or run that answers it, its result, and where it still stands
open. Results are from the sign-off run named in the README (schematic view, 2026-12-23) unless another run is
named; "model" marks figures from the sizing script's steady state, not from transistors, and "Verilog-A model"
those of model/autern_pa.va on the model bench.

## First review of the plan (findings R1-R11)

| # | finding | test or run | result | open |
|---|---|---|---|---|
| R1 | switch conduction budget contradicted the switch row (R_on 30-50 ohm) | model/sizing_report.md (W, R_on, conduction loss); pa at tt and ss_hot | model: W = 180 um, nf = 10, R_on 15.6 ohm, conduction 7.95 % of drain power; schematic: pout 0.49 dBm at tt, -1.53 dBm at ss_hot, drain efficiency 73.1 / 68.6 % | no |
| R2 | a separate Q = 2 resonator costs 19 % in coils | benches/board.spice topology (resonator merged with the L-match); loss split in the sizing report; pa pout at tt | merged: only Ls and Lm carry the output current; model loss split in the sizing report; schematic pout at tt 0.49 dBm (row: 0 dBm) | no |
| R3 | 80 ps gate edges would cost 1.3-3 mW of gate drive | gate rise and fall printed by pa at every corner; eta_total at fs_cold | rise/fall 510/233 (tt), 673/312 (ss_hot), 479/242 (ff_hot), 373/180 ps (fs_cold); eta_total 33.6 % at fs_cold, 32.9 % at ss_hot. The plan's 200 ps fall target was traded for gate-rail power: rows met, the plan's edge targets are not (design notes) | no |
| R4 | turn-on voltage read at mid-rail reads low; its sign was open | tests/test_measure.py: both signs, a drain that discharges between threshold and mid-rail, worst cycle in either order; every deck finds the threshold on a replica of sw | tests pass; thresholds 0.79 / 0.76 / 0.66 / 0.99 V (tt / ss_hot / ff_hot / fs_cold), |v_on| used by the trim search | no |
| R5 | the corner meant as slow-n/fast-p was fast-n/slow-p | corner fs_cold with process fs in every sign-off run: pa and duty there | duty 49.2 % at fs_cold; level-shifter pull-down/pull-up 2.3 at fs, -40 C (DC block run while sizing ls25, not a committed bench) | no |
| R6 | the finite choke moves the optimum by more than a trim range | tests/test_steady_state.py: steady state with an infinite choke gives back 0.1836 and 1.1525; trim sweeps on transistors | test passes; the steady state now chooses the choke to centre the bank (490 nH). On transistors the least turn-on voltage fell at code 0 with a 560 nH choke; the board uses 420 nH, which centres it at code 8 on transistors; the script still sits about 3 codes above the transistors (design notes) | residual 3 codes between script and transistors |
| R7 | two of three planned faults would not be caught | `signoff run` faults: tests/cases/faults/buf18_gate_parallel.patch (fails ipd), bank_unit_mim_small.patch (fails trim_at_typical) | both caught (ipd 2.9 mA at ff_hot; the search picks code 9). Fault 1 is the NAND's gating nfet in parallel with the carrier's, as buf18 is NAND-type (second review, case 1) | no: the layout fault (sw_finger_open) fails lvs:sw in signoff/autern_core.toml; fault 2's second entry, bank_unit_mim_small_model, fails the Verilog-A model's row model_trim_code (4 codes at tt) in the sign-off run of 2026-12-23 |
| R8 | gate undefined with VDDL missing | pd bench case 2: VDDG ramped with VDDL at 0; project row gate_parked_vddl_off (≤ 0.5 V) | gate peaks at 0.16 / 0.20 / 0.20 / 0.19 V (tt / ss_hot / ff_hot / fs_cold), below every threshold | no |
| R9 | off trim bits forward-biased their switch's junction | pa prints the lowest and highest bottom-plate voltage of an off bit over the whole run (bp_min_v, bp_max_v; the window's as bp_win_min_v, bp_win_max_v); project row bp_off_peak (≤ 5.0 V, P4) | resized bank, plates held at VL (1.02-1.31 V), code 8, Ls 109 nH, `signoff sim ... pa` at each corner: whole run 0.38-3.20 V (tt), 0.40-2.47 (ss_hot), 0.30-3.66 (ff_hot), 0.24-2.89 V (fs_cold): never below 0 V | no |
| R10 | a full trim search on transistors overran CI's time | trim bench: committed code and its two neighbours in parallel; `make sweep-trim` for all 16 | about 12 s in the sign-off run; the 16-code sweep about 40 s | no |
| R11 | the Miller weight assumed a sinusoidal drive | tests/test_classe.py: hand case (0.405 pF, 0.846 pF) and the square-drive weight | tests pass; the sizing report states V_in,max = V_th and the weight it gives (1.27). Runs on transistors showed that with a square drive C_gd loads the drain once and the gate's swing reaches it as an edge charge below threshold; the steady state models that and reports the weight alongside | no |

## Second review of the plan

| # | case | test or run | result | state |
|---|---|---|---|---|
| 1 | with PD low, an idle-low carrier held the switch on (NOR-type gating), so the choke current built up and the first carrier edge overvolted the drain | buf18 is NAND-type with a static inverted PD: an idle-low IN parks the gate low, as PD does. The pa bench releases PD at 3 ns and starts the carrier at 8 ns; project row gate_parked_idle (gate ≤ 0.1 V in that interval); vds_peak over the whole run | gate stays at nV levels while the carrier idles; drain-supply current in that interval 2.9 nA at ff_hot (0.9 V); vds_peak 3.96 V at ff_hot | fixed |

## Review of the first circuit (findings L1-L7) and of the next steps (P1-P6)

Unless another run is named, results are from `signoff run signoff/autern.toml` and
`signoff run signoff/autern_core.toml` of 2026-12-23 named in the README, with sw, drv_pre, drv_out and bank
drawn by layout/core.tcl and extracted (capacitance only), buf18 and ls25 schematic, trim code 8, Ls 111 nH.

| # | finding | test or run | result | open |
|---|---|---|---|---|
| L1 | the headline is missed: +0.49 dBm from 2.89 mW at tt | design point in model/sizing.py (width and choke chosen together; tests in tests/test_sizing.py); pa at tt on the extracted core; rows pout_headline, eta_total_typ (stretch) | 160 um switch, 240 nH choke (the script's search now gives 250 nH), bank re-sized; extracted core at tt: +1.06 dBm from 3.19 mW (pout_headline met), overall 40.0 % (eta_total_typ missed); three recorded attempts on the gate rail and the headline in doc/design-notes.md | eta_total_typ (45 %) out of reach with this switch and drive: gate rail 1.28 mW against about 0.9 mW needed |
| L2 | crossings not run; ss, -40 C missed von and duty; ff, 85 C, 0.7 V missed eta_total | `make crossings` (doc/crossings.md); project rows von_ss_cold, duty_mismatch_ss_cold (30 samples), eta_total_ff_vdd07 | rows met on the extracted core: von_ss_cold 3.45 %, duty_mismatch_ss_cold 48.2-51.7 %, eta_total_ff_vdd07 32.2 %; every crossing's figures in doc/crossings.md | the sf and passive-corner crossings have no row (they need another process or passive corner than the sign-off corners: run by `make crossings` only) |
| L3 | thin margins before extraction | every binding row at every corner on the extracted core | margins at the worst corner: output 1.97 dB, drain efficiency 16.0 points, overall 3.7 points, turn-on voltage 3.85 points (all ss_hot), peaks 1.12 V (ff_hot) | eta_total at ss_hot and fs_cold stays under the 34 % aim |
| L4 | a carrier stuck high with PD low overvolts the drain (10.9 V) | on-time limit in buf18; stuck bench at every corner; rows stuck_vds_peak (≤ 5.0 V), stuck_pulses (= 1), stuck_bp_peak (≤ 5.0 V) | drain peak 4.01 / 3.11 / 4.64 / 3.80 V (tt / ss_hot / ff_hot / fs_cold), one gate pulse per stuck period, off plates at most 3.54 V | stuck lengths near the bound swept by hand only (4.89 V at 2.4 ns, ff, -40 C, schematic) |
| L5 | extraction is capacitance only: the switch's gate resistance is never simulated | every finger's gate contacted at both ends on one gate bus (layout/core.tcl); hand estimate from the drawn geometry | poly 48.2 ohm/sq x 16 um / (12 x 0.5 um x 10 fingers) = 12.9 ohm, contacts (20 ends of about 152 ohm in parallel) 7.6 ohm, bus and strap about 3 ohm: about 23 ohm; with about 240 fF of gate, RC about 5.5 ps, 2.2 RC about 12 ps against a 245 ps fall and 500 ps rise at tt | no |
| L6 | the nets between drawn blocks belong to no drawn cell | cells/autern_pa.spice: the drawn blocks' own wire estimates removed, G, YB and DRAIN between blocks sized from the floorplan (1.5, 1 and 8 fF) | the amplifier's benches run on the extracted cells with those estimates | the floorplan is not drawn as one cell (the blocks are separate leaf layouts) |
| L7 | sizing code large; three copies of the bench sources | benches/sources.spice, one include for pa, pd, duty; the sizing script's Designer and design_point | one include; the sizing script split in three: model/classe.py (the paper's equations), model/steady_state.py (the board's steady state), model/sizing.py (the procedure, its report and command line); report unchanged | no |
| P1 | the bank fault would not reach the drawn bank | the layout script reads every size from the schematic's netlist; the fault's build is `make netlists layout`; [[fault]] in signoff/autern.toml | LVS matches under the fault (unit 2.95 um), the trim search picks code 9: trim_at_typical fails, the fault is caught; a second [[fault]] entry on the same patch and build (make netlists layout model): the Verilog-A model takes the faulted bank from its extraction and its own 16-code search at tt lands 4 codes from the committed one, so model_trim_code fails (sign-off run of 2026-12-23) | no |
| P2 | a timer on IN breaks ipd; a re-arming timer makes a boost converter | the limit times the PD-gated node N1 and holds until the carrier falls; pd at ff_hot; stuck_pulses | ipd 16.2 nA at ff_hot with the limit in; one gate pulse per stuck period at every corner | no |
| P3 | the headline's budgets cannot all hold at once | sizing report's design-point table (overall efficiency and output against width at 250 and 420 nH); pa at tt and every corner | see L1 | gate rail over its budget |
| P4 | off trim bits see more voltage than the switch | off plates held at VL (1.0-1.3 V, leakage only); bp_min_v/bp_max_v over the whole pa run; rows bp_off_peak and stuck_bp_peak | off plates over the whole pa run 0.35-3.08 V (fs_cold / ff_hot), in the stuck bench at most 3.54 V (ff_hot) | no |
| P5 | a larger bank moves the one trim code further at the capacitance corners | the design point's spread bound (6 % of turn-on voltage for +-17 % MIM); trim at tt and pa at ss_hot on the extracted bank | turn-on voltage 6.15 % at ss_hot and 3.45 % at ss, -40 C with the code chosen at tt (row 10 %) | range +22.3 % / -25.7 % about code 8 on the extracted bank: the 4 % step at ss_hot caps it |
| P6 | the threshold criterion was fixed to one width | build/netlist/sw_size.spice (from the sw netlist by `make netlists`) read by benches/sources.spice: 100 nA x W/L | 32 uA at 160 um; V_th 0.788 V at tt | no |
| M1 | the bank seemed to act larger at turn-on than its capacitance (about 3 codes on the first circuit; architecture section 6) | the bank alone under the pa run's own drain waveform (a scratch run at tt, not a committed bench) against its AC values at code 8; the Verilog-A model bench at every corner (its own 16-code search; `make sweep-trim-corners`) | the bank is linear: 305.4 fF and 29.9 ohm under the drain waveform, 305.9 fF and 29.4 ohm by AC; the codes came from the switch's edge charges (C_gd's charge moving on the gate's edges and the channel's charge), which the model carries: its search at tt finds code 8, and its output power is within 0.07 / 0.14 / 0.07 / 0.02 dB of the transistors (tt / ss_hot / ff_hot / fs_cold; doc/design-notes.md) | no |

### Gate-drive runs on the schematic (before the bank was re-sized)

Runs on the schematic with a fixed 180 fF on DRAIN standing in for the bank while it was re-sized (turn-on
voltage and drain efficiency indicative only); `signoff sim` of each bench at each corner, 2026-12-23.

| # | finding | test or run | result | open |
|---|---|---|---|---|
| L1 (b), P3 | the gate rail spends as much on the chain as on the switch gate | pa at tt, gate rail split by block (sense sources in a scratch copy) | 1.16 mW at tt (ls25 0.09, drv_pre 0.32, drv_out 0.75), from 1.19 mW with the previous chain at 160 um; three smaller chains (0.92-1.04 mW) each broke a duty or ss_hot row (design notes) | yes: about 1.0 mW waits on ss_hot's margin after the bank's retuning |
| L2 (duty) | duty 45.4 % at ss, -40 C, 10 of 30 samples under 45 % | duty at ss_hot with temp = -40, 30 samples; duty at every corner, ff at -40 C, sf at both ends (by hand) | 49.7 % nominal, 46.7-50.9 % over 30 samples; tt 51.6 % (49.8-52.2 %), ss_hot 50.1, ff_hot 53.5, fs_cold 51.2, ff, -40 C 52.0, sf 51.8-54.1 % | sf at 85 C with the high supplies 54.1 % (0.1 over the ±4 points); no project row for the crossing yet |
| L4 | a carrier stuck high with PD low overvolts the drain (10.9 V) | stuck bench at every corner: IN high 2, 5 and 20 ns, then released, resumed, or PD asserted; rows stuck_vds_peak (≤ 5.0 V) and stuck_pulses (= 1) | drain peak 3.91 / 3.03 / 4.48 / 3.66 V (tt / ss_hot / ff_hot / fs_cold), 3.63 V at ss, -40 C, 4.80 V at ff, -40 C; one gate pulse per stuck period everywhere | stuck lengths up to the bound swept by hand only (4.89 V at 2.4 ns, ff, -40 C); the off bank bits' bottom plate reaches 5.04 V at ff_hot and 5.33 V at ff, -40 C (P4, the bank) |
| P2 | a timer on IN breaks ipd; a re-arming timer makes a boost converter | pd at ff_hot with the limit in; stuck_pulses at every corner | ipd 11.9 nA at ff_hot; the limit holds A low for the whole stuck period (one pulse); it moves duty by under 0.02 points | no |

## Review of the extracted amplifier and of the on-off keying plan (findings E1-E4, K1-K5)

Results are from `signoff run signoff/autern.toml` of 2026-12-23 (20:00 UTC; core extracted, buf18, ls25 and mod
schematic) unless another run is named.

| # | finding | severity | test or run | result | open |
|---|---|---|---|---|---|
| E1 | a carrier stuck high just under the limit's trip put 5.05 V on the drain at ff, -40 C | serious | `make sweep-stuck` (1.25-5.25 ns in 0.1 ns steps, six corners, doc/stuck-sweep.md); the stuck bench's copy at the worst length (1.85 ns); row stuck_vds_peak_ff_cold | the limit trips after 1.65 ns at ff, -40 C; sweep worst 4.675 V there (before the modulator); sign-off run 4.57 V at ff, -40 C and 3.04-4.47 V at the corners | no |
| E2 | the limit's poly resistor loses its temperature coefficient in ngspice | moderate | the timer is a MOS channel (M22, pfet_01v8_hvt 0.42/2.8 um), whose temperature behaviour the models carry | trip 1.65 ns at ff, -40 C and 1.79 ns at ff, 85 C | no |
| E3 | the documents do not follow the specification's own rules | moderate | reading the tree | the new files carry the ruled banner; the restyle of the older files, doc/ and doc/design_review.rst are not done | yes |
| E4 | sw_cdrain stays open after three drawings | minor | the core sign-off; the row carries its three attempts as out_of_reach | 92.4-98.6 fF against 85 fF | yes, out of reach |
| K1 | the sequencer's supply breaks the power-down row | serious | pd bench with the gate netlist of ook_seq behind the modulator's header, CLK and carrier running; seq_power bench | ipd 119 nA at ff_hot (≤ 200); on-state logic power 0.0036-0.0064 mW (≤ 0.03), 0.0276 mW at ff, 100 C by OpenSTA on the routed design (`make flow-power`); buf18 parks the gate from PD itself (NOR of PD and PDG) | no |
| K2 | the split final stage saves nothing | serious | the design notes' attempts; pa bench | overall efficiency 39.3 % at tt (stretch 45 %) | stretch missed |
| K3 | the keyed bench could not fit CI's 30 minutes | serious | ook at 20 ps, the logic fault on the seq bench | ook 9-10 minutes a corner in the sign-off run; the amplifier's sign-off took 34 minutes in all | yes: CI over 30 minutes |
| K4 | with 220 pF the envelope steps at the park | serious | ook bench: park_pct, rise and fall; mod_dc at every code and corner | Cmod 47 pF, VMOD at the release 3-17 uV, rise 142-166 ns, fall 174-200 ns; the park still steps by 6.2-8.6 % because the running gate drives the output through C_gd at VMOD = 0 V (three attempts, design notes) | yes, out of reach |
| K5 | the modulator runs out of overdrive at 0.9 V drain and 1.62 V logic | moderate | mod_dc and pa at ss, -40 C, 0.9 V drain | 31.5 ohm fully on; pa +1.24 dBm, 42.3 % overall, turn-on 2.7 %; the keyed bench not run there | keyed run at the crossing |

## Review of the keyed amplifier as built: the wake (findings Q1, Q7, Q8, Q10)

Results are from `signoff sim signoff/autern.toml BENCH --corner C` on the schematic with the core extracted,
on the tree named in each row.

| # | finding | severity | test or run | result | open |
|---|---|---|---|---|---|
| Q1 | the sequencer's reset is asserted only while the sequencer is unpowered | serious | wake bench (gate netlist behind the header, PD in 100 ps through 200 ohm): the highest reset or set pin of any flop from VDDS = 0.3 V until 0.9 VDDL, at most 0.1 of VDDS | before the fix (the wake bench's commit): 0.466 / 0.462 / 0.806 of VDDS at tt / ss_hot / ff_hot, failed; after: 0.033 / 0.038 / 0.038 / 0.031 at the four corners and 0.031-0.033 over 5 mismatch samples at tt; gate at most 0.26 uV, segment gates at most 0.86 mV | no |
| Q7 | PD reaches the blocks through receivers of different thresholds | serious | pdrx_dc bench: PD swept up and down (9 us ramps), every corner | one receiver (pdrx, Schmitt inverter on VDDL) feeds mod, buf18 and the sequencer; thresholds 0.53-0.63 VDDL rising and 0.39-0.45 VDDL falling, hysteresis 171-391 mV | no |
| Q8 | the synchroniser on VDDL would break the power-down row | serious | pd bench at every corner with the receiver in | synchroniser kept on VDDS; ipd 137 / 120 / 147 / 111 nA (≤ 200 at ff_hot) | no |
| Q10 | a full-length wake does not fit CI | serious | wake bench 51 ns, about 80 s a corner; `make wake-long` through the first key-on at tt, outside CI | make wake-long at tt (240 ns, 355 s): reset released at 49.3 ns, key 8.95 clocks later at 189.1 ns with VMOD at -6.7 uV, first segment one clock after the key; gate at most 7.1 uV and segment gates at most 1.1 mV before the key | no |

## Review of the keyed amplifier as built: the model, the headline, the park step and CI (findings Q2-Q6, Q9, Q11)

Results are from `signoff run signoff/autern.toml` of 2026-12-24 (work tree, 02:05 UTC; core extracted, buf18,
ls25, mod and pdrx schematic, the 275-ohm board) unless another run is named.

| # | finding | severity | test or run | result | open |
|---|---|---|---|---|---|
| Q2 | the fault that must move a model figure caught nothing, because the model's own trim search picked code 7 | serious | model bench at every corner (its bank now two series R-C branches fitted to the bank's block run at 400 MHz and its harmonics); model_trim_code at tt; the fault entry bank_unit_mim_small_model; the model's turn-on voltage at codes 6-10 against the transistors' (doc/sweep-trim-corners.md) | model_trim_code 0 (the model picks code 8); output power within 0.040 / 0.111 / 0.042 / 0.008 dB of the transistors; the fault is caught (faults 4 of 4; on a scratch copy the model's search picks code 12 with the fault); turn-on at codes 6-10, model 1.26 / 0.76 / 0.12 / 0.80 / 1.79 %, transistors 1.05 / 0.50 / 0.16 / 0.95 / 1.83 % (board before the 275-ohm match) | no |
| Q3 | the headline was missed with the modulator in the supply path | moderate | pa at every corner; trim at tt; a pa run with the whole supply path at 1 mohm (+1.044 dBm at most, so no resistance fix reaches +1.05 dBm); the L-match solved for 275 ohm, Ls 109 nH | pout_headline +1.098 dBm at tt; pout -1.02 dBm at ss_hot (1.98 dB margin), every binding row met at every corner; trim picks code 8 | no |
| Q4 | parking the gate steps the envelope by about 7 % and no code gives a null | moderate | ook at every corner; `make feedthrough` (the pa deck at five drain supplies near 0 V, the output as a phasor, doc/feedthrough.md); ook_park's three records in doc/attempts/ | park 6.8 / 8.4 / 6.1 / 7.8 % against 1 %; at tt the output holds 7.09 % at a 1 mV supply and 6.85 % at 20 mV, the feedthrough 109 degrees from the Class-E part, so the least of their sum is about 0.96 of the feedthrough | yes: out of reach (three attempts); the keyed spectra must carry the release and park steps (their envelope model is not built) |
| Q5 | CI took more than twice its 30 minutes | serious | CI's time line; each bench's run time (design notes, CI's run time) | the threshold sweep 25.8 to 5.3 s a pa or duty run, duty and stuck at a 10 ps step (stuck 219 to about 120 s), the keyed run 1345 to 1220 ns with the carrier started before the release, seq_power out of the sign-off; the work-tree sign-off took 14.6 minutes on 8 cores, about 84 CPU-minutes; the clean-clone CI time is in the README | no |
| Q6 | the logic's on-state power passed on a figure four times low | minor | the flow bench: the routed netlist in Icarus into its on state, OpenSTA with the flow's SPEF at four Liberty corners; seq_power_on | 0.0216 / 0.0182 / 0.0248 / 0.0276 mW (tt; ss 100 C 1.60 V; ff -40 C 1.95 V; ff 100 C 1.95 V); the row reads the highest scaled to 1.98 V, 0.0285 mW against 0.03 mW | no |
| Q9 | a neutraliser switched on only in key and settle would move the step | moderate | the remark corrected in the ook_park records (attempt 3) | no neutraliser built; the step stays in the records | no |
| Q11 | the out-of-reach rows named their attempts in sentences | moderate | both configurations' spec checks | each attempt a file in doc/attempts/ (its run, conditions, figure and why it was not kept); the sign-off reads them (ook_park and sw_cdrain) | no |
