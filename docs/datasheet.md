# AUTERN datasheet — 0 dBm Class-E power amplifier macro, 400 MHz, SKY130

AUTERN is the output stage of a low-power 400 MHz sensor-node transmitter: a switching (Class-E) power
amplifier macro on SKY130 that turns a 1.8 V CMOS carrier into about 0 dBm into 50 ohms through an off-chip
choke, series branch and L-match. A CMOS buffer with power-down gating and an on-time limit (buf18) feeds a
cross-coupled level shifter to the 2.5 V gate rail (ls25), a tapered inverter driver in g5v0d10v5 devices
(drv_pre, drv_out) drives one multi-finger g5v0d10v5 switch (sw), and a binary MIM bank with static trim pins
(bank) sets the drain's shunt capacitance. The switch, the driver's two stages and the bank are drawn
(layout/core.tcl) and every figure of the results below is simulated with them extracted; buf18 and ls25
are simulated from their schematics.

```
  on chip: the macro autern_pa                                         off chip (benches/board.spice)
          VDDL 1.8 V         VDDG 2.5 V                                        VDD_PA 0.7-0.9 V
  IN ──►[buf18]─A,AB─►[ls25]─Y─►[drv_pre]─►[drv_out]─G─┐                            │
  PD ──►  (PD or an idle-low IN parks G low)            │                      Lch 240 nH (choke)
                                                  D ┌───┴───┐                        │
  TRIM[3:0] ─►[bank]────────────────────────────────┤  sw   ├──── DRAIN ──┬── 100 fF pad, ESD, package
              MIM + g5v0d10v5 switches              └───┬───┘             │
                                                        VSS               └─ Ls ─ Cs ─ M ─┬─ Lm ─ OUT ── 50 ohm
                                                                           111 nH  10 pF   │  42.7 nH
                                                                                          Cm 2.9 pF
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| IN | input | 1.8 V CMOS (0 to VDDL) | the 400 MHz carrier, 50 % duty; **must idle low**: an idle-low IN parks the switch gate low |
| PD | input | 1.8 V CMOS | 1 = power-down: the switch gate is parked low |
| TRIM3..TRIM0 | input | static, 1.8 V CMOS | shunt-bank code, binary, TRIM3 the most significant; committed code 8 (TRIM3 high, the others low) |
| DRAIN | analog | 0 to the peaks in the results | the switch's drain and the pad; the drain supply reaches it through the off-chip choke |
| VDDL | supply | 1.8 V | logic: buf18; the bank's off-bit bias (bottom plates held near 1.0-1.3 V, leakage only) |
| VDDG | supply | 2.5 V | gate rail: ls25, drv_pre, drv_out |
| VSS | ground | 0 V | ground and substrate |

The benches drive the pins as a board would (benches/pins.spice): the carrier with 100 ps edges through
100 ohm, PD with 1 ns edges and the TRIM pins through 10 kohm, VDDL and VDDG through 1 nH and 0.2 ohm of bond
wire and package.

## Operating conditions

| quantity | min | typ | max |
|---|---|---|---|
| drain supply VDD_PA, through the choke | 0.7 V | 0.8 V | 0.9 V |
| gate rail VDDG | 2.3 V | 2.5 V | 2.7 V |
| logic supply VDDL | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| carrier frequency | | 400 MHz | |

The sign-off corners combine these ends (the corner line of each run below gives them); the crossings beyond
the four corners are in *Crossing runs*.

## Absolute maxima

- **Switch drain-source and drain-gate voltage: 5.0 V**, the limit the sign-off holds the g5v0d10v5 switch to
  (rows `vds_peak` and `vdg_peak` over the whole pa run with wake-up and power-down; the off bank bits'
  bottom plates to the same 5.0 V, rows `bp_off_peak` and `stuck_bp_peak`).
- **The carrier must idle low.** With PD low, IN may rest high for any length: the on-time limit in buf18 ends
  the gate pulse and holds the gate low until IN falls, one gate pulse per stuck period (row `stuck_pulses`).
  That pulse lasts 2.8 ns at ff_hot to 4.8 ns at ss_hot (5.3 ns at ss, -40 C; 1.3 ns in normal running): stuck
  bench on the schematic, with a fixed 180 fF standing in for the bank (*AUTERN design notes*, section "Gate
  drive for the 160 um switch", on-time limit). The drain's peak with a stuck carrier was 4.64 V at ff_hot
  in the sign-off run of 2026-12-23 (stuck bench at the four corners, core extracted; row `stuck_vds_peak`,
  this run's figure in the results), and 4.97 V at ff, -40 C with the high supplies (0.9 / 2.7 / 1.98 V) in
  the crossing runs of `make crossings` on the extracted core (*Crossing runs*, crossing ff_cold): 0.03 V
  under the 5.0 V limit. A stuck length just under the limit's bound, followed by the carrier resuming, gave
  4.89 V at ff, -40 C on the schematic in a sweep of stuck lengths that no bench keeps (*AUTERN design
  notes*, same section); no row holds that case yet.
- Maxima of the supplies beyond the operating ranges: not yet given (no run stresses them).

## Results

The generated section below is the whole table of the sign-off rows, every row at every corner, from
`signoff run signoff/autern.toml` (the amplifier on its board) and `signoff run signoff/autern_core.toml`
(each drawn block alone on its extracted netlist). Status: met with the margin at the worst corner, missed,
or pending with the reason that the project's open list gives. A stretch row is printed and gates nothing.

<!-- results: generated by benches/datasheet.py (make datasheet); do not edit by hand -->
not generated yet: run make datasheet after a sign-off run
<!-- end of results -->

## Curves

- **Drain and gate at tt**, last three carrier cycles: `make plots` (pa bench at tt, core extracted). The
  switch turns on at the bottom of the drain's swing; the drain peaks at 2.95 V in steady state (3.7 times the
  0.8 V supply) in the run of that plot.

  ![drain and gate at tt](pa_tt.png)

- **Supply sweep** (behavioural model): [record](sweep-supply.md), ![supply sweep](sweep-supply.png)
- **Trim sweep at every corner** (behavioural model): [record](sweep-trim-corners.md),
  ![trim sweep at every corner](sweep-trim-corners.png)
- **Harmonic spectra** (behavioural model): [record](spectra.md), ![spectra](spectra.png)
- **Loss budget**: conduction, discharge, driver and coil losses (behavioural model):
  [record](loss-budget.md), ![loss budget](loss-budget.png)
- **Trim sweep at tt on transistors**, all 16 codes (core extracted): [*Trim sweep at tt, all 16 codes*](trim-sweep.md)
- **The drawn core**: sw, drv_pre, drv_out and bank from their GDS (`make layout`, `make layout-plot`).

  ![the drawn core](layout.png)

## Trim

One trim code, chosen at typical, serves every corner. The trim bench (benches/trim.py) runs the pa deck on
transistors at tt at the committed code and its two neighbours and takes the code with the least turn-on
voltage |v_on|; `make sweep-trim` runs all 16 codes. The committed code is 8 (benches/trim_code.spice, used by
every bench and the model). In the 16-code sweep at tt on the extracted core (*Trim sweep at tt, all 16
codes*) code 8 gives the least |v_on|, 0.28 % of peak, against 0.88 % at code 7 and 0.53 % at code 9. Rows:
`trim_at_typical` (the search on transistors) and `model_trim_code` (the model's own 16-code search), both
0 codes from the committed one (figures in the results).

## Power-down

PD high, or an idle-low IN with PD low, parks the switch gate low: buf18 gates the carrier NAND-wise with a
static inverted PD, and its on-time limit draws only leakage while PD is high. Rows: `ipd` (power-down
current of all supplies with the carrier still toggling, at most 200 nA at ff_hot; `ipd_corners` prints it at
every corner, where figures a few nA below zero are the integration's noise about zero), `gate_parked_idle`
(gate at most 0.1 V while PD is released and the carrier idles) and `gate_parked_vddl_off` (gate at most
0.5 V while VDDG ramps with VDDL missing). Their figures are in the results.

## The behavioural model

model/autern_pa.va is a Verilog-A model of the amplifier's parts that set its figures, compiled by OpenVAF
with `make model` to build/osdi/autern_pa.osdi, which the sign-off configuration loads into every run. Its
modules:

- `autern_switch(d, g, s)`: the switch's channel, drain-body junction, output capacitance, feedback
  capacitance (Choi and Long, *The Effect of Transistor Feedback Capacitance in Class-E Power Amplifiers*,
  section II.B) and channel charge;
- `autern_bank(d, s)`: the bank at one code, its series capacitance and resistance;
- `autern_drive(vddg, vddl, vss)`: the driver's and buffer's supply power, energy per carrier cycle.

The model bench benches/model.py extracts its parameters at each corner from block runs on the same cells as
the transistor benches (benches/model_sw.spice, model_drive.spice, model_bank.spice; model/params.py), and
runs the model on the same board in benches/model_pa.spice, with the gate as a source built from the drive
run's measured edges and duty. To run it at one corner:

    make netlists layout model
    signoff sim signoff/autern.toml model --corner tt

It prints the model's figures beside the transistors' output power. Row `model_agreement`: the model within
0.5 dB of the transistors on output power at the same corner, at every corner (figures in the results). The
supply and trim sweeps, the spectra and the loss budget above are made with it.

## Limits of what was simulated

- ngspice has no periodic steady-state or periodic noise analysis, and its devices are silent in a transient.
  A noise figure would be an estimate from .noise and would say so; none is given.
- The extraction is capacitance only. The switch's gate resistance is about 23 ohm, estimated from the drawn
  geometry (fingers contacted at both ends): about 5.5 ps of RC against a 245 ps gate fall at tt (*AUTERN
  design-review table*, finding L5, on the extracted core). It is not simulated.
- buf18 and ls25 are simulated from their schematics with estimated wire loads; they are not drawn.
- The board's parts are ideal except the coils, each with its Q of 30 at 400 MHz and 120 fF of
  self-capacitance (benches/board.spice); a coil's DC resistance is left out.
- The macro has no synthesised logic: PD and the trim pins act at transistor level, so no OpenROAD flow is
  built. On-off keying, with its ramp sequencer, is later work and would bring one.
