# AUTERN 400 MHz Class-E power amplifier macro, SKY130

## 1. Description

AUTERN is the output stage of a low-power 400 MHz sensor-node transmitter. It is a switching (Class-E) power
amplifier macro on SKY130 that turns a 1.8 V CMOS carrier into about +1 dBm into 50 ohms through an off-chip
choke, series branch and L-match. A CMOS buffer with power-down gating and an on-time limit (buf18) feeds a
cross-coupled level shifter to the 2.5 V gate rail (ls25). A tapered inverter driver in g5v0d10v5 devices
(drv_pre, drv_out) drives one multi-finger g5v0d10v5 switch (sw), and a binary MIM bank with static trim pins
(bank) sets the drain's shunt capacitance. A segmented modulator (mod) between the drain supply and the choke,
stepped by the sequencer ook_seq, keys the output on and off along a shaped ramp. One PD receiver (pdrx) takes
every block in and out of power-down.

At tt the amplifier gives +1.10 dBm into 50 ohms from 3.24 mW in total, gate drive included, which is 39.8 %
overall and 69.3 % drain efficiency, and every row holds at the four sign-off corners. The stretch aim of 45 %
overall efficiency at tt is missed. Section 5 names the runs that give these figures.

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
     (on VDDS, behind mod's header)                                                      Cm 2.9 pF
  PD ─►[pdrx]─► PD_INT = PD or VDDS not yet up (on VDDL): to buf18, mod, ook_seq's reset
```

## 2. Pins

The macro's pins are listed in the table below. The sequencer's own pins are in section 8.

| pin | direction | level | function |
|---|---|---|---|
| IN | input | 1.8 V CMOS | 400 MHz carrier, 50 % duty. It must idle low, because an idle-low IN parks the switch gate low. |
| PD | input | 1.8 V CMOS | 1 = power-down. The header turns VDDS off, and PD_INT parks the gate and turns the modulator off. |
| PD_INT | output | 1.8 V CMOS | PD, or VDDS not yet up. It drives the sequencer's PD input. |
| PDG | input | 1.8 V CMOS | 1 = gate parked, from the sequencer |
| VPA | supply | 0.7-0.9 V | drain supply into the modulator |
| VMOD | analog | 0 to VPA | modulated drain supply to the off-chip choke and Cmod |
| SEG15..SEG0 | input | 1.8 V CMOS | modulator segments, thermometer code from the sequencer, SEG0 first |
| BLEED | input | 1.8 V CMOS | 1 = the bleeder empties Cmod |
| TRIM3..TRIM0 | input | static, 1.8 V CMOS | shunt-bank code, binary, TRIM3 the most significant. The committed code is 8. |
| DRAIN | analog | up to the peaks of section 5 | switch drain and pad |
| VDDL | supply | 1.8 V | logic, the PD receiver and the bank's off-bit bias |
| VDDG | supply | 2.5 V | gate rail of ls25, drv_pre and drv_out |
| VDDS | supply | switched 1.8 V | the sequencer's supply, from VDDL through mod's header |
| VSS | ground | 0 V | ground and substrate |

The benches drive the pins as a board would (benches/pins.spice). The carrier has 100 ps edges through
100 ohm, PD has 1 ns edges, the TRIM pins are driven through 10 kohm, and VDDL and VDDG arrive through 1 nH and
0.2 ohm of bond wire and package.

## 3. Operating conditions

The macro is specified over the ranges in the table below.

| quantity | min | typ | max |
|---|---|---|---|
| drain supply VPA | 0.7 V | 0.8 V | 0.9 V |
| gate rail VDDG | 2.3 V | 2.5 V | 2.7 V |
| logic supply VDDL | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| carrier frequency | | 400 MHz | |
| sequencer clock CLK | | | 64 MHz |

The four sign-off corners combine the ends of these ranges, and section 5 gives each corner's values. The
crossings beyond the four corners were run once outside CI (`make crossings`, record *Crossing runs*).

## 4. Absolute maximum ratings

The switch's drain-source and drain-gate voltage must stay at or below 5.0 V, the limit to which the sign-off
holds the g5v0d10v5 switch. The rows vds_peak and vdg_peak read it over the whole pa run with wake-up and
power-down, and the off bank bits' bottom plates are held to the same 5.0 V (rows bp_off_peak and
stuck_bp_peak).

The carrier must idle low. With PD low, IN may rest high for any length, because the on-time limit in buf18 ends
the gate pulse and holds the gate low until IN falls (one gate pulse per stuck period, row stuck_pulses). That
pulse lasts 1.79 ns at ff_hot to 4.13 ns at ss_hot. Over every stuck length from 1.25 to 5.25 ns in 0.1 ns
steps, each followed by the carrier resuming, the drain peaks at most at 4.51 V at the sign-off corners and at
4.63 V at ff, -40 C with the high supplies and low passives (`make sweep-stuck` of 2026-12-24, record
*Stuck-carrier sweep*, core extracted). The stuck bench keeps the worst length, 1.85 ns.

No run stresses the supplies beyond their operating ranges, so no maxima are given for them.

## 5. Electrical characteristics

The tables below are generated from the sign-off runs and hold every row at every corner. A row's status is
met with its margin at the worst corner, missed, or pending with the reason that the project's open list gives.
A stretch row is printed and gates nothing. The view column says whether a figure comes from the schematic or
from extracted layouts.

<!-- results: generated by benches/datasheet.py (make datasheet); do not edit by hand -->
not generated yet
<!-- end of results -->

## 6. Typical curves

The drain and gate at tt over the last three carrier cycles are shown below (`make plots`, pa bench, core
extracted). The switch turns on at the bottom of the drain's swing, and the drain peaks at 2.95 V in steady
state, 3.7 times the 0.8 V supply.

![drain and gate at tt](pa_tt.png)

The records below come from the Verilog-A model of section 11 unless marked otherwise.

- Supply sweep: [record](sweep-supply.md), ![supply sweep](sweep-supply.png)
- Trim sweep at every corner: [record](sweep-trim-corners.md), ![trim sweep at every corner](sweep-trim-corners.png)
- Harmonic spectra: [record](spectra.md), ![spectra](spectra.png)
- Loss budget (conduction, discharge, driver and coil losses): [record](loss-budget.md), ![loss budget](loss-budget.png)
- Trim sweep at tt on transistors, all 16 codes, core extracted: [record](trim-sweep.md)

The second harmonic at the output is -25.2 to -26.8 dBc over the corners and the third -57.1 to -60.2 dBc
(model over 100 cycles, `make spectra` of 2026-12-23, the transistors within 0.4 dB over the pa window). No row
of the specification bounds the harmonics. A board that must meet a spurious-emission limit needs a harmonic
filter after the L-match, which is not part of the macro and was not simulated.

## 7. Trim

One trim code, chosen at typical, serves every corner. The trim bench (benches/trim.py) runs the pa deck on
transistors at tt at the committed code and its two neighbours and takes the code with the least turn-on
voltage. The committed code is 8 (benches/trim_code.spice, used by every bench and the model). In the 16-code
sweep at tt (`make sweep-trim`, core extracted) code 8 gives the least turn-on voltage, 0.05 % of peak, against
0.50 % at code 7 and 0.75 % at code 9. The rows trim_at_typical (the search on transistors) and model_trim_code
(the model's own 16-code search) both read 0 codes from the committed one.

## 8. On-off keying

### 8.1 Operation

The output amplitude of a Class-E stage follows its drain supply, so the macro keys on the supply. The
modulator mod steps VMOD, the choke's supply end, from 0 V to the full supply and back along a shaped curve,
and the sequencer ook_seq sets its 16 thermometer segments from the data bit. The carrier keeps running into IN,
and the gate is parked only while the supply is down, so an off bit draws no gate-rail power. DATA held high is
the continuous-wave mode of every other section.

The sequencer's pins are listed in the table below. ook_seq is synthesised to sky130_fd_sc_hd by the stock
OpenROAD flow and runs on VDDS behind mod's header.

| pin | direction | function |
|---|---|---|
| CLK | input | sequencer clock, up to 64 MHz |
| PD | input | asynchronous reset, from the macro's PD_INT, released through a two-flop synchroniser |
| DATA | input | data bit, through a two-flop synchroniser. High keys the output on. |
| RAMP1..RAMP0 | input | ramp length, 2^RAMP clocks a code step |
| SEG15..SEG0 | output | modulator segments, thermometer code |
| PDG | output | 1 = gate parked |
| BLEED | output | 1 = bleeder on |

The sequencer moves through the states in the table below. The direction of every step is taken from the
synchronised DATA of that clock.

| state | PDG | BLEED | code | leaves when |
|---|---|---|---|---|
| power-down (PD high) | 1 | 0 | 0 | PD falls, and two clocks later to hold-off |
| hold-off | 1 | 1 | 0 | 8 clocks have passed and DATA is high, to key |
| key | 0 | 0 | 0 | one clock later, to ramp up |
| ramp up | 0 | 0 | +1 every 2^RAMP clocks | code 16 to on, or DATA low to ramp down |
| on | 0 | 0 | 16 | DATA low, to ramp down |
| ramp down | 0 | 0 | -1 every 2^RAMP clocks | code 0 to settle, or DATA high to ramp up |
| settle | 0 | 0 | 0 | 8 clocks to hold-off, or DATA high to ramp up |

A ramp is 16 code steps. The table below gives its length at the two usual clocks.

| RAMP | clocks a step | ramp at 64 MHz | ramp at 16 MHz |
|---|---|---|---|
| 0 | 1 | 0.25 us | 1 us |
| 1 | 2 | 0.5 us | 2 us |
| 2 | 4 | 1 us | 4 us |
| 3 | 8 | 2 us | 8 us |

### 8.2 Keyed figures

The keyed rows of section 5 come from the ook bench, the macro on its board with ook_seq in the same run (Icarus
through d_cosim), CLK 64 MHz, RAMP = 0. KEYED_FIGURES

### 8.3 Power in the keyed mode

The sequencer's own power comes from two benches. The seq_power bench (`make seq-power` of 2026-12-24) runs
the synthesised gate netlist on the kit's standard-cell SPICE models at 64 MHz with RAMP = 0 and DATA high.
It has no clock tree and no wires, so it reads low. The flow bench gives the routed design's on-state power
by OpenSTA with the flow's parasitics, and the row seq_power_on reads its highest corner scaled to 1.98 V. The
table below gives the first bench's figures in mW.

| state | tt | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|
| on, seq_power bench | 0.0045 | 0.0036 | 0.0065 | 0.0036 |
| ramp, seq_power bench | 0.0306 | 0.0240 | 0.0432 | 0.0238 |
| clock running with PD high and VDDS held up, seq_power bench | 0.0102 | 0.0081 | 0.0142 | 0.0081 |

The routed design's on-state power by OpenSTA is 0.0216 mW with the tt Liberty, 0.0182 mW at ss, 100 C,
1.60 V, 0.0248 mW at ff, -40 C, 1.95 V and 0.0276 mW at ff, 100 C, 1.95 V (flow bench of the sign-off run in
section 5). The kit has no Liberty for the fs process or for 1.98 V, hence the scaling. In the product the header
turns VDDS off in power-down, so the third line is an upper bound that only a held-up VDDS would draw. During
a ramp the sequencer adds about 0.03 mW to the amplifier's 3.2 mW, and in the on state about 0.02 mW. Neither
figure is part of the overall-efficiency row, whose scope is the amplifier with its driver and level shifter.

### 8.4 Spectra

The keyed output's spectrum comes from an envelope model of the keyed stage (model/envelope.py, `make
spectra-keyed` of 2026-12-24, record *Keyed output spectra*). The model takes each code's modulator current
from a block run of mod, the stage's input current and Class-E output against its supply from the Verilog-A
model, and the gate's feedthrough from pa runs at a 1 mV drain supply on transistors, all at the same corner.
Its rise and fall agree with the ook bench's within 4.1 % at every corner, and so do its steps at the release
and the park.

The spectra at tt for 256 bits of PRBS-9 at 100 kbit/s are compared in the table below. The channels are
1 MHz wide at 1 MHz (adjacent) and 2 MHz (alternate) spacing, against the centre channel, and hard keying
switches the supply in one step.

| keying | 99 % bandwidth | adjacent channel | alternate channel |
|---|---|---|---|
| hard keying | 1089 kHz | -24.4 dB | -31.4 dB |
| RAMP 0, CLK 64 MHz | 852 kHz | -24.8 dB | -33.2 dB |
| RAMP 1, CLK 64 MHz | 690 kHz | -25.9 dB | -38.8 dB |
| RAMP 2, CLK 64 MHz | 515 kHz | -29.5 dB | -53.9 dB |
| RAMP 3, CLK 64 MHz | 344 kHz | -40.1 dB | -53.6 dB |

The -20 dBc bandwidth is set by the bit rate (about 230 kHz at 100 kbit/s) and hardly moves with the ramp.
The gate's feedthrough steps of about 7 % at the release and the park cost about 2 dB in the adjacent channel
and 6 dB in the alternate one at RAMP 3. The corners move the adjacent-channel figure by at most 3.3 dB. The
record holds every corner at 50, 100, 250 and 500 kbit/s and the 16 MHz clock.

![keyed spectra at tt](spectra-keyed.png)

## 9. Power-down and wake

PD high, or an idle-low IN with PD low, parks the switch gate low. The receiver pdrx on VDDL makes PD_INT, which
is PD or VDDS not yet up. buf18 gates the carrier with it, mod's segments and bleeder take it, and the
sequencer's reset takes it, so every block leaves power-down at one threshold after VDDS is up. The on-time
limit draws only leakage while PD is high. The pd bench holds PD high with the carrier toggling and CLK running
and counts every supply (row ipd). The wake bench releases PD with a fast edge and reads the sequencer's reset
pins while VDDS rises (rows wake_reset_held, wake_gate_parked and wake_segments_off). The pdrx_dc bench sweeps
PD up and down (rows pdrx_hysteresis, pdrx_rise_threshold and pdrx_fall_threshold). Section 5 gives their
figures.

## 10. Layout

Every analog block is drawn by one Magic script (layout/core.tcl) that places the kit's own device generators
and wires them, reading every device size from the schematic's netlist. The blocks are separate leaf layouts,
and the nets between them are wire estimates in the top level, sized from the floorplan. Each block passes the
kit's KLayout DRC deck and Magic's full rules with zero errors and matches its schematic in LVS (Netgen). The
areas in the table below come from the LVS check of the core sign-off run named in section 5.

| block | area (um²) | drawn as |
|---|---|---|
AREAS

The amplifier's configuration simulates every block from its layout, extracted with capacitance only. The
core configuration extracts mod with wire resistance too, because its VPA and VMOD buses carry the drain
current. Each block's own row in section 5.2 runs it alone on its extracted netlist, loaded by its next stage.

![the drawn blocks](layout.png)

## 11. Behavioural model

model/autern_pa.va is a Verilog-A model of the parts that set the amplifier's figures. OpenVAF compiles it
(`make model`), and the sign-off configuration loads it into every run. Its modules are listed below.

- `autern_switch(d, g, s)` models the switch's channel, drain-body junction, output capacitance, feedback
  capacitance (Choi and Long, *The Effect of Transistor Feedback Capacitance in Class-E Power Amplifiers*,
  section II.B) and channel charge.
- `autern_bank(d, s)` models the bank at one code as two series R-C branches fitted at 400 MHz and its
  harmonics.
- `autern_drive(vddg, vddl, vss)` models the driver's and buffer's supply power as energy per carrier cycle.

The model bench (benches/model.py) extracts the parameters at each corner from block runs on the same cells as
the transistor benches and runs the model on the same board. The row model_agreement holds the model within
0.5 dB of the transistors on output power at every corner. The supply and trim sweeps, the harmonic spectra and
the loss budget of section 6 are made with it, and so is the envelope model of the keyed spectra.

## 12. Limits of what was simulated

- ngspice has no periodic steady-state or periodic noise analysis, and its devices are silent in a transient,
  so no noise figure is given.
- The extraction is capacitance only. The switch's gate resistance is about 23 ohm, estimated from the drawn
  geometry with every finger contacted at both ends. That is about 5.5 ps of RC against a 245 ps gate fall at
  tt, and it is not simulated.
- The board's parts are ideal except the coils, each with a Q of 30 at 400 MHz and 120 fF of self-capacitance.
  A coil's DC resistance is left out.
- The nets between the drawn blocks are wire estimates sized from the floorplan. The blocks are separate leaf
  layouts, and no top-level layout joins them.
