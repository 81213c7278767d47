# AUTERN — a 0 dBm Class-E power amplifier macro at 400 MHz on SKY130

AUTERN is the output stage of a low-power 400 MHz sensor-node transmitter: a switching (Class-E) power
amplifier macro on SKY130 that delivers about +1 dBm into 50 ohms at typical from 3.2 mW in total, gate drive
included (+0.98 dBm from 3.18 mW at tt with the core drawn and extracted, in the sign-off run of the Results
below), and keys on and off along a shaped ramp of its drain supply. A 1.8 V
carrier enters a CMOS buffer with power-down gating and an on-time limit (a carrier stuck high gives one gate pulse
of 1.8-4.1 ns, then the gate stays low until the carrier falls), a cross-coupled level shifter lifts it to a 2.5 V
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

Every figure below is from transistors in ngspice with the **core drawn and extracted**: sw, drv_pre, drv_out and
bank are simulated from their layouts (layout/core.tcl, Magic, capacitance only); buf18, ls25, mod and pdrx stay
schematic (signoff labels such a mixed run "schematic"). The two model rows compare the Verilog-A model, with its
parameters from block runs on the same cells, with them. From `signoff run signoff/autern.toml` of 2026-12-24
(work tree, 02:05 UTC; the clean-clone CI run named under Status gave the same verdicts), committed trim code 8 at
every corner, the L-match at 275 ohm with Ls 109 nH, the drain supply through the modulator fully on. The corners:
tt (0.8 V drain, 2.5 V gate rail, 1.8 V logic, 27 C), ss_hot (0.7/2.3/1.62 V, 85 C, passives high), ff_hot
(0.9/2.7/1.98 V, 85 C, passives low), fs_cold (slow n, fast p; 0.7/2.7/1.62 V, -40 C, passives low). Margin: the
worst corner's distance to the limit.

| row | limit | tt | ss_hot | ff_hot | fs_cold | status, margin at the worst corner |
|---|---|---|---|---|---|---|
| output power into 50 ohm (dBm) | ≥ -3; ≥ 0 at tt | **1.10** | -1.02 | 2.28 | 0.40 | met; 1.98 dB (ss_hot), 1.10 dB at tt |
| drain efficiency (%) | ≥ 50 | 69.3 | 64.5 | 67.8 | 71.2 | met; 14.5 points (ss_hot) |
| overall efficiency (%) | ≥ 30 | 39.8 | 33.3 | 40.6 | 35.4 | met; 3.3 points (ss_hot) |
| turn-on voltage, % of peak | ≤ 10 | 0.04 | 6.29 | 3.25 | 2.73 | met; 3.71 points (ss_hot) |
| peak drain-source voltage (V) | ≤ 5.0 | 3.24 | 2.48 | 3.82 | 3.05 | met; 1.18 V (ff_hot) |
| peak drain-gate voltage (V) | ≤ 5.0 | 3.23 | 2.47 | 3.81 | 3.05 | met; 1.19 V (ff_hot) |
| total DC power (mW) | ≤ 5 at tt | 3.24 | | | | met; 1.76 mW |
| power-down current, all supplies, sequencer in (nA) | ≤ 200 at ff_hot | 137 | 120 | **147** | 111 | met; 53 nA |
| conduction duty, 30 mismatch samples at tt (%) | 45-55 | 50.8-53.1 | | | | met; 1.9 points |
| trim: committed code against a search at tt (codes) | 0 | 0 | | | | met |
| keyed: output power on the plateau (dBm) | ≥ -3; ≥ 0 at tt | **1.10** | -1.02 | 2.28 | 0.40 | met; 1.98 dB (ss_hot) |
| keyed: peak drain-source voltage over the run (V) | ≤ 5.0 | 2.96 | 2.30 | 3.48 | 2.78 | met; 1.52 V |
| sequencer: mismatches against its reference model | 0 | 0 | | | | met |
| sequencer: unknown outputs after reset | 0 | 0 | | | | met |
| sequencer's flow: routing and antenna violations | 0 | 0 and 0 | | | | met |
| sequencer's flow: setup slack, slow and fast (ns) | ≥ 0 | 9.11 and 11.20 | | | | met |
| sequencer's flow: hold slack, slow and fast (ns) | ≥ 0 | 0.81 and 0.09 | | | | met; the fast Liberty is at 1.95 V, 0.03 V under the logic range's 1.98 V |
| Verilog-A model against transistors, output power (dB) | ≤ 0.5 | 0.04 | 0.11 | 0.04 | 0.01 | met; 0.39 dB (ss_hot) |
| Verilog-A model's own trim search at tt against the committed code (codes) | 0 | 0 | | | | met |
| stretch: overall efficiency at tt (%) | ≥ 45 | 39.8 | | | | missed (three attempts, doc/design-notes.md) |
| stretch: turn-on voltage at tt (% of peak) | ≤ 5 | 0.04 | | | | met |
| stretch: output power at tt (dBm) | ≥ +1 | 1.098 | | | | met; 0.098 dB |

The project's own rows, same run: duty at every corner 52.1 / 51.7 / 54.2 / 52.5 % (45-55 %); with the carrier
stuck high (stuck bench: 1.85, 2, 5 and 20 ns, then released, resumed or followed by PD) the drain peaks at 3.95 /
3.05 / 4.51 / 3.70 V (≤ 5.0 V) and at 4.62 V at ff, -40 C with the high supplies, with one gate pulse per stuck
period at every corner; an off bank bit's bottom plate peaks at 2.94 / 2.39 / 3.20 / 2.53 V over the whole pa run
and 3.42 / 2.80 / 3.64 / 2.95 V in the stuck bench (≤ 5.0 V); the gate stays parked while PD is released with the
carrier idle (under 1 mV), and with VDDL missing while VDDG ramps it peaks at 0.20-0.22 V. The modulator alone
(mod_dc) has 1.51 / 2.76 / 1.21 / 2.50 ohm fully on (≤ 4), rises at every code, bleeds Cmod in 31-42 ns (≤ 125) and
leaks 0.15 uA from VPA in an off bit at ff_hot (≤ 20). The PD receiver (pdrx_dc) switches at 0.54-0.63 VDDL as PD
rises and 0.42-0.48 VDDL as it falls, 127-344 mV of hysteresis (≥ 100 mV; schematic runs of 2026-12-24 after
its fix for the cold crossings, 0.364 VDDL falling at ss, -40 C). The wake bench (the sequencer's gate
netlist behind the header, PD released in 100 ps through 200 ohm) holds every flop's reset pin at 0.033 / 0.038 /
0.038 / 0.031 of VDDS while VDDS rises from 0.3 V to 0.9 VDDL (≤ 0.1; 0.031-0.033 over 5 mismatch samples at tt),
the gate under 1 uV and the segment gates under 1 mV. The keyed bench's own rows: VMOD at the gate's release 0-20 uV
(≤ 5 mV), the modulator's drop 0.44 % of VPA at tt (≤ 1.5 %), VPA's off-bit current 0.14 uA at ff_hot (≤ 20 uA),
and the envelope when the gate parks 6.8 / 8.4 / 6.1 / 7.8 % of the plateau against 1 %, **missed** and out of reach
(signoff/pending, doc/attempts/): the running gate drives the output through the switch's C_gd even with VMOD at
0 V. The sequencer's on-state power, routed design by OpenSTA with the flow's wires at the kit's four Liberty
corners (flow bench), is 0.0216 / 0.0182 / 0.0248 / 0.0276 mW (tt; ss 100 C 1.60 V; ff -40 C 1.95 V; ff 100 C
1.95 V), 0.0285 mW scaled to 1.98 V against 0.03 mW. Crossings kept as rows: ss at -40 C (ss_hot's supplies)
turn-on voltage 3.62 % and duty 48.1-51.8 % over 30 mismatch samples; ff at 85 C with a 0.7 V drain overall
efficiency 32.1 %. Every bench once at the crossings beyond the four corners: doc/crossings.md (`make crossings`).

The keyed mode's power with the sequencer: the logic's power in the keyed mode comes from the seq_power bench
(`make seq-power`, the synthesised gate netlist on the kit's standard-cell SPICE, no clock tree or wires, so it
reads low) and from the flow bench above for the on state; it is not part of the overall-efficiency row, whose
scope is the driver and the level shifter.

The headline's product figure, "+1 dBm from about 2.6 mW", is met in output power (+1.10 dBm) and missed in power
(3.24 mW: the gate rail is about 1.26 mW against the 0.9 mW it would need); the analysis and the three recorded
attempts are in doc/design-notes.md.

![drain and gate at tt](doc/pa_tt.png)

The drain waveform at tt on the board with the 275-ohm match (`make plots`, pa bench, core extracted): the switch
turns on at the bottom of the drain's swing, and the drain peaks at 2.95 V in steady state (3.7 times the 0.8 V
supply; 3.47 V over the whole run).

The drawn core (`make layout-plot`, from the GDS of `make layout`; areas from the core sign-off run): sw 256 um²,
drv_pre 308 um², drv_out 6146 um² (most of it its 9 pF VDDG decoupling MIM), bank 7298 um². Zero DRC errors (the
kit's KLayout deck and Magic's full rules) and an LVS match for all four; the core's own rows on each block alone
(extracted): switch R_on 16.5 ohm at tt (≤ 18), the drawn driver's gate fall 190-316 ps (≤ 350) and rise 363-660 ps
(≤ 700) over the corners, the bank's steps 11.9-18.6 fF (> 0) and at most 3.63 % of the total at code 8 (≤ 4 %).
Open: the switch's drain capacitance, 92-99 fF against the 85 fF first estimate (signoff/pending). The switch's
gate resistance, which a capacitance-only extraction leaves out, is about 23 ohm by hand from the drawn geometry
(fingers contacted at both ends): about 5.5 ps of RC against 254 ps edges.

![the drawn core](doc/layout.png)

**Absolute maximum: the carrier.** IN must idle low. With PD low, IN may rest high for any length: the on-time
limit, a MOS timer in buf18, ends the gate pulse after 1.79 ns (ff_hot) to 4.13 ns (ss_hot), 1.65 ns at ff, -40 C,
and holds the gate low until IN falls (stuck bench, core extracted). Over every stuck length from 1.25 to 5.25 ns
(`make sweep-stuck`, doc/stuck-sweep.md, rerun on 2026-12-24 through the modulator on the 275-ohm board) the
drain peaks at most at 4.51 V at the sign-off corners (ff_hot) and at 4.63 V at ff, -40 C with the high supplies
and low passives, under the 5.0 V limit (doc/datasheet.md, absolute
maxima).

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
passive corners and at the four corners into doc/stuck-sweep.md, about 40 minutes), `make sizing` (regenerates model/sizing_report.md), `make plots`, `make datasheet` (the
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
| benches/stuck_sweep.spice, benches/stuck_sweep.py | one stuck length a run; the sweep of lengths at six corners and its record |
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

Built: the whole circuit on transistors at every corner with sw, drv_pre, drv_out and bank drawn and extracted,
the on-time limit timed by a MOS channel and its stuck-carrier bench and sweep, the sizing script with its design
point, every bench, three planted faults in circuits and layout (buf18's gating, the bank's unit MIM caught on
transistors and by the Verilog-A model, one switch finger's drain open in the layout) and one in the logic (a
reversal that restarts from code 0), the Verilog-A model and its records, the datasheet, and on-off keying: the
modulator, the sequencer with its self-checking bench, reset test, flow, gate netlist and routed power, the PD
receiver with the wake bench, and the keyed amplifier on transistors at every corner with the RTL in the run.
Open (signoff/pending): the envelope's step when the gate parks (6-8 % against 1 %, out of reach after three
attempts), the switch's extracted drain capacitance (out of reach, three drawings), and later work (the keyed
spectra by an envelope model, mod, buf18, ls25 and pdrx drawn, the documents restyled). Missed stretch row: overall
efficiency at tt (39.8 % against 45 %).

CI: `.ci/run` on a clean clone of commit b3a2d5b with an empty HOME (8 cores, two other one-thread runs beside
it) was green in 1357 s: 201 tests passed, the amplifier's spec check took 1157 s and its faults 154 s, and
both configurations ended SIGNOFF OPEN with only their out-of-reach rows failing (ook_park, sw_cdrain). A
work-tree run of the amplifier's sign-off on the same tree took 14.6 minutes and about 84 CPU-minutes. A second clean-clone
run, of commit cf0d45e (records and documents added), on an otherwise idle machine took 1042 s with the same
results (spec check 883 s, faults 116 s).

Design failures, their fixes and the recorded attempts are in
doc/design-notes.md; the review findings, their fixes and the test or run that covers each are in doc/design_review.rst.
