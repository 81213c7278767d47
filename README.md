# AUTERN — a 0 dBm Class-E power amplifier macro at 400 MHz on SKY130

AUTERN is the output stage of a low-power 400 MHz sensor-node transmitter: a switching (Class-E) power
amplifier macro on SKY130 that delivers +1.37 dBm into 50 ohms at typical from 3.48 mW in total, gate drive
included, with every analog block drawn and extracted (Results below), and keys on and off along a shaped ramp of its drain supply. A 1.8 V
carrier enters a CMOS buffer with power-down gating and an on-time limit (a carrier stuck high gives one gate pulse,
then the gate stays low until the carrier falls; with IN held 6.25 ns and every block extracted the pulse lasts
1.5-4.1 ns at the four sign-off corners and at ff, -40 C, and longer at ss, -40 C with the low rails, 5.2 ns;
datasheet section 4 gives the drain's peak after it), a cross-coupled level shifter lifts it to a 2.5 V
gate rail, a tapered inverter driver in g5v0d10v5 devices drives a single multi-finger g5v0d10v5 switch, and a
binary MIM bank with static trim pins sets the drain's shunt capacitance. The choke, the series branch and the
L-match to 50 ohms are off-chip chip inductors (Q = 30). The elements are sized with the Class-E equations
corrected for the switch's feedback capacitance (Choi and Long, *The Effect of Transistor Feedback Capacitance in
Class-E Power Amplifiers*, section II; model/classe.py), a numerical steady state of the real board with a finite
DC-feed choke (Grebennikov and Sokal, *Switchmode RF Power Amplifiers*, section 6.2; model/steady_state.py), and a
design point that chooses the switch width and the choke together for overall efficiency at the headline
(model/sizing.py).

```
  on chip: the macro autern_pa, and ook_seq beside it                  off chip (benches/board.spice)
          VDDL 1.8 V         VDDG 2.5 V                         VPA 0.7-0.9 V ─► [mod] ─► VMOD ──┬── Cmod 47 pF
  IN ──►[buf18]─A,AB─►[ls25]─Y─►[drv_pre]─►[drv_out]─G─┐        SEG15..0, BLEED ─┘                │
  PDG ─►  (PD_INT, PDG or an idle-low IN park G low)    │                               Lch 240 nH (choke)
                                                  D ┌───┴───┐                                    │
  TRIM[3:0] ─►[bank]────────────────────────────────┤  sw   ├──── DRAIN ──┬── 100 fF pad, ESD, package
              MIM + g5v0d10v5 switches              └───┬───┘             │
                                                        VSS               └─ Ls ─ Cs ─ M ─┬─ Lm ─ OUT ── 50 ohm
  CLK, PD_INT, DATA, RAMP[1:0] ─►[ook_seq]─► SEG15..0, BLEED, PDG         109 nH  10 pF   │  42.0 nH
     (on VDDS, mod's header)                                                             Cm 2.9 pF
  PD ─►[pdrx]─► PD_INT = PD or VDDS not yet up (on VDDL): to buf18, mod's segments and bleeder, ook_seq's reset
    └─► mod's header (VDDL to VDDS)
```

The macro's ports are listed in the following table.

| port | function |
|---|---|
| IN | carrier, 1.8 V CMOS, must idle low |
| PD | 1 = power down: the header turns the sequencer's supply VDDS off; through PD_INT the gate is parked and the modulator and bleeder are off |
| PD_INT | output: PD, or VDDS not yet up (the receiver pdrx on VDDL, Schmitt input); to the sequencer's PD input, its reset |
| PDG | 1 = gate parked, from the sequencer |
| TRIM3..TRIM0 | static trim code of the shunt bank, 1.8 V |
| DRAIN | switch drain and pad |
| VPA | drain supply in, 0.7-0.9 V |
| VMOD | modulated drain supply out, to the off-chip choke and Cmod |
| SEG15..SEG0 | modulator segments, thermometer code from the sequencer (SEG0 first) |
| BLEED | 1 = bleeder empties Cmod |
| VDDL, VDDG, VDDS | 1.8 V logic, 2.5 V gate rail, the sequencer's switched 1.8 V supply |
| VSS | ground and substrate |

Supplies: drain 0.7-0.9 V, gate rail 2.3-2.7 V, logic 1.62-1.98 V; -40 to 85 C. The sequencer ook_seq
(rtl/ook_seq.sv, sky130_fd_sc_hd through the stock OpenROAD flow) steps the modulator's code by one every 2^RAMP
clocks (CLK up to 64 MHz) from the synchronised DATA, parks the gate and bleeds Cmod in hold-off, and holds its
registers still in the on state behind the kit's clock gates. DATA held high is the continuous-wave mode.

## Results

The table below gives the specification's rows and the main project rows from `signoff run
signoff/autern.toml` in the clean-clone CI run named under Status, at the committed trim code 4, the L-match at
275 ohm with Ls 109 nH and the drain supply through the modulator fully on. The view column says where each
figure comes from. "Extracted" means all eight analog blocks (sw, drv_pre, drv_out, bank, buf18, ls25, pdrx,
mod) simulated from their layouts, drawn by layout/core.tcl and extracted by Magic with capacitance only, with
the nets between blocks as wire estimates. The corners are tt (0.8 V drain, 2.5 V gate rail, 1.8 V logic,
27 C), ss_hot (0.7 / 2.3 / 1.62 V, 85 C, passives high), ff_hot (0.9 / 2.7 / 1.98 V, 85 C, passives low) and
fs_cold (slow n, fast p, 0.7 / 2.7 / 1.62 V, -40 C, passives low).

| row | limit | tt | ss_hot | ff_hot | fs_cold | view | status |
|---|---|---|---|---|---|---|---|
| output power into 50 ohm (dBm) | ≥ -3, ≥ 0 at tt | 1.37 | -0.772 | 2.52 | 0.717 | extracted | met |
| drain efficiency (%) | ≥ 50 | 66.7 | 61.5 | 65.6 | 69.2 | extracted | met |
| overall efficiency (%) | ≥ 30 | 39.4 | 32.9 | 40.0 | 35.8 | extracted | met |
| overall efficiency at ss, 85 C, 0.7 V drain, 2.7 V gate rail, 1.98 V logic (%) | ≥ 30 | | 30.7 | | | extracted | met |
| turn-on voltage (% of peak) | ≤ 10 | 0.0866 | 4.11 | 3.50 | 0.229 | extracted | met |
| peak drain-source voltage (V) | ≤ 5.0 | 3.47 | 2.69 | 4.06 | 3.25 | extracted | met |
| peak drain-gate voltage (V) | ≤ 5.0 | 3.46 | 2.67 | 4.05 | 3.25 | extracted | met |
| total DC power (mW) | ≤ 5 at tt | 3.48 | | | | extracted | met |
| power-down current, all supplies (nA) | ≤ 200 at ff_hot | 181 | 168 | 197 | 152 | extracted, sequencer as gate netlist | met |
| conduction duty, 30 mismatch samples (%) | 45-55 | 50.4-52.9 | | | | extracted | met |
| trim: committed code against a search on transistors (codes) | 0 | 0 | | | | extracted | met |
| +1 dBm at tt, stretch (dBm) | ≥ +1 | 1.37 | | | | extracted | met |
| overall efficiency at tt, stretch (%) | ≥ 45 | 39.4 | | | | extracted | missed |
| keyed: output power on the plateau (dBm) | ≥ -3, ≥ 0 at tt | 1.37 | -0.769 | 2.52 | 0.715 | extracted, sequencer RTL in Icarus | met |
| keyed: drain peak over the run (V) | ≤ 5.0 | 3.21 | 2.50 | 3.73 | 3.00 | extracted, sequencer RTL in Icarus | met |
| keyed: envelope when the gate parks (% of plateau) | ≤ 1 | 6.27 | 8.04 | 5.68 | 6.99 | extracted, sequencer RTL in Icarus | missed, out of reach |
| sequencer: mismatches against its reference model | 0 | 0 | | | | RTL in Icarus | met |
| sequencer: routed design's on-state power (mW) | ≤ 0.03 | 0.0285 | | | | routed netlist, OpenSTA | met |
| sequencer's flow: hold slack, slow and fast (ns) | ≥ 0 | 0.811 and 0.0902 | | | | routed netlist, OpenROAD | met |
| Verilog-A model against transistors, output power (dB) | ≤ 0.5 | 0.202 | 0.297 | 0.138 | 0.0548 | model against extracted | met |
| Verilog-A model's own trim search against the committed code (codes) | 0 | 2 | | | | model | missed, open |

The rest of the amplifier's rows (stuck carrier, power-down and wake, the modulator alone, the PD receiver,
the crossings kept as rows) are in the datasheet's section 5, every row at every corner, rendered from the same
run.

The drawn blocks are listed in the table below with their areas from the core sign-off's LVS check and each
block's own row on its extracted netlist, loaded by its next stage (`signoff run signoff/autern_core.toml`, same
CI run; mod with wire resistance extracted too).

| block | area (um²) | own row | tt | ss_hot | ff_hot | fs_cold | status |
|---|---|---|---|---|---|---|---|
| sw | 256 | drain capacitance, off (fF, ≤ 85) | 93.9 | 96.2 | 92.4 | 98.6 | missed, out of reach |
| sw | | on-resistance (ohm, ≤ 18 at tt) | 16.5 | | | | met |
| drv_pre, drv_out | 308, 6146 | switch gate fall (ps, ≤ 350) | 244 | 316 | 253 | 190 | met |
| bank | 7298 | largest code step (% of total, ≤ 4) | 3.24 | 3.63 | 2.89 | 2.75 | met |
| buf18 | 1364 | A/AB skew (ps, ≤ 10) | 8.94 | 3.34 | 8.98 | 6.10 | met |
| ls25 | 397 | duty error (points, ±2) | -14.1 | -18.9 | -11.9 | -14.9 | missed, open |
| pdrx | 939 | hysteresis (mV, ≥ 100) | 233 | 229 | 129 | 359 | met |
| mod | 10639 | resistance fully on, buses included (ohm, ≤ 4) | 1.78 | 3.04 | 1.56 | 2.52 | met |

Every block passes the kit's KLayout DRC deck and Magic's full rules with zero errors and matches its schematic.
The layout picture below shows all eight (`make layout-plot`).

![the drawn blocks](doc/layout.png)

The keyed output's spectra come from an envelope model (`make spectra-keyed`, record in doc/spectra-keyed.md).
Its ramp agrees with the ook bench's within 4.1 % at every corner. At 100 kbit/s at tt the 99 % bandwidth falls
from 1089 kHz with hard keying to 344 kHz at RAMP 3, and the adjacent channel from -24.4 to -40.1 dB.

The headline's "+1 dBm from about 2.6 mW" is met in output power and missed in power: the gate rail takes about
1.3 mW against the 0.9 mW it would need, and three recorded attempts with the analysis are in the design notes.

## Using it

Tools this project needs, all on the machine image: ngspice 45, xschem, Magic with the kit's device generators,
Netgen and KLayout (used by the sign-off for DRC, LVS and extraction), Icarus Verilog (the sequencer's bench and
its run inside ngspice through d_cosim), Yosys and the OpenROAD flow in `$FLOW_HOME` (the sequencer), the SKY130 kit (sky130A) under
`$PDK_ROOT`, OpenVAF (the Verilog-A model), Python 3 with numpy, scipy, pytest and matplotlib, GNU make, and **`signoff`**, the sign-off
command. Its last line is the verdict: only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`).

    make sim     # the whole amplifier at typical on the board (pa bench, core extracted): its figures and rows
    make test    # the project's tests: sizing equations and design point, measurement, model parameters, records, datasheet

Further targets: `make signoff` (the whole sign-off, what CI runs), `make layout` (the drawn core into
build/gds/), `make layout-plot`, `make sweep-trim` (all 16 trim codes on transistors at typical into
doc/trim-sweep.md), `make crossings` (each bench once at the crossings beyond the four corners into
doc/crossings.md), `make sweep-stuck` (the stuck carrier's length from 1.25 to 5.25 ns at ff, -40 C with both
passive corners and at the four corners into doc/stuck-sweep.md, about 40 minutes), `make sweep-stuck-ss-cold`
(the same from 3.25 to 6.25 ns at ss, -40 C with both drain supplies into doc/stuck-sweep-ss-cold.md), `make sizing` (regenerates model/sizing_report.md), `make plots`, `make datasheet` (the
datasheet's results section from a finished sign-off run; it starts none), `make model` (the Verilog-A model
compiled by OpenVAF). Records too long for CI, by the model bench at the four corners (a few minutes each):
`make sweep-supply` (drain supply 0.6-1.0 V by gate rail 2.3-2.7 V, four points on transistors at tt),
`make sweep-trim-corners` (all 16 codes), `make spectra` (2nd to 5th harmonics, model and transistors),
`make loss-budget` (where the drain supply's power goes, at tt and the worst corner); `make records` runs all
four. `make spectra-keyed` (about 10 minutes) gives the keyed output's spectra by the envelope model at every
corner and sets its ramp against the ook bench of a finished sign-off run. On transistors: `make feedthrough` (the pa deck at five drain supplies near 0 V at every corner, the gate's
feedthrough as a phasor, into doc/feedthrough.md), `make wake-long` (the wake through the first key-on at tt) and
`make seq-power` (the sequencer's gate netlist by state at every corner). `.ci/run` installs what it uses, builds the netlists, the layout and the model, runs `make test` and
`signoff run` on each configuration.

## What is where

| path | what |
|---|---|
| cells/*.sch | the leaf cells in xschem (buf18, ls25, drv_pre, drv_out, sw, bank, mod, pdrx), sizes explained beside each device |
| cells/autern_pa.spice | the SPICE top; wire loads of the nets between blocks, sized from the floorplan |
| layout/core.tcl, layout/plot.py | the drawn cells: one Magic script that places the kit's devices and wires sw, drv_pre, drv_out, bank, buf18, ls25, pdrx and mod, every size read from the schematics' netlists; the layout picture |
| benches/board.spice | off-chip network, coils (L ‖ C_p ‖ R_p, Q = 30), supplies' bond wires |
| benches/sources.spice | the transistor decks' shared part: the pins (benches/pins.spice), the macro on its board, the switch replica for its threshold |
| benches/trim_code.spice | the committed trim code, used by every bench |
| benches/pa.spice, pd.spice, duty.spice, stuck.spice | ngspice benches: whole amplifier, power-down, conduction duty, carrier stuck high |
| benches/core_sw.spice, core_drv.spice, core_bank.spice | block benches of the drawn cells, each loaded by its next stage |
| benches/trim.py, benches/crossings.py | trim bench (committed code and its neighbours, in parallel); the crossing runs |
| benches/stuck_sweep.spice, benches/stuck_sweep.py | one stuck length a run; the sweep of lengths at six corners, and at ss, -40 C, and their records |
| cells/mod.sch | the drain-supply modulator: 16 thermometer segments, bleeder, the sequencer's supply header |
| cells/pdrx.sch | the PD receiver on VDDL: a Schmitt inverter on PD and a VDDS detector, PD_INT = PD or VDDS not yet up |
| benches/wake.spice, pdrx_dc.spice, seq_resets.py | the wake from power-down with the sequencer's gate netlist behind the header (its flops' reset pins, the gate, the segment gates); the receiver's thresholds; the wake bench's probe on every flop's reset pin |
| rtl/ook_seq.sv, benches/ook_seq_tb.sv, benches/seq.py | the sequencer, its self-checking bench with a reference model and reset test, the seq bench |
| flow/ | the sequencer through the stock OpenROAD flow (run.sh, config.mk, constraint.sdc), its figures, the gate netlist script, the routed power estimate |
| benches/ook.spice, ook_cosim.sv, ook_measure.py | the keyed bench with the sequencer in Icarus through d_cosim, its port map, its envelope figures |
| benches/on_state.spice | the sequencer's on state from pins, for the continuous-wave benches |
| benches/mod_dc.spice, model_mod.spice, seq_power.spice, seq_power.py | the modulator's block runs, the sequencer's power bench |
| benches/feedthrough.py | the gate's feedthrough at a drain supply near 0 V: the pa deck at low supplies, the output's phasor, its record |
| doc/attempts/ | one record a recorded attempt of each row kept out of reach (its run, conditions, figure) |
| benches/datasheet.py | the datasheet's results section (doc/datasheet.md) from build/signoff/, the limits and signoff/pending (`make datasheet`) |
| benches/sw_caps.spice | block run of the switch for the sizing script |
| benches/core_mod.spice, core_buf18.spice, core_ls25.spice, core_pdrx.spice | block benches of the drawn mod, buf18, ls25 and pdrx, each loaded by its next stage |
| model/envelope.py, benches/spectra_keyed.py, mod_codes.spice, spectra_keyed.toml | the envelope model of the keyed stage, its bench and record (`make spectra-keyed`), mod's current at every code |
| model/classe.py | the Class-E equations: closed form for any duty, feedback-capacitance (Miller) correction, conduction loss |
| model/steady_state.py | periodic steady state of the board with an ideal switch and the gate's edge charge; the board and the ideal networks, the L-match, the zero-voltage tune |
| model/sizing.py, sizing_report.md | Class-E sizing (switch block run, design point of width and choke, bank code), its generated report and command line |
| benches/pa_measure.py, benches/plot_pa.py | the pa bench's post script (output power, efficiencies, turn-on voltage, peaks, edges, bank plates) and its waveform plot |
| model/autern_pa.va | the Verilog-A model: switch (channel, junction, C_ds(V), C_gd(V) to the gate input, channel charge), bank at one code as two R-C branches, driver supply power |
| model/params.py | the model's parameters from block runs: channel fit, charge-step capacitances, bank's two branches per code, drive edges, duty and energy |
| benches/model.py, model_sw.spice, model_drive.spice, model_bank.spice, model_pa.spice | the model bench: block runs at the corner, the model on the board beside the transistor pa deck, its 16-code search; with --record, the records |
| benches/runs.py | the command benches' shared runner: deck assembly, one-thread ngspice in its own folder, the pa figures |
| benches/records.py | the records too long for CI (supply sweep, trim sweep at every corner, spectra, loss budget): analysis of the model's runs and their tables and plots in doc/ |
| benches/pins.spice, supplies.spice | the benches' pins (carrier, PD, TRIM) and supplies, shared by the transistor decks and the model's |
| signoff/ | sign-off configurations (autern: the amplifier; autern_core: the drawn blocks), the locked limits, the pending list |
| doc/ | the datasheet, design notes (failures, causes, fixes, attempts), the design-review table (design_review.rst), trim sweep, crossings, the model's records (sweep-supply, sweep-trim-corners, spectra, loss-budget, spectra-keyed), plots |
| tests/ | pytest tests; tests/cases/ holds the project's own test inputs and planted faults (two in circuits, one in the layout) |

## Status

Built: every block of the specification on transistors at every corner, all eight analog blocks drawn by one
layout script and simulated from their extractions, the sizing script with its design point, the Verilog-A
model and its records, on-off keying (modulator, sequencer with its self-checking bench, reset test, flow,
routed power, PD receiver, wake bench, the keyed amplifier with the RTL in the run), the keyed spectra by an
envelope model, five planted faults (buf18's gating, the bank's unit MIM on transistors and in the model, a
switch finger's drain open in the layout, a sequencer reversal that restarts from code 0), the datasheet and
the design-review table.

Open (signoff/pending, each with its figure and reason): the envelope's step when the gate parks (5.7-8.0 %
against 1 %, out of reach after three attempts), the switch's extracted drain capacitance (92-99 fF against
85 fF, out of reach, three drawings), ls25's duty error through the level shifter alone (-11.9 to -18.9 points
against ±2; the chain centres the switch's duty downstream, and the built fix lost the duty's temperature
tracking), the Verilog-A model's own trim search two codes from the committed one (6 against 4) and the model
fault aimed at that row, buf18's logic power over its budget (0.157 mW against 0.10 mW), the pd bench's
window, where the state has not settled while the power-down current reads 197 nA at ff_hot against 200 nA
(170-212 nA at the crossings), and a carrier stuck at ss, -40 C, which takes the drain to 5.09-5.88 V.
Missed stretch row: overall efficiency at tt (39.4 % against 45 %).

CI: `.ci/run` on clean clones with an empty HOME was green each time, both configurations SIGNOFF OPEN with
only pending items failing and every figure equal to the work-tree run's: commit b0c3ab5 on 8 idle cores in
1563 s (spec check 1318 s, faults 167 s), and commit 7a7f402 on 6 cores in 2084 s. Commit b0c3ab5 on 2 cores
(`taskset -c 0,1`, so `nproc` read 2; the other six cores ran the 6-core run for its first 35 minutes) took
5271 s, 88 minutes: spec check 4827 s, faults 315 s, the core's sign-off about two minutes. That is under the
120 minutes allowed on the smallest machine, and the 8-core run is inside CI's 30-minute aim. The longest
runs are the ook bench's four corners (about 11 minutes each on an idle core), then the 60 duty samples and
the stuck bench. The commit after it changes documents only.

Design failures, their fixes and the recorded attempts are in
doc/design-notes.md; the review findings, their fixes and the test or run that covers each are in doc/design_review.rst.
