# AUTERN — a 0 dBm Class-E power amplifier macro at 400 MHz on SKY130

AUTERN is the output stage of a low-power 400 MHz sensor-node transmitter: a switching (Class-E) power
amplifier macro on SKY130 that delivers 0 dBm and more into 50 ohms at typical from under 3 mW in total, gate
drive included (0.49 dBm from 2.89 mW at tt, schematic, in the sign-off run of the Results below). A 1.8 V carrier enters a CMOS buffer with power-down gating and an on-time limit (a carrier stuck high gives
one gate pulse of at most a few nanoseconds, then the gate stays low until the carrier falls), a cross-coupled level shifter lifts it
to a 2.5 V gate rail, a tapered inverter driver in g5v0d10v5 devices drives a single multi-finger g5v0d10v5 switch,
and a binary MIM bank with static trim pins sets the drain's shunt capacitance. The choke, the series branch and
the L-match to 50 ohms are off-chip chip inductors (Q = 30). The elements are sized with the Class-E equations
corrected for the switch's feedback capacitance (Choi and Long, *The Effect of Transistor Feedback Capacitance in
Class-E Power Amplifiers*, section II) and a numerical steady state of the real board (model/sizing.py).

```
  on chip: the macro autern_pa                                         off chip (benches/board.spice)
          VDDL 1.8 V         VDDG 2.5 V                                        VDD_PA 0.7-0.9 V
  IN ──►[buf18]─A,AB─►[ls25]─Y─►[drv_pre]─►[drv_out]─G─┐                            │
  PD ──►  (PD or an idle-low IN parks G low)            │                      Lch 420 nH (choke)
                                                  D ┌───┴───┐                        │
  TRIM[3:0] ─►[bank]────────────────────────────────┤  sw   ├──── DRAIN ──┬── 100 fF pad, ESD, package
              MIM + g5v0d10v5 switches              └───┬───┘             │
                                                        VSS               └─ Ls ─ Cs ─ M ─┬─ Lm ─ OUT ── 50 ohm
                                                                                          Cm
```

Macro ports: `IN` (carrier, 1.8 V CMOS, must idle low), `PD` (1 = power down), `TRIM3..TRIM0` (static, 1.8 V),
`DRAIN` (switch drain and pad), `VDDL` 1.8 V, `VDDG` 2.5 V, `VSS` (ground and substrate). Supplies: drain
0.7-0.9 V through the choke, gate rail 2.3-2.7 V, logic 1.62-1.98 V; -40 to 85 C.

## Results

Every figure below is from transistors in ngspice, **schematic** view (no layout is drawn yet), from
`signoff run signoff/autern.toml` on 2026-12-23 with the committed trim code 8 for every corner. The corners:
tt (0.8 V drain, 2.5 V gate rail, 1.8 V logic, 27 C), ss_hot (0.7/2.3/1.62 V, 85 C), ff_hot (0.9/2.7/1.98 V,
85 C), fs_cold (slow n, fast p; 0.7/2.7/1.62 V, -40 C).

| row | limit | tt | ss_hot | ff_hot | fs_cold | status |
|---|---|---|---|---|---|---|
| output power into 50 ohm (dBm) | ≥ -3; ≥ 0 at tt | **0.49** | -1.53 | 1.66 | -0.27 | met |
| drain efficiency (%) | ≥ 50 | 73.1 | 68.6 | 72.2 | 74.7 | met |
| overall efficiency (%) | ≥ 30 | 38.8 | 32.9 | 39.8 | 33.6 | met |
| turn-on voltage, % of peak | ≤ 10 | 0.32 | 6.63 | 3.19 | 1.28 | met |
| peak drain-source voltage (V) | ≤ 5.0 | 3.38 | 2.65 | 3.96 | 3.16 | met |
| peak drain-gate voltage (V) | ≤ 5.0 | 3.38 | 2.64 | 3.95 | 3.15 | met |
| total DC power (mW) | ≤ 5 at tt | 2.89 | 2.14 | 3.68 | 2.79 | met |
| power-down current, all supplies (nA) | ≤ 200 at ff_hot | 1.0 | 0.8 | **15.3** | 2.8 | met |
| conduction duty, 30 mismatch samples at tt (%) | 45-55 | 50.4-52.4 | | | | met |
| trim: committed code against a search at tt (codes) | 0 | 0 | | | | met |
| model against transistors, output power (dB) | ≤ 0.5 | | | | | pending: no model yet |
| stretch: overall efficiency at tt (%) | ≥ 45 | 38.8 | | | | missed |
| stretch: turn-on voltage at tt (% of peak) | ≤ 5 | 0.32 | | | | met |
| stretch: output power at tt (dBm) | ≥ +1 | 0.49 | | | | missed |

Supporting figures of the same run (pa bench): drain supply 1.53 / 1.03 / 2.03 / 1.26 mW, gate rail
1.28 / 1.05 / 1.55 / 1.47 mW, logic 0.08 / 0.07 / 0.10 / 0.06 mW; conduction duty at the switch's own threshold
51.3 / 50.3 / 53.9 / 49.2 %; gate rise (10-90 %) 510 / 673 / 479 / 373 ps and fall 233 / 312 / 242 / 180 ps
(tt / ss_hot / ff_hot / fs_cold). The project's own rows: the gate stays parked while PD is released with the
carrier idle (nV), and with VDDL missing while VDDG ramps it peaks at 0.16-0.20 V, below every corner's threshold.

![drain and gate at tt](docs/pa_tt.png)

The drain waveform at tt (`make plots`, pa bench, schematic): the switch turns on at the bottom of the drain's
swing, and the drain peaks at 3.0 V in steady state (3.8 times the 0.8 V supply; 3.4 V during start-up).

## Using it

Tools this project needs, all on the machine image: ngspice 45, xschem, the SKY130 kit (sky130A) under
`$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, GNU make, and **`signoff`**, the sign-off
command. Its last line is the verdict: only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`).

    make sim     # the whole amplifier at typical on the board (pa bench, schematic): its figures and rows
    make test    # the project's tests: sizing equations, measurement code, netlists

Further targets: `make signoff` (the whole sign-off, what CI runs), `make sweep-trim` (all 16 trim codes on
transistors at typical into docs/trim-sweep.md), `make sizing` (regenerates model/sizing_report.md), `make plots`.
`.ci/run` installs what it uses, builds the netlists, runs `make test` and `signoff run` on each configuration.

## What is where

| path | what |
|---|---|
| cells/*.sch | the leaf cells in xschem (buf18, ls25, drv_pre, drv_out, sw, bank), sizes explained beside each device |
| cells/autern_pa.spice | the SPICE top with estimated wire loads |
| benches/board.spice | off-chip network, coils (L ‖ C_p ‖ R_p, Q = 30), supplies' bond wires |
| benches/trim_code.spice | the committed trim code, used by every bench |
| benches/pa.spice, pd.spice, duty.spice, stuck.spice | ngspice benches: whole amplifier, power-down, conduction duty, carrier stuck high |
| benches/trim.py | trim bench: committed code and its neighbours on transistors, in parallel |
| benches/sw_caps.spice | block run of the switch for the sizing script |
| model/sizing.py, sizing_report.md | Class-E sizing (closed form, feedback-capacitance correction, board steady state with the gate's edge charge) and its generated report |
| model/measure.py | the pa bench's measurement: output power, efficiencies, turn-on voltage, peaks, edges |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| docs/ | design notes (failures, causes, fixes), the design-review table, plots |
| tests/ | pytest tests; tests/cases/ holds the project's own test inputs and planted faults |

## Status

Built: the whole circuit on transistors at every corner (schematic), the sizing script, every bench, two planted
circuit faults. Open (signoff/pending): the drawn and extracted core (sw, drv_out, bank), the Verilog-A model and
its agreement row, the datasheet, the layout fault, on-off keying. Design failures and their fixes are in
docs/design-notes.md; the review findings and the run that answers each are in docs/review.md.
