.. ==========================================================================================
.. design_review.rst: faults found in review, their fixes and tests
.. ==========================================================================================

=====================
AUTERN design review
=====================

The plan of AUTERN and each build that followed were reviewed against the specification before the next
step of design. Each review worked concrete cases through the circuit (headroom, range and start-up at the
worst corner, the logic's sequences, the CPU time of the longest run) and reported only faults that it
could show with a failing case. Every fault below is answered by a fix in the design or by a stated reason
for none, and by a test or run that covers it. No limit was eased to close a fault.

Severity is graded as follows. A serious fault breaks a row of the specification or the product's
function at some corner or mode. A moderate one costs margin or leaves a figure unproven. A minor one
affects the project's structure or its records, not the circuit.

The figures quoted are from the runs named in each section. Figures from the sizing script's steady
state are marked "model", those of the Verilog-A model "Verilog-A", and the rest come from transistors.


1. Review of the plan
=====================

The first plan was read against the specification and the two source documents, and its budgets were
recomputed by hand and with one short numerical Class-E solution. The faults and their answers are listed
in the table below. Results are from the amplifier's sign-off on the extracted core unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - At tt with 283 ohm, a switch of 30-50 ohm loses 14-24 % of drain power in conduction, so the
       output falls to -0.3 to -2 dBm against the 0 dBm row.
     - serious
     - R_on budget of 14-18 ohm. The switch width comes from the sizing script (160 um, nf = 10).
     - model/sizing.py and its report. Rows pout and eta_drain at every corner.
   * - R2
     - A separate resonator of Q = 2 carries 19 % of the output in coil loss, so 0 dBm at tt and 30 %
       overall at the low-drain corner cannot both hold.
     - serious
     - The resonator is merged with the L-match. Only Ls and Lm carry the output current.
     - benches/board.spice. Loss split in the sizing report and in ``make loss-budget``.
   * - R3
     - Edges of 80 ps at ss_hot need a last stage near 0.5 pF and cost 1.3-3 mW of gate drive.
     - serious
     - Edges set by the rows they serve (duty, turn-on voltage, turn-off loss). Asymmetric last stage.
     - pa prints the gate's rise and fall at every corner. Rows eta_total, duty and von.
   * - R4
     - The turn-on voltage read at VDDG/2 reads 2-8 % low, and a negative value passed a max-only row.
     - moderate
     - Read at the switch's own threshold, found on a replica of sw at every run. The trim search uses
       the magnitude.
     - tests/test_measure.py (both signs, the worst cycle in either order). Row von.
   * - R5
     - The corner meant as slow-n/fast-p was fast-n/slow-p, so the level shifter's weakest case was held
       by no corner.
     - serious
     - Corner fs_cold with process fs.
     - pa and duty at fs_cold in every sign-off run.
   * - R6
     - A finite choke of about 2.4 kohm moves the optimum shunt by about 160 fF, more than the trim range.
     - moderate
     - The steady state of the real board sizes the choke to centre the bank.
     - tests/test_steady_state.py. The trim bench at tt. Residual: the script sits about 3 codes from the
       transistors.
   * - R7
     - Two of the three planned faults changed no figure: PD's pfet moved along the stack and a trim-bit
       swap at symmetric codes.
     - serious
     - buf18_gate_parallel (the gating nfet in parallel) and bank_unit_mim_small, each aimed at one row.
     - The amplifier's faults. The layout fault sw_finger_open in the core's.
   * - R8
     - With VDDL missing and VDDG up, both level-shifter outputs float high and the gate passes about 30 mA
       through the choke.
     - serious
     - ls25 has a default state that parks G low.
     - pd bench, VDDG ramped with VDDL at 0 V. Row gate_parked_vddl_off.
   * - R9
     - An off trim bit's bottom plate follows the drain and reaches -0.7 V each cycle.
     - serious
     - Off plates held near 1.0-1.3 V through a kit poly resistor of at least 500 kohm.
     - pa prints the plates' lowest and highest voltage over the whole run. Row bp_off_peak.
   * - R10
     - A 16-code trim search on transistors takes 16-48 minutes of CI.
     - moderate
     - The trim bench runs the committed code and its two neighbours. The full sweep is ``make
       sweep-trim``.
     - Row trim_at_typical. The sign-off's bench times.
   * - R11
     - The Miller weight of C_gd assumed a sinusoidal drive (1.6 instead of about 1.3).
     - minor
     - The sizing script takes V_in,max from the gate waveform.
     - tests/test_classe.py (hand case and the square-drive weight).
   * - S1
     - With NOR-type gating and PD low, an idle-low carrier holds the switch on, so the choke current
       builds and the first edge overvolts the drain.
     - serious
     - buf18 is NAND-type with a static inverted PD. An idle-low IN parks the gate like PD does.
     - pa releases PD before the carrier starts. Rows gate_parked_idle and vds_peak.


2. Review of the first circuit
==============================

The first circuit was reviewed on its schematic at the four corners with trim code 8, with its pa
waveforms at tt and a split of the gate rail by block. The table below lists its faults. Results are
from the amplifier's and the core's sign-off with sw, drv_pre, drv_out and bank drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - L1
     - The headline was missed: +0.49 dBm from 2.89 mW at tt.
     - serious
     - Switch width and choke chosen together (160 um, 240 nH), bank re-sized, L-match for 275 ohm, Ls
       109 nH. The 45 % overall efficiency stays out of reach (gate rail about 1.28 mW).
     - Rows pout_headline and eta_total_typ (stretch). Three recorded attempts in the design notes.
   * - L2
     - No crossing had been run. At ss, -40 C the turn-on voltage read 10.5 % and the duty 45.4 %; at ff,
       85 C, 0.7 V drain the overall efficiency read 30.7 %.
     - serious
     - Buffer path on a thick-oxide device; gate drive re-sized.
     - ``make crossings``. Rows von_ss_cold, duty_mismatch_ss_cold (30 samples) and eta_total_ff_vdd07.
   * - L3
     - Thin margins before extraction (overall efficiency 32.9 % at ss_hot, turn-on voltage 6.6 %).
     - moderate
     - Margins taken back by the headline work.
     - Every binding row at every corner on the extracted core.
   * - L4
     - A carrier that stops high with PD low holds the switch on. The next turn-off puts 10.9 V on the
       drain.
     - serious
     - An on-time limit in buf18 that gives one gate pulse per stuck period.
     - stuck bench at every corner. Rows stuck_vds_peak, stuck_pulses and stuck_bp_peak.
   * - L5
     - Capacitance-only extraction never simulates the switch's gate resistance.
     - moderate
     - Every finger's gate contacted at both ends on one bus. About 23 ohm and 5.5 ps of RC against a
       245 ps fall.
     - Hand estimate from the drawn geometry, in the design notes.
   * - L6
     - The nets between drawn blocks belong to no drawn cell, so their estimates would vanish or double.
     - minor
     - A drawn block's own wires leave the top. The nets between blocks stay as estimates sized from the
       floorplan.
     - cells/autern_pa.spice. The amplifier's benches on the extracted cells.
   * - L7
     - The sizing code held 46 % of the project and three decks copied one source block.
     - minor
     - One include for the sources. The sizing script split into the paper's equations, the board's
       steady state and the procedure.
     - tests/test_classe.py, test_steady_state.py and test_sizing.py.
   * - M1
     - The bank seemed to act about 3 codes larger at turn-on than its capacitance.
     - moderate
     - None needed: the bank is linear (305.4 fF under the drain waveform, 305.9 fF by AC). The codes come
       from the switch's edge charges, which the Verilog-A model carries.
     - A scratch run of the bank under the pa waveform at tt (not a committed bench). The model bench at
       every corner.


3. Review of the next steps
===========================

The plan for the headline redesign, the drawn core and the model was checked against the landed design
with short scratch runs on the schematic. The table below lists its faults.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1
     - Once the bank is drawn, a fault that edits only its schematic either fails LVS or never reaches the
       simulated bank.
     - serious
     - The layout script reads every size from the schematic's netlist. The fault builds the netlists,
       the layout and the model.
     - Faults bank_unit_mim_small_trim and bank_unit_mim_small_model.
   * - P2
     - An on-time limit on IN breaks the power-down row, and one that re-arms turns a stuck carrier into
       a boost converter.
     - serious
     - The limit times the PD-gated node and holds until the carrier falls.
     - pd at ff_hot. Row stuck_pulses at every corner.
   * - P3
     - The headline's budgets cannot all hold at once: the switch gate alone takes 0.64-0.67 mW of a
       0.9 mW rail.
     - moderate
     - None: the 45 % stretch row is recorded as out of reach with three attempts.
     - Row eta_total_typ (stretch). The design point table in the sizing report.
   * - P4
     - Off trim bits see more voltage than the switch: 4.44 V at start-up at ff_hot, 5.11 V with a stuck
       carrier.
     - serious
     - Plates held near 1.0-1.3 V, and the stuck carrier limited to one pulse.
     - Rows bp_off_peak and stuck_bp_peak.
   * - P5
     - A larger bank moves the one trim code further at the capacitance corners (MIM spread about 17 %).
     - moderate
     - The design point bounds the spread. One code chosen at tt serves every corner.
     - trim at tt on the extracted bank. Row von at ss_hot and von_ss_cold.
   * - P6
     - The threshold criterion of the turn-on voltage was fixed to one switch width.
     - minor
     - The replica current is computed from the sw netlist's W/L in one place.
     - build/netlist/sw_size.spice, read by pa and duty.


4. Review of the extracted amplifier and of the keying plan
===========================================================

The extracted amplifier was read with its netlists, the drawn core, the crossing table and the reports of
a clean-clone CI run, and the keying plan was read against the landed design. The table below lists its
faults.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - A carrier stuck high just under the limit's trip put 5.05 V on the drain at ff, -40 C.
     - serious
     - A limit that trips earlier at the fast, cold end (a MOS timer).
     - ``make sweep-stuck`` (six corners). The stuck bench at the worst length, 1.85 ns. Row
       stuck_vds_peak_ff_cold.
   * - E2
     - The limit's poly timing resistor loses its temperature coefficient in ngspice, which moves the
       trip from 2.67 to 2.97 ns at -40 C.
     - moderate
     - The timer is a MOS channel, whose temperature behaviour the models carry.
     - ``make sweep-stuck`` at -40 C and 85 C.
   * - E3
     - The documents did not follow the specification's own rules: no severity column, no ruled banners,
       no datasheet structure.
     - moderate
     - This table, the datasheet with numbered sections, and every source file under one ruled banner.
     - Reading the tree. The sign-off's figures before and after the restyle.
   * - E4
     - The switch's extracted drain capacitance stays above its 85 fF estimate after three drawings.
     - minor
     - None: the bank's fixed part gives the excess back, so the Class-E shunt is unchanged. Kept as
       unmet and out of reach.
     - Row sw_cdrain with its three attempt records.
   * - K1
     - The sequencer's own supply current breaks the power-down row, and no planned bench saw it.
     - serious
     - A header from VDDL to VDDS, opened by PD.
     - pd bench with the sequencer's gate netlist behind the header. Row ipd.
   * - K2
     - The planned split final stage was already measured to save nothing (1.44 against 1.45 mW).
     - serious
     - The split dropped from the plan. The 45 % stretch recorded as out of reach.
     - Row eta_total_typ (stretch).
   * - K3
     - The keyed bench at the pa bench's step would take 14 minutes a corner.
     - serious
     - A 20 ps step and cycle envelopes. The logic fault is aimed at the seq bench.
     - The sign-off's bench times.
   * - K4
     - With 220 pF on VMOD, the supply is still up when the gate parks, so the envelope steps by 6-8 %.
     - serious
     - Cmod 47 pF, settle long enough for the stage to empty it, a bleeder before the release. The
       remaining step is the gate's feedthrough (Q4).
     - ook at every corner (park_pct, vmod_release_mv). mod_dc (mod_bleed).
   * - K5
     - At ss, -40 C with a 0.9 V drain and 1.62 V logic, the modulator has 0.72 V of gate drive.
     - moderate
     - Segments sized at their own operating points. The 4 ohm budget is kept at the sign-off corners.
     - mod_dc at every corner (row mod_ron). ``make crossings`` runs pa and ook at that crossing.


5. Review of the keyed amplifier as built
=========================================

The keyed amplifier was read with mod's devices, the sequencer's RTL, gate netlist and flow, the keyed
benches and the pending list, and its cases were run on scratch copies. The faults are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Q1
     - The sequencer's reset is asserted only while the sequencer is unpowered, so a flop's power-up
       state decides the wake.
     - serious
     - The reset is held by the always-on side (PD_INT) until VDDS is up. A kit nor2b holds reset_n.
     - wake bench at every corner: rows wake_reset_held and wake_reset_held_mismatch. Before the fix
       0.466 / 0.462 / 0.806 of VDDS at tt / ss_hot / ff_hot (failed), after it 0.03-0.04.
   * - Q2
     - The fault that must move a model figure caught nothing, because the model's own trim search picked
       code 7.
     - serious
     - The model's bank is two series R-C branches fitted to the bank's block run at 400 MHz and its
       harmonics.
     - Row model_trim_code. Fault bank_unit_mim_small_model.
   * - Q3
     - The headline was missed (+0.977 dBm) once the modulator entered the supply path.
     - moderate
     - L-match solved for 275 ohm, Ls 109 nH.
     - Row pout_headline. Every binding row at every corner.
   * - Q4
     - Parking the gate steps the envelope by about 7 %, because the gate's feedthrough through C_gd
       lies about 109 degrees from the Class-E component.
     - moderate
     - None: out of reach after three recorded attempts. The keyed spectra carry both steps.
     - Row ook_park with its three attempt records. ``make feedthrough``. ``make spectra-keyed``.
   * - Q5
     - CI took 4081 s, more than twice its 30 minutes.
     - serious
     - The longest benches cut to what their figures need. Faults aimed at short benches.
     - CI's time line, in the README.
   * - Q6
     - The logic's on-state power row passed on the synthesis netlist, four times low.
     - minor
     - The row reads OpenSTA on the routed design at four Liberty corners, scaled to 1.98 V.
     - Row seq_power_on (flow bench).
   * - Q7
     - PD reached the blocks through receivers of different thresholds, so a slow PD edge released the
       sequencer about 300 ns before mod and buf18.
     - serious
     - One PD receiver (pdrx) on VDDL makes PD_INT for mod, buf18 and the sequencer's reset.
     - pdrx_dc at every corner: rows pdrx_hysteresis, pdrx_rise_threshold, pdrx_fall_threshold and
       pdrx_fall_threshold_ss_cold.
   * - Q8
     - A synchroniser moved to VDDL would clock through power-down (about 5 uA at ff_hot).
     - serious
     - The option dropped. The synchroniser stays on VDDS.
     - pd bench at every corner. Row ipd.
   * - Q9
     - A neutraliser switched on only in key and settle would move the 7 % step, not remove it.
     - moderate
     - None built. The remark is corrected in the ook_park records.
     - The envelope model's steps in ``make spectra-keyed``.
   * - Q10
     - A full-length wake at several phases and corners would take about 2.8 CPU-hours.
     - serious
     - Transistors for the supply's rise and the reset's release only. The hold-off's order is covered by
       the seq bench.
     - wake bench (about 45 ns). ``make wake-long`` at tt.
   * - Q11
     - The out-of-reach rows named their attempts in sentences, which the sign-off reads as files.
     - moderate
     - Each attempt a short record file.
     - Both configurations' spec checks and ``signoff run --release``.

6. Review of the crossings of both driver supplies
==================================================

The crossings of the drain supply, gate rail, logic supply and temperature beyond the four corners were
read against the specification's ranges, with the pa bench on every block extracted. The table below lists
the fault.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 27 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - X1
     - Overall efficiency 29.5 % at ss, 85 C, 0.7 V drain, 2.7 V gate rail, 1.98 V logic.
     - serious
     - ls25's Y pull-up gated by AB; buf18's AB inverter and transmission-gate pfet standard-Vt.
     - Row eta_total_ss_rails_high. ``make crossings``.
