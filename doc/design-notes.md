# AUTERN design notes

Each design failure met so far: what went wrong, its cause, and the fix. Figures name the run that made
them and say whether they come from the sizing model, the schematic or the extracted core (sw, drv_pre,
drv_out and bank drawn by layout/core.tcl, capacitance-only extraction; buf18 and ls25 stay schematic).

## Sizing (model/sizing.py)

- **Switch width 170 um missed the conduction budget.** Cause: the measured R_on·W at tt is 2.81 kohm·um
  (benches/sw_caps.spice, V_GS 2.5 V, V_DS 20 mV), not 2.7, and the finite choke raises the switch's current
  peak; at 170 um (16.5 ohm) the board steady state gives 8.2 % of drain power against 8 %. Fix: the script steps
  W on a 10 um grid until the board steady state meets 8 %: W = 180 um, nf = 10, R_on 15.6 ohm, 7.8 %.
- **The infinite-choke shunt capacitance (258 fF) is far off the board's.** Cause: the 560 nH choke with its
  120 fF self-capacitance is 2.4 kohm inductive at 400 MHz, and Ls's own 120 fF bridges the drain; the numerical
  steady state needs 359.5 fF of on-chip shunt for zero voltage and slope at turn-on. Fix: the bank is sized from
  the steady state (nominal 158 fF at code 8), not from 0.1836/(ωR_L).
- **The switch loads the drain with 91 fF**, over the 60-85 fF first estimate. Cause: C_gd of the g5v0d10v5
  device (0.29 fF/um off) is 2.5 times its C_ds (0.12 fF/um), so the Miller weight acts on the larger part. Fix:
  none needed; the bank takes the difference, and the total still leaves 49 fF at code 0.
- **The first energy integrals disagreed with the supply power by 1.4 %** in a test network. Cause: powers were
  trapezoid sums over the samples, which miss the fast discharge of the drain through R_on at turn-on. Fix: exact
  integrals per step (Kronecker form of the matrix exponential); the balance now closes to 1e-6.
- **Output power at 0.8 V is +0.41 dBm (sizing model), not +1 dBm**, with the load sized for 1.0 mW at 0.7 V.
  Cause: coils take 12.6 % (Ls 5.7, Lm 5.9, choke 1.0) and conduction 7.8 % of the drain power in the ideal-switch
  steady state. Not fixed: the +1 dBm row is a stretch row; the load stays near 283 ohm as specified.

- **The ideal-switch steady state put the shunt optimum 45-60 fF (3-6 codes) above the transistors'** (tt,
  420 nH choke). Cause: it switched instantly at D = 0.5 and weighted C_gd with Choi and Long's Miller factor
  (their equation 9), which assumes a sinusoidal gate. This switch has a square gate that is quiet while the switch
  is open; its swing reaches the drain only on its edges. While the gate is below V_th (switch open, drain near 0 V)
  it pulls a charge Q_k out of the drain after turn-off and pushes it back just before turn-on: a charge run of the
  device (gate 0 to V_th, drain held at 0 V) gives Q_k = 77 fC at W = 180 um, about 1.8 C_gd V_th (the forming
  channel adds to the overlap charge). Runs at tt on the 420 nH board, with a linear bank swept to the zero of v_on
  (bank needed): ideal switch, linear C_ds and C_gd, 243 fF; with the device's nonlinear capacitances 242 fF (ruled
  out); at the real gate's 51.3 % duty 234 fF; plus C_gd to the real gate waveform 210 fF; plus Q_k below V_th
  190 fF; real device with the real gate waveform 182 fF; whole macro 185 fF. Fix: model/sizing.py counts C_gd once
  and injects -Q_k after turn-off and +Q_k before turn-on over the straight-edge times below V_th (from the pa
  bench's measured edges), at the measured duty; benches/sw_caps.spice measures Q_k. The committed board's needed
  code went from 14.3 to 10.7 (transistors: 8). The Choi and Long weight is still computed and reported.
- **The bank cell acts larger than its capacitance at the turn-on edge (open).** At code 8 the bank gives 164 fF by
  AC and by a charge run, but on the macro it moves v_on as a linear 181-185 fF would; a model of 51.6 fF fixed plus
  112 fF in series with 100 ohm (the on bits' switches) reproduces it. With the gate's charge after V_th (about
  8 fF) and the straight-edge approximation (about 5 fF), the script still sits about 3 codes above the transistors:
  its own choice of choke (490 nH) gives the least v_on at code 5 on transistors. Not fixed yet: the on bits' RC
  from a block run of the bank switch belongs in the steady state. Until then the board keeps the 420 nH choke
  chosen by the transistor sweeps, and the report states the residual.

## Switch and bank (cells/sw.sch, cells/bank.sch)

- **Bank bottom plates floated in the first netlist.** Cause: in the hand-written schematic the bottom-plate wire
  between each MIM and its switch carried only a wire label, and xschem names nets from label symbols, so the
  MIM/switch node and the bias resistor's node were two nets. Found by reading the netlist. Fix: the wire is split
  at a lab_pin BPk; every netlist is read for ports, device count and sizes.
- **The bias resistor's substrate capacitance ate the trim range.** Cause: a 512 kohm res_high_po_0p35 is 460 um
  long and adds about 8 fF at an off bit's bottom plate: the LSB's off-state capacitance was 6.3 fF (39 % of its
  16.2 fF), the span fell to 194 fF and the step at code 7->8 was 2.4 LSB. Fix: res_xhigh_po_0p35, 90 um for the
  same 0.51 Mohm (a sixth of the area): off-state 3.1 fF on the LSB, largest step 1.34 LSB. Its operating point
  was checked at all four corners (bottom plates at VDDL or 0 V, no false solution).
- **Residual non-binary steps (fixed in the resized bank, below).** Cause: the bias resistor was the same for
  every bit while the MIM and switch scaled by 2^k, so the off-state ratio fell from 19 % (LSB) to 12 % (MSB) and
  the step at 7->8 was 17.5 fF against a 13.1 fF LSB.
- **A static bias current in power-down would have broken the power-down row.** Cause: a bias resistor from an on
  bit's grounded bottom plate to VDDL draws 1.8 V / 0.5 Mohm = 3.6 uA. Fix: each bit's resistor goes to that bit's
  inverted trim level (a small 1.8 V inverter per bit), so no static current flows in either state.
- **The first bank had 6 fixed units (98 fF), sized before the board steady state was known.** Cause: the first
  estimate of the total shunt (420 fF) counted the infinite-choke value plus the choke correction by hand. Fix: the
  sizing script's steady state gives 359.5 fF in all; the fixed part is now 1 unit, so code 8 sits at the nominal.

### The bank resized for the 160 um switch and 240 nH choke (schematic, 2026-12-23)

Figures: core_bank bench (AC at 400 MHz, drain at 0.8 V, pad, drain-bus estimate and the off switch as loads)
and pa bench at code 8, schematic, each named where it is quoted.

- **A resistor multiplier that did nothing.** Scaling each bit's bias resistor as `mult = 2^k` copies of one
  res_xhigh_po_0p35 gave the same 664 kohm at mult = 2 as at mult = 1 in ngspice (block run, tt), so the bits'
  bias parts would not have scaled at all. Cause: the kit's res_xhigh_po subcircuit takes `mult` and xschem also
  writes `m`; in this ngspice neither divides the resistance. Fix: one resistor per bit in the kit's width steps
  at one length, res_xhigh_po 0p35, 0p69, 1p41, 2p85 x 120 um (areas x1, 1.97, 4.03, 8.14; 885, 379, 177, 86 kohm
  at tt), so each bit's substrate capacitance and conductance scale with it, with no extra devices.
- **The first resized bank missed the 4 % step at ss_hot (4.13 %).** Unit 3.3 um, 13 um of switch per unit,
  MSB switch 104 um: steps 18.3-19.5 fF at tt, the 7->8 step 1.06 LSB. Cause: the bits' off-state capacitance
  per unit fell from 7.10 fF (LSB) to 6.71 fF (MSB), because the narrow 0p35 resistor has more edge per unit area
  than the wide ones, so bit 3 weighed 8.10 LSB; and at ss_hot the MIM is 16 % larger while pad and switch are
  not, which raises every step's share of the total by 7 %. With the range held at +25 % of the code-8 total,
  the largest step must lie within 3.57-3.72 % of it at tt: a window of 2 %, which a 5 % heavy step misses.
  Fix: bits 2 and 3 switches widened to 54 and 112 um (off-state 7.1 fF per unit in every bit): steps
  18.32-18.48 fF at tt; 3.69 % at tt and 3.96 % at ss_hot (core_bank), range -29.4 / +25.7 % at tt.
- **Budget conflict (recorded, not a design failure): a 4 % step against the total at its own code is out of
  reach with a +-25 % range.** In a binary bank the LSB step recurs at codes 0->1 and 14->15; with 7 steps
  above code 8 making +25 % the step is at least 3.57 % of the code-8 total, and code 0 then holds at most
  71 % of it, so the step there is at least 5.0 % of its own total (core_bank: 5.18 % at tt, 5.77 % at
  ss_hot). The bank bench's row therefore takes the step over the code-8 total, as the architecture's budget
  states it ("LSB at most 4 % of the total shunt around mid-code"); the step over its own code's total is
  printed beside it (bank_step_local_max_pct).
- **One fixed unit moves the trim by 1.3 codes, and the step budget with it.** The first resized bank (fixed
  part 4 units, Ls 108 nH) put the least |v_on| at code 7 at tt (trim bench: 0.09 / 0.49 / 1.15 % at codes 7 /
  8 / 9; signed, the zero lies at code 7.1). Cause: centring on code 8 needed about 18 fF (one code) less bank, but a
  fixed part of 3 units would lower the code-8 total to about 476 fF and raise the largest step to about 4.15 % at
  ss_hot (scaled from the measured steps); a smaller
  unit with 4 fixed units instead cuts the range below 25 %. Fix: Ls, the board's free element, on the 1 nH grid:
  1 nH moves the zero by about 0.54 codes (108 nH: 7.1, 111 nH: 8.7); 109 nH puts it at about 7.8, and the
  16-code sweep finds code 8 best (0.14 %, neighbours 0.48 and 0.83 %; +1.14 dBm). When the driver moves the
  optimum by a code or two, change CF's MF (one value) only together with the unit size, or retune Ls.
- **The 16-code sweep's least |v_on| has a second, false minimum at the lowest codes.** At codes 0-1 the
  drain reaches 0 V early, swings to -0.53 to -0.59 V through the switch's body diode and comes back near 0 V at
  turn-on (code 8: -0.10 V at its lowest, +4 mV at turn-on),
  so |v_on| is small (0.17 % at code 1 with Ls 109 nH, 0.28 % at code 0 with 110 nH) although the switching is
  not zero-voltage (drain efficiency 64 % against 70 % at code 8). The trim bench (codes 7, 8, 9) never sees it;
  the sweep picked code 8 with a margin of 0.02-0.04 points. Open: a signed turn-on voltage with the diode
  clamp flagged would separate the two.
- **Off plates held at VDDL reached 4.44 V at ff_hot (P4).** Cause: the plate rides 0.77-0.85 of the drain swing
  about its DC level, and that level was the bit's inverted trim signal at VDDL (1.98 V). Fix: the level is a
  rail VL inside the bank: an nfet_01v8 0.42/16 um from VDDL with gate and drain at VDDL, decoupled by a
  100 um^2 MOS capacitor; each bit's pass pfet (body at VL, W scaled with the bit) connects VL to the bit's
  resistor when its TRIM is low, and is off when it is high (the bit's own switch then grounds BPk, and TBk falls
  to 0 V through Rk). VL carries only the off plates' junction leakage, so it sits where the follower's weak
  inversion current meets that leakage: 1.24 / 1.03 / 1.31 / 1.02 V at tt / ss_hot / ff_hot / fs_cold (pa runs,
  code 8); the follower draws 0.63 nA at ff_hot in power-down (ipd 16.3 nA in all). Whole-run plate: 0.38-3.20,
  0.40-2.47, 0.30-3.66, 0.24-2.89 V. A follower per bit was not used: with only the plate's resistor as its load
  it rectifies the ripple that reaches it and pumps its level up; the decoupled shared rail holds VL within
  17 mV over the run.
- **The first level device put VL at 1.36 V at ff_hot,** above the 1.1-1.3 V band (nfet_01v8 0.42/4 um).
  Cause: its weak-inversion current at the off plates' leakage (pA to nA) leaves only a body-raised threshold
  minus about 0.3 V between VDDL and VL. Fix: L = 16 um, a quarter of the current, about 50 mV lower: 1.31 V at
  ff_hot, 1.02 V at fs_cold, where the plate's lowest point (0.24 V) is the least margin to 0 V.
- **The resized bank still acts larger on the macro than its AC capacitance (open, measured).** At tt with Ls
  108 nH the transistors' zero of v_on lies at code 7.1, where the bank alone is 307 fF by AC (core_bank less
  its 177 fF of pad, drain bus and off switch); a linear capacitor in its place (scratch runs at 300 and 400 fF)
  puts the zero at about 335 fF: about 28 fF, 1.5 codes, more (the first bank: 17-21 fF). The on bits' switches
  have Q = 55 at tt, so their series resistance alone does not explain it; what else does (the off plates'
  nonlinear junctions, the gate's charge after V_th) is not yet separated. The sizing script's bank constants
  ([BK]: code 0 and step) are still the first bank's; the resized one gives 176.4 fF at code 0 and 18.4 fF a
  step (bank alone, tt, AC).
- **At code 0 and ff_hot the off plates dip below 0 V (open).** With every bit off (15 units) the drain peaks at
  4.65 V (far below the tuned shunt), the plates swing -0.19 to +4.18 V and VL sags from 1.28 to 1.15 V over
  the run: the plates' mean falls below VL during start-up (BP3 1.03 V against VL 1.18 V over 50-60 ns), and
  the follower, which only sources, sags while it recharges 15 units through their resistors. At the committed code the lowest plate is 0.30 V (ff_hot) to 0.24 V
  (fs_cold). Not fixed: the rows hold the committed code; a stiffer VL (a wider follower) would raise VL at
  ff_hot above its band.
- **ss at -40 C still misses the turn-on row on the resized bank (10.2 %, row 10 %)** (scratch copy of the
  ss_hot pa run at -40 C, code 8: duty 45.8 %, -0.61 dBm). Cause: the late turn-on of the slow, cold driver
  (duty 45.8 %); the bank's +16 % MIM at ss adds to it. Left to the driver's redesign (P5's cause).

### The bank drawn and extracted (layout/core.tcl, 2026-12-23)

Figures: core_bank bench on the extracted bank (`signoff sim signoff/autern_core.toml core_bank`), and the
trim and pa benches with the drawn core extracted (signoff/autern.toml), each named where it is quoted.

- **On the extracted core the trim optimum fell to code 4: v_on 7.8 % at the committed code 8 (tt).**
  Cause: the drawn bank carries its own wiring, 566 fF at code 8 against 500 fF on the schematic (the
  drain bar alone has 27 fF to VSS), and the extracted switch adds about 27 fF. The signed v_on at codes
  3 / 4 / 5 (-0.88 / +0.51 / +1.99 %) puts the zero at code 3.6, 487 fF of total shunt in core_bank's terms.
  Fix: the fixed part from 4 units to 1 and the unit from 3.3 to 3.25 um (483 fF at code 8, below), and
  Ls from 109 to 107 nH: trim bench v_on -1.13 / -0.08 / +1.18 % at codes 7 / 8 / 9 (zero at 8.06; at 109
  and 108 nH 8.36 and 8.22, so 1 nH moves it only about 0.15 codes on this board, one fixed unit 1.6).
- **The extracted bank's 7->8 step missed 4 % at ss_hot (4.04 %; 3.74 % at tt).** Causes: bit 3's
  bottom-plate wiring had 5.6 fF a unit to ground against 6.7-7.1 fF on the other bits, so bit 3 weighed
  8.2 LSB (7->8 step 21.2 fF against a 17.3 fF mean); and the five bottom-plate tracks ran under the other
  bits' plates and beside each other, 0.4-4.5 fF between bits (bits 2-3 4.5 fF, 1-3 3.3 fF), so a bit's
  off-state capacitance changed with the state of the others (1->2 step 18.7 fF). A scratch run of the
  extracted netlist with the bit-to-bit capacitances removed and 8.8 fF added on bit 3 gave steps of
  16.9-17.4 fF. Fix (layout/core.tcl): the bits nested about the centre in mirrored pairs (bit 0 in the
  middle, bit 3 outermost, the fixed part at the ends), one 0.2 um m2 lane a bit under the dummy row (its
  m3 shields the lanes from the units) between VSS lanes, each unit on its own m1 drop to its lane, and
  each lane 12 um long a unit (dummy length on the lanes whose units need less): 0.05-0.64 fF between
  bits, all from neighbouring plates.
- **Lanes in proportion still left the small bits with more off-state wiring per unit** (8.3 / 7.5 /
  7.0 / 6.7 fF a unit on bits 0-3; carry steps 1->2, 3->4, 7->8 of 17.3 / 18.4 / 19.3 fF against 16.3 fF
  on the LSB). Cause: each bit's drop, bus and vias add about 2.2 fF whatever its size (a fit over the
  four bits: 3.8 fF a unit, 0.22 fF per um of lane, 2.2 fF a bit); shorter lanes on the small bits cannot
  take it off, because bit 1's lane must reach its drop 16 um from the centre. Fix: the switches of bits
  1-3 widened from 26 / 54 / 112 um to 31.5 / 72 / 152 um (about 0.2 fF less weight per um), so that their
  drain junction makes up the difference: the largest step 1.2 % over the mean at tt.
- **With 3.3 um units a one-unit re-centring left no margin (3.99 % at ss_hot).** With the fixed part
  drawn at 0 units (a scratch copy of the tree) the code-8 total falls by 27 fF and bit 0 sits between
  the two units of bit 1, whose plates then shift the LSB step by +-0.2 fF with bit 1's state: 3.99 % at
  ss_hot against 3.71 % at 1 unit. Spacing the units 0.6 um further apart cut that coupling by only a
  fifth. Fix: the unit 3.25 um: 3.90 % at ss_hot with no fixed unit, 3.48 % with 2 (scratch copies).
- **The range stays below 25 % about code 8 (recorded, not a design failure).** The step grows 22 %
  from tt to ss_hot but the code-8 total only 9 % (pad and switch do not scale with the MIM), so a step of
  3.24 % of the code-8 total at tt is 3.63 % at ss_hot, and it must still meet 4 % with one fixed unit
  less. That bounds the mean step near 3.3 % of the code-8 total at tt and the 7 steps above code 8 to
  about +23 %. Extracted bank, final sizes (code-8 total; least and largest step; largest step over the
  code-8 total; range code 0 / code 15 against code 8): tt 483 fF, 15.2 / 15.6 fF, 3.24 %, -25.7 /
  +22.3 %; ss_hot 526 fF, 18.6 / 19.1 fF, 3.63 %, -28.8 / +25.1 %; ff_hot 444 fF, 12.2 / 12.8 fF, 2.89 %,
  -22.5 / +19.5 %; fs_cold 451 fF, 11.9 / 12.4 fF, 2.75 %, -21.7 / +18.9 %. About the middle of the span
  ((C0 + C15) / 2) the span is +-24.4 % at tt.
- **The bank fault after the resize (unit 2.95 um instead of 3.25 um) with one fixed unit:** the
  extracted bank falls from 483 to 440 fF at code 8 (2.8 codes) and the trim bench picks code 9 (v_on
  3.29 / 2.82 / 2.21 % at codes 7 / 8 / 9): trim_at_typical fails, with DRC and LVS passing on the faulted
  copy (the layout follows the schematic's size).

## Gate drive (cells/buf18.sch, ls25.sch, drv_pre.sch, drv_out.sch)

- **ngspice stopped with a fatal model check.** Cause: nfet_g5v0d10v5 with a total W between 15 and 20 um at
  L = 0.5 um falls in a model bin whose pclm goes negative (seen at 16 and 20 um). Fix: driver nfet totals are kept
  outside 15-20 um.
- **The switch gate costs more than its 240 fF estimate.** With the drain at 0 V at turn-on (zero-voltage
  switching) a 0-2.5 V gate run of the switch takes 266 fF (242 fF with the drain at 0.8 V), 0.67 mW from 2.5 V
  alone; with a 200 ps fall at ss_hot the whole gate rail drew 1.7 mW at tt in the pa bench (schematic), over
  the 1.0 mW first budget. See the entries below for what was done.
- **First driver chain gave 32 % conduction duty at tt.** Cause: every slow edge lay on G's rising path (Y's rise
  through the cross-coupled pfets, the small output pfet). Fix: drv_pre's first two stages skewed; centred at tt,
  the corners then stay within a few points because rise and fall paths hold similar mixes of n and p devices.
- **Block benches with a fixed-delay drain stand-in misread rise time and power by up to 35 %.** Cause: the
  half-sine stand-in did not return to 0 V before G rose, adding a Miller plateau. Fix: the block bench re-times
  the stand-in to G's measured turn-off; the figures that count come from the pa bench on the real board.
- **Level-shifter default state (R8): a weak pull-down of 0.42/20 um let G reach the threshold.** With VDDL at 0
  and VDDG ramped over 1 us, Y floated to 0.6 V and G to 0.79 V near VDDG = 1.2 V. Cause: the pull-down's gate is
  VDDG, so it is weakest while the rail is low. Fix: 0.84/4 um; G now peaks well below threshold (pd bench).
- **The gate rail drew 1.4-2.1 mW and overall efficiency fell to 26.6 % at ss_hot and 26.9 % at fs_cold** (pa
  bench, schematic). Cause: the driver tapered at fan-out 2 into the switch gate (drv_out 56/36 um, about 130 fF
  input), so its own input and drv_pre's last stage cost as much as the switch gate; the 56 um pull-down had been
  sized for a 200 ps fall at ss_hot, a first estimate that no row asks for. Fix: drv_out 26/22 um (fan-out 5.5 into
  the gate), drv_pre 1.2/0.5, 1.5/4, 5/8 um, ls25 4/1.0 um at the same 2.3 strength ratio: the gate rail draws
  1.28 mW at tt and 1.47 mW at fs_cold, overall efficiency 32.9-39.8 % over the corners. The gate edges are slower
  than the plan's targets (fall 312 ps at ss_hot); the rows are met.
- **Conduction duty was 45 % at ss_hot, turn-on voltage 15 %.** Cause: the slow gate rise (weak pull-up path) delays
  turn-on more at ss than the fall delays turn-off. Fix: re-balanced skew of drv_pre's first two stages: duty
  50.3 % at ss_hot against 51.3 % at tt.
- **A break-before-make drive of drv_out was tried and dropped.** Separately driven pull-up and pull-down gates saved
  nothing (1.44 against 1.45 mW at tt) and slowed the edges: crowbar is a small part; the rail power is C V² f.

### Gate drive for the 160 um switch (schematic; drain tuned by a fixed 180 fF stand-in for the bank)

The figures in this part come from the pa, duty, pd and stuck benches on the schematic with a temporary
180 fF from DRAIN to VSS in place of the bank's retuning (the bank is resized separately), so turn-on voltage
and drain efficiency are indicative; duty, gate-rail power, edges, power-down current and the stuck figures
do not depend on it. Corners as in the limits file; "ss, -40 C" is ss_hot's process and supplies at -40 C.

- **ls25's always-on pull-down drew 24 uA, not 2 uA.** Cause: M5 (0.84/4, gate at VDDG) conducts fully
  whenever Y is high: a DC run gives 24.5 uA at tt (0.03 mW) and it fights M4 on Y's rise. Fix: M5's gate
  goes to YB (0.84/1): it is on only while Y is held low and off whenever Y is high, so it draws no static
  current. With VDDL missing it still parks the gate: YB rises with VDDG through M3 and M5 holds Y low
  (pd bench: the gate peaks at 0.21 V at ff_hot, row 0.5 V).
- **Conduction duty fell to 45.7 % at ss, -40 C (43.9-47.8 % over 30 mismatch samples).** Cause: Y's rise
  in ls25 waits on M1, a thick-oxide nfet driven at VDDL; at 1.62 V and -40 C its overdrive is about 0.7 V
  and A-to-Y rose from 471 ps (tt) to 632 ps, while Y's fall slowed by only 40 ps. Fix: the
  same kind of device in A's fall path, where it slows alike: buf18's N2 pull-down M7 is an nfet_g5v0d10v5
  (4.7/0.5) driven at VDDL. Alone it took the spread from 8.1 to 3.2 points (ss, -40 C against ff_hot).
  It also slows at fs_cold (slow n), where Y's rise does not (fast p): the fall path's weak pfet in
  drv_pre's first stage (0.6 um) carries the p-side share, and drv_pre's second stage (n 3 um) the centre.
  Result: duty 49.7 % at ss, -40 C (46.7-50.9 % over 30 samples), 51.6 % at tt (49.8-52.2 %), 50.1 / 53.5 /
  51.2 % at ss_hot / ff_hot / fs_cold, 52.0 % at ff, -40 C; sf (fast n, slow p, by hand on the kit's sf
  corner) 51.8 / 53.0 % at -40 / 85 C with the low supplies and 53.0 / 54.1 % with the high ones.
- **Turn-on voltage at ss_hot follows the duty there, about 1.7 % of peak per point** (stand-in tuning):
  19.2 % at 47.5 % duty, 11.5 % at 48.9 %, 9.4 % at 50.1 %. Every size change moves the slow, hot corner the
  most, so ss_hot's duty, not tt's, sets how far down the chain can be centred.
- **On-time limit (L4, P2).** Without it a carrier stuck high 20 ns put 9.2 V on the drain at tt and PD
  asserted during a stuck period 7.8 V (stuck bench, previous buf18). Fix: an RC timer in buf18 on N1 (the
  PD-gated carrier), R1 res_xhigh_po_0p35 90 um into a 1 x 1 um MOS capacitor; its sense inverter's output
  TRIP enters N2 = NOR(N1, TRIP), so A falls once N1 has been low about 3 ns and stays low until the carrier
  falls: one gate pulse per stuck period. In power-down N1 is static (high), T is held at 0 V and the timer
  draws only leakage (ipd 11.9 nA at ff_hot, row 200 nA). Gate pulse in a stuck period (gate above half
  the rail): 2.8 ns at ff_hot, 2.7 ns at ff, -40 C, 3.5 ns at tt, 4.1 ns at fs_cold, 4.8 ns at ss_hot,
  5.3 ns at ss, -40 C, against 1.3 ns in normal running. Duty error of the limit: under 0.02 points at
  every corner (duty bench with TRIP tied low: 51.58 / 49.65 / 51.20 / 53.50 / 50.06 % against 51.60 /
  49.66 / 51.20 / 53.51 / 50.07 % at tt / ss, -40 C / fs_cold / ff_hot / ss_hot).
  - First timer: 57 kohm into a 2 x 2 um capacitor. It cut the normal gate pulse at ff_hot (stuck gate
    pulse 1.4 ns at tt; ff_hot's duty fell a point). Second: 100 kohm, 2.5 x 2 um: the bound held
    (2.2 ns at ff_hot), but the timing capacitor's charge every cycle cost 6 uW more from VDDL at tt
    (0.110 against 0.104 mW). Kept: 0.5 Mohm into 1 x 1 um, about the same time constant at a fifth of the
    capacitance.
  - The worst stuck length is one just under the bound, followed by the carrier resuming: at ff, -40 C
    (bound 2.7 ns) IN held 1.6 / 2.0 / 2.4 / 2.8 ns gives 4.35 / 4.80 / 4.89 / 4.86 V, the peak landing
    after the carrier resumes; at ff_hot 2.4-2.8 ns gives 4.49-4.53 V. The bench's 2 ns case stood for it
    until the sweep of stuck lengths found 5.06 V on the extracted core (the part on the fast, cold end
    below).
  - A shorter bound (0.36 Mohm, 1.9-2.0 ns at ff) did not lower the peak: 4.78 V at ff, -40 C against 4.49 V
    with the 2.7 ns bound, because the drain's peak after the trip depends on where in the output network's
    ringing the switch opens, not only on the choke's current.
- **Gate rail: about 1.0 mW at tt was not reached; 1.16 mW (from 1.19 mW with the same 160 um switch).**
  Split at tt: ls25 0.09, drv_pre 0.32, drv_out 0.75 mW (the switch gate about 0.59 of it). Attempts:
  - (a) one drv_pre stage (n 3, p 2.5) into drv_out 14/14 um, M5 gated by YB: 0.92 mW, but duty 47.1 % at
    tt, 39.6 % at ss, -40 C and 51.1 % at ff_hot, turn-on voltage 15 % at tt. Cause: with one stage the only
    place left to delay G's fall is drv_pre's own pfet, and a slow input to drv_out costs crowbar current
    there (0.06 mW per 0.5 um taken off that pfet).
  - (b) (a) with the thick-oxide M7 in buf18: 0.96 mW and duty 49.9-53.6 % at tt, ss, -40 C and ff_hot,
    but 58.9 % at fs_cold, and at ss_hot the gate never reached 90 % of its rail in a half-period (14 um
    pfet): the pa bench's edge figures could not be taken.
  - (c) three drv_pre stages with the p-side skew in the first, drv_out 14/20 um: 1.04 mW, duty 47.5-53.0 %
    over the corners, but 19.2 % turn-on voltage and 31.8 % overall efficiency at ss_hot (duty 47.5 %, gate
    fall 520 ps). With drv_out 26/23 um and the centre moved up, ss_hot holds (9.4 %, 34.4 %) at 1.16 mW.
  What binds is ss_hot's turn-on voltage under the stand-in tuning: once the bank is retuned and ss_hot has
  margin, drv_out can come down towards 14/20 um (about 1.04 mW); below that the edges at ss_hot fail.
- **buf18's logic power rose to 0.104 mW at tt (budget 0.10)**: the NOR's two 7 um series pfets (they
  replace one 4 um) and the timer. A/AB skew at ff_hot is 11-15 ps (budget 10 ps): AB trails A by the
  inverter against the transmission gate. Both open.

### Gate rail on the drawn and extracted driver (2026-12-23)

Figures: pa bench on the extracted core (sw, drv_pre, drv_out, bank; buf18 and ls25 schematic) at the code
with the least |v_on| at tt on this tree, 4 (a scratch trim code; the committed code is re-centred on the
extracted bank separately), and core_drv on the drawn driver into the drawn switch. The split per block comes
from zero-volt sense sources in each block's VDDG in a scratch copy of the top (not committed).

- **The extracted driver drew 1.30 mW from the gate rail at tt, 0.14-0.16 mW over the schematic.** Cause: the
  drawn cells' own wiring, about 62 fF switched at 2.5 V and 400 MHz (0.155 mW as C V^2 f): on G, 14.5 fF to
  VSS and 7.9 fF to the drain inside the switch (its gate buses, strap and the fingers' poly heads) and
  11.6 fF in drv_out (its drain bus and straps); drv_out's input 10.9 fF (the gate strap along both devices
  and gate buses at both ends of every finger); inside drv_pre 4.4 fF on o1, 6.5 fF on o2, 3.7 fF on OUT.
  Split at tt (first layout, code 4): ls25 0.094, drv_pre 0.364, drv_out 0.828 mW; drv_out is within about
  0.04 mW of the C V^2 f of its load (switch gate about 0.57 mW at W = 160 um), drv_pre spends about 0.05 mW
  in crowbar. The same core missed the core_drv rows at ss_hot: fall 390 ps (row 350), rise 708 ps (row 700),
  because drv_pre's 5 um output pfet gave drv_out's 49 um a slow rising input.
- **Leaner driver wiring (layout/core.tcl).** Each driver finger is contacted at the end that faces the other
  device only (the kit generator's topc/botc; the guard ring then sits 0.31 um (n) or 0.35 um (p) closer on
  the cut side), the strap spans only the gap between the devices, and fingers of 2 um and more take their
  via1 and m2 straps on the half that faces the strap's end, with m1 the whole length, so no drain strap runs
  beside a source strap. The switch's gate buses are as high as the pads and its strap 0.5 um (from the
  ring-wide buses and a 1 um strap; about 2 ohm more beside some 13 ohm of finger poly). Extracted wiring, at
  the final sizes: drv_out IN 7.9 fF, G 8.4 fF; drv_pre IN 1.5, o1 3.1, o2 4.6, OUT 4.3 fF; switch G 20.8 fF
  (13.2 to VSS, 7.6 to D). Magic DRC clean, LVS matched. Alone (first sizes): gate rail 1.283 mW at tt from
  1.300 mW, core_drv at ss_hot fall 367 ps, rise 695 ps.
- **drv_pre's output pfet 5 -> 8 um, drv_out's nfet 26 -> 22 um.** The fall at ss_hot was set by drv_out's
  slow input, not by its nfet: p 8 gave 302 ps with n 26 and 322 ps with n 22. Conduction duty then fell to
  46.6 % at tt (turn-on voltage 10.8 %, row 10 %): G's turn-off edge came about 130 ps earlier. Fix: the rise
  path sped up alike, drv_pre's first nfet 0.7 -> 1.2 um (o1's fall) and its output nfet 3.9 -> 5 um
  (OUT's fall): a duty proxy from core_drv's edge midpoints went 55.4 / 63.3 / 52.3 / 53.3 % (first circuit)
  to 55.7 / 62.2 / 53.3 / 54.4 % (tt / ss_hot / ff_hot / fs_cold), the same spread as before.
  - drv_out's pfet 23 -> 20 um (n 21): rise 746 ps at ss_hot (row 700); dropped. The pfet is held by the
    rise row, the nfet by the fall row (22 um: 316 ps), so drv_out cannot shrink further.
- **Result (sizes and layout together): gate rail 1.279 mW at tt, 0.02 mW under the first extracted driver,
  not the 1.0 mW budget.** Per corner (pa, extracted, code 4): gate rail 1.279 / 1.065 / 1.542 / 1.479 mW,
  overall efficiency 40.0 / 33.7 / 40.9 / 35.7 %, turn-on voltage 0.98 / 7.31 / 2.31 / 1.63 %, duty
  52.0 / 51.4 / 54.1 / 52.4 % (tt / ss_hot / ff_hot / fs_cold); ss, -40 C: 1.054 mW, 38.5 %, 4.61 %, 49.9 %;
  ff_hot at 0.7 V drain: 32.2 %. Output at tt +1.07 dBm (the faster turn-off edge). Duty over 30 mismatch
  samples: 51.0-52.8 % at tt, 48.2-51.8 % at ss, -40 C. ff_hot's duty (54.1 %) has the least margin.
  ff_hot: stuck peak 4.57 V, one pulse; power-down 17.6 nA. Stuck at the other corners not rerun. core_drv fall / rise:
  244 / 505 ps at tt, 316 / 660 at ss_hot, 253 / 485 at ff_hot, 190 / 363 at fs_cold. Split at tt: ls25
  0.098, drv_pre 0.375, drv_out 0.809 mW. What is left over the budget is the chain's own C V^2 f: drv_out's
  input (45 um, about 65 fF of gate and 8 fF of wiring, 0.18 mW), its drain junctions, and the switch's
  wiring (20.8 fF, 0.05 mW); the edge rows at ss_hot hold drv_out's size, so a rail near 1.0 mW needs fewer
  stages into a smaller drv_out with a larger fan-out, which attempts (a) and (b) above could not centre.

### On-time limit at the fast, cold end (design review E1, E2)

The figures in this part come from the stuck, stuck-length (benches/stuck_sweep.spice), duty, pa and pd
benches with the core extracted and buf18 and ls25 schematic, run one at a time with `signoff sim`; "ff,
-40 C" is ff_hot's process, supplies and passives at -40 C.

- **A carrier held high for a little less than the limit's trip put 5.06 V on the drain at ff, -40 C.**
  The stuck lengths from 1.25 to 3.55 ns in 0.1 ns steps with the RC timer (R1, res_xhigh_po_0p35 90 um)
  gave a peak that rose from 4.11 V (1.35 ns) through 4.99 V (2.05 ns) to 5.06 V (2.45 ns) and stayed at
  5.02 V once the limit tripped (2.67 ns of gate pulse). Up to 2.25 ns the peak is the drain's swing just
  after the switch opens; from 2.35 ns it comes about 2.8 ns after the carrier resumes, while the board
  still rings from the long pulse. Cause: the trip sat at 2.1 times the normal 1.25 ns half-period at the
  corner where the choke's current climbs fastest (0.9 V drain, fast switch), and the drain's peak grows
  by about 1.8 V/ns of extra on-time between 1.45 and 1.85 ns. The stuck bench's 2, 5 and 20 ns missed the
  worst length. A second cause, design review E2: ngspice drops res_xhigh_po's body temperature
  coefficient, so the real RC timer would trip later still at -40 C (about 2.97 ns) and about 8 % earlier
  at 85 C than simulated.
- **Fix: a MOS timer that trips after 1.65 ns of gate pulse at ff, -40 C.** R1 is replaced by M22, a
  pfet_01v8_hvt of 0.42/2.8 um with its gate at VSS in series with M15, and the sense inverter's nfet M18
  grows from 0.42 to 2 um. The channel's mobility and threshold are in the kit's models, so the timer's
  temperature behaviour is simulated, and a MOS channel at VGS = VDDL is fastest at the fast, cold, high
  supply corner, where the drain is most at risk. Gate pulse with the carrier stuck (stuck bench): 1.65 ns
  at ff, -40 C, 1.79 ns at ff_hot, 2.58 ns at tt, 3.54 ns at fs_cold, 4.13 ns at ss_hot, 4.76 ns at ss,
  -40 C, against 1.2 ns in normal running. The limit never touches a normal pulse: the duty bench with
  TRIP tied low in a scratch copy of the netlist gives 51.928 / 51.360 / 54.032 / 52.377 % at tt / ss_hot /
  ff_hot / fs_cold and 52.065 / 49.841 % at ff, -40 C / ss, -40 C, against 51.941 / 51.377 / 54.042 /
  52.380 % and 52.075 / 49.843 % with the limit (0.02 points at most). Over 30 mismatch samples at tt the duty
  spans 50.82-53.15 % with the limit and 50.81-53.14 % with TRIP tied low; the previous circuit's
  50.93-52.79 % came from other draws, because the changed device list changes the fixed-seed draws (the
  unchanged switch replica's threshold went from 0.7866-0.7904 V to 0.7863-0.7900 V). At ss, -40 C: 48.23-52.27 %. In a normal cycle at
  ff, -40 C the sense inverter's output dips to 1.76 V of 1.98 V and TRIP stays at 24 mV. buf18's logic supply power at
  tt is unchanged (pa bench: 0.104 mW).
- **Result of the sweep (`make sweep-stuck`, the *Stuck-carrier sweep*).** From 1.25 to 5.25 ns in 0.1 ns
  steps, every run with one gate pulse per stuck period, the worst drain peak is 4.68 V at ff, -40 C with
  low passives (at 1.85 ns, flat beyond the trip) and 4.24 V with high passives; at the sign-off corners
  4.02 V (tt), 3.59 V (ss_hot), 4.56 V (ff_hot) and 4.49 V (fs_cold, where the slow trip lets the peak
  after the carrier resumes reach its worst at 3.65 ns). No length exceeds 5.0 V. The stuck bench now
  holds 1.85 ns as a fifth copy, and the crossing ff, -40 C is the row `stuck_vds_peak_ff_cold` (4.675 V).
- **E2 check.** No poly resistor is left in the timer. Its temperature dependence as simulated by the
  models: 1.65 ns at ff, -40 C against 1.79 ns at ff_hot, 2.57 ns at tt, -40 C against 2.58 ns at tt.
- **First MOS timer: the trip spread over mismatch.** M22 3.1 um with the 0.42 um sense inverter gave
  1.67 ns of gate pulse at ff, -40 C and a worst peak of 4.70 V, but over 30 mismatch samples of a scratch
  deck (buf18 into ls25 at ff, -40 C) the trip from IN ranged over 1.71-2.15 ns (sigma about 0.1 ns). Cause: the
  sense threshold (about 0.95 V) lay where T's ramp has flattened, M22 being then in its linear region, so
  the small devices' threshold mismatch turned into time. Fix: M18 2 um, which brings the threshold down
  to where T still ramps steeply (sigma 0.02 ns, 1.86-1.94 ns from IN), and M22 2.8 um to restore the trip.
  M22 2.6 um tripped 0.1 ns sooner but let the sense inverter's output fall to 1.46 V in a normal cycle.
  A standard-threshold pfet_01v8 was tried as M22 too: it needs 4 um for the same trip and spread the
  corners about as widely (ss, -40 C against ff, -40 C 2.5 times, the hvt one 2.9 times).
- **The first stuck-length bench read the gate pulse wrongly at the slow corners.** It measured the fall
  from 0.2 ns after the stuck edge, and at ss_hot the chain's delay (over 1.4 ns) put the previous normal
  pulse's fall there, so it printed a negative pulse and no pulse in the stuck window. Fix: the fall is
  taken after the stuck pulse's own rise, and the window runs from the stuck edge to the carrier's return.

## The chain drawn: buf18, ls25 and pdrx (layout/core.tcl, 2026-12-24)

The three cells share one drawing scheme in the layout script (procedure chain). Each device is a
column with its own guard ring, the nfets in a row over the VSS rail and the pfets in a row under their
body rail, and a channel of met3 tracks between the rows. The S/D stripes and the gate vias reach their
tracks on met2 straps. Stripes of 2 um and more carry via1 and met2 only on the half that faces the
strap's end, so that no signal strap runs beside a rail strap. Inputs leave on the left, outputs on the
right. In ls25 and pdrx each nfet sits under the pfet that shares its drain (and its gate, in the
Schmitt stacks), and the track order keeps the straps of a stacked pair apart. Every size is read from
the schematic's netlist. The figures come from `signoff sim signoff/autern_core.toml` (core benches,
extracted) and `signoff sim signoff/autern.toml` at tt (pa, duty, pdrx_dc, with sw, drv_pre, drv_out,
bank, buf18, ls25 and pdrx extracted and mod schematic), and from hand runs of the core decks on the
schematics, named where quoted.

The drawn cells are listed in the following table (areas from the core sign-off's DRC and LVS run).

| cell | floorplan | area (um²) |
|---|---|---|
| buf18 | PD gating, NAND, on-time limit, NOR, then the AB inverter and A's transmission gate as a mirrored pair, A and AB tracks drawn at one length | 2050 |
| ls25 | M1 under M3, M2 under M4 (the cross-coupled pair side by side), M5 at the Y end | 300 |
| pdrx | the Schmitt stacks, the NAND and its inverter, the VDDS detector, its 4 x 4 um MIM under the VSS rail | 939 |

All three have zero DRC errors in the kit's KLayout deck and in Magic's full rules and match their
schematics in LVS.

- **A fell 19 ps ahead of AB's rise at tt on the schematic (core_buf18 deck by hand, ls25 as load).**
  Cause: N2 falls slowly through the thick-oxide M7, and AB, behind an inverter, moves only once N2 has
  passed its threshold, while the transmission gate passes N2 at once. Fix: the gate's nfet M11 from 1.5
  to 0.65 um (A's fall slower) and its pfet M12 from 1.5 to 3.2 um (A's rise kept), set on the drawn
  cell. Extracted skew: 8.5 / 8.0 / 8.8 ps at tt / ss_hot / ff_hot; 18.3 ps at fs_cold, where A rises
  late (listed in signoff/pending). The schematic at the final sizes gives 2.9 ps at tt.
- **The on-time limit tripped twice as late on the drawn cell** (A's pulse with IN held high, hand
  deck on the extracted buf18: 5.37 ns against 2.76 ns on the schematic at tt). Cause: the timing node T
  picked up about 7 fF of wiring (4.2 fF to VSS, 1.5 fF to N1), as much as the capacitance it was sized
  on. Fix: the timing resistor M22 from 2.8 to 1.2 um long. A's pulse on the drawn cell: 2.80 / 1.79 /
  4.51 ns at tt / ff, -40 C / ss_hot, against 2.76 / 1.80 / 4.34 ns for the first circuit's schematic.
  The schematic alone now trips sooner (1.45 ns at tt), so buf18 is only simulated from its layout.
- **A and Y moved 4 points apart on the drawn cells** (core_ls25 at tt: A's high share 57.8 %, Y's
  40.6 %, against 53.8 % and 43.6 % on the schematics). Causes: N2's wiring (14.7 fF) slows its weak
  fall more than its rise, so A stays high longer, and Y's rise through the 1.0 um pull-up slows with
  Y's and YB's drawn wiring (Y 6.1 fF). The first ls25 drawing, one column a device, left Y 0.8 points
  lower than the stacked columns kept. The top's estimates of A, AB and Y, 2, 2 and 3 fF for
  10-30 um, shrink to 0.5, 0.5 and 1 fF with the cells abutted in the driver row. The switch's duty at
  tt is 51.2 % (duty bench) against 52.1 % before.
- **ls25's own duty error misses its 2 point budget** (core_ls25: -17.3 / -24.2 / -14.6 / -15.6 points
  at tt / ss_hot / ff_hot / fs_cold; -10.2 on the schematic at tt). This is the level shifter as sized,
  not the drawing: Y's rise waits on a pull-up held at 1.0 um by the ratio of 2 at fs_cold, and the chain
  centres the switch's duty further down. Listed in signoff/pending.
- **buf18's logic power rose from 0.104 to 0.169 mW at tt** (pa bench), about 25 fF more switched at
  400 MHz on the drawn nets. Overall efficiency at tt fell from 39.8 to 38.3 %, with 8.3 points of margin
  to the row. A compact buf18 (stacked columns as in ls25 and pdrx, shorter tracks) is the mend; not
  done yet. The same wiring puts IN's load at about 10.4 fF (6.7 fF drawn, 3.7 fF of gates) against
  the 10 fF budget.
- **pdrx: hysteresis is the row, the delay is printed.** The slow sweeps see no wiring (232.5 mV
  extracted against 229.6 mV on the schematic at tt), while the delay from PD to PD_INT into the fan-out
  (the top's 15 fF of wire and 5.7 fF of gates) shows it: 419 / 325 ps (rise / fall) extracted against
  306 / 215 ps. The hysteresis carries the specification's limit, so it is the row; over the corners
  128.5-359.1 mV, with the thresholds at 0.54-0.64 and 0.42-0.47 of VDDL.

The pa bench at tt with the chain drawn is compared with the schematic chain (the sign-off run of the
Results) in the following table.

| figure | schematic chain | chain extracted |
|---|---|---|
| output power (dBm) | 1.098 | 1.068 |
| drain efficiency (%) | 69.31 | 69.05 |
| overall efficiency (%) | 39.77 | 38.27 |
| turn-on voltage (% of peak) | 0.04 | 1.02 |
| peak drain-source voltage (V) | 3.239 | 3.224 |
| total DC power (mW) | 3.238 | 3.341 |
| gate rail / logic (mW) | 1.275 / 0.104 | 1.320 / 0.169 |
| duty (%) | 52.11 | 51.18 |

## Load network and trim (benches/board.spice, benches/trim_code.spice)

- **On transistors the trim optimum fell off the bottom of the bank.** With the 560 nH choke of the first sizing,
  a sweep of all 16 codes at tt (`make sweep-trim`, schematic) found the least turn-on voltage at code 0 (0.40 %),
  still falling towards lower codes, while the ideal-switch steady state put the nominal at code 8: the transistor
  circuit wants at least 110 fF less added shunt capacitance than the steady state. At ss_hot the committed code 8
  then gave a turn-on voltage of 12.5 % (row: 10 %); no duty of an ideal gate source brought it under 10.1 %.
  Cause: the steady state's switch model (linear charge-average capacitances, ideal switching at D = 0.5) does not
  hold for the real device and gate drive; the sizing notes above give what the script now takes into account and what is still open. Fix:
  the choke, the one free element of the board, was lowered: sweeps at tt with 330, 420 and 560 nH (and Ls of 115 and
  140 nH with 560 nH) put the least turn-on voltage at code 8 with 420 nH (0.32 %), with turn-on voltage under 2.1 %
  from code 0 to 10 and +0.49 dBm at code 8; a larger Ls moved the optimum up too but cost output power (-0.09 dBm).
  With 420 nH every binding row holds at every corner (turn-on voltage 6.6 % at ss_hot).

## The design point and the headline at typical (design review L1, P3, P5, P6)

- **The sizing script could not reach a small choke.** `model/sizing.py --choke 250` stopped with a negative
  shunt capacitance: its first guess for the zero-voltage solve added the whole 1/(omega^2 L) of the choke to the
  infinite-choke C_out (635 fF at 420 nH against the 377 fF solution). Fix: a third of it for the first solve, and
  every later solve of the grid starts from the nearest earlier solution.
- **A width chosen for the conduction budget alone was not the best design.** The first sizing took the narrowest
  switch that kept conduction at 8 % of the drain power (180 um) and then chose the choke to centre the bank. With
  the gate rail as costly as the switch's own gate charge, the overall efficiency and the headline are set by the
  width and the choke together. Fix: the script's design point (model/sizing_report.md) searches widths of 100-220
  um and chokes of 200-420 nH and keeps the best overall efficiency with the output at tt at least +1.05 dBm and
  the bank's +-17 % spread costing at most 6 % of turn-on voltage at one code. Steady state with the pa bench's
  offsets: the spread bound sets the choke (250 nH: 5.9 %; 240 nH: 6.1 %), the headline sets the width (160 um:
  +1.06 dBm; 150 um: +1.01 dBm); a smaller choke always gives more output at the same width and load, and a
  narrower switch always more overall efficiency. The schematic was built at 160 um and 240 nH before the
  script's search existed, and the whole core was drawn, extracted and centred there. With the edges and duty of
  the extracted drive (faster than the first circuit's) the script's search now gives 150 um and 250 nH (+1.11 dBm,
  42.4 % overall by the model, against +1.16 dBm and 41.8 % at 160 um): not adopted in this round, since every
  drawn cell, the trim and the rows were closed at 160 um and 240 nH (model/sizing_report.md states both).
- **The threshold criterion was tied to the 180 um switch (P6).** pa and duty looked for V_th at a fixed 36 uA.
  Fix: `make netlists` writes build/netlist/sw_size.spice (W and L of the sw cell's device, read from its netlist)
  and the shared bench include benches/sources.spice sets the criterion to 100 nA x W/L from it (32 uA at 160 um).
- **Three copies of the bench sources (L7).** pa, pd and duty each carried the supplies, carrier, PD and TRIM
  sources. Fix: one include, benches/sources.spice, with the carrier start and PD's release and assertion set by
  each deck.
- **The extracted core moved the trim optimum down by four codes.** First amplifier run with sw, drv_pre, drv_out
  and bank extracted (first-circuit driver, code 8, tt): turn-on voltage 7.8 %; a 16-code sweep put the least
  |v_on| at code 4 (0.51 %). Cause: the extracted bank reads 566 fF of total at code 8 in its block bench against
  500 fF on the schematic (top plates and drain bus over the substrate, bottom-plate tracks), and the drawn switch
  adds 27 fF (its finger stripes: 15 fF drain-source, 8 fF drain-gate); the top's drain-wire estimate fell from 10
  to 8 fF only. Fix: the bank's fixed part and steps re-sized on the extracted bank (entries in the bank section).
- **The drawn switch misses its section-2 drain-capacitance estimate (open).** core_sw on the extracted switch:
  94.1 / 96.4 / 92.6 / 98.8 fF (tt / ss_hot / ff_hot / fs_cold) against the row's 85 fF, from the architecture's
  first estimate of C_db + C_gd (60-85 fF) for the device alone; the schematic device gives 67.1 fF at tt. Two
  drawings were tried (full-length straps: 105.6 fF; half-length straps: 94.1 fF; stripes without metal 1 raised
  it). The excess is shunt capacitance that the bank's fixed part gives up, so the Class-E shunt is unchanged; the
  row stays pending with its figure.
- **The trim search found no minimum near the committed code** (extracted core, the re-wired driver, Ls 107 nH,
  `make sweep-trim` at tt): |v_on| 0.13-0.54 % from code 0 to 7 with no clear minimum, the least at code 2; with
  code 2 committed and the bank fault applied, the search still chose code 2 (fault not caught). Cause: below the
  knee the drain reaches 0 V before the gate reaches V_th; as the gate rises the switch conducts in reverse and
  holds the drain near V_G - V_th, which is 0 V at the threshold crossing, so every code with less capacitance reads
  nearly zero: with zero drain slope at turn-on the least-|v_on| search is one-sided. Fix: a larger Ls leaves the
  drain still falling at turn-on at the optimum, so less capacitance reads as a negative v_on again. Sweeps of all
  16 codes at tt: Ls 100 nH, a shallow bowl (least 3.0 % at code 5); 107 nH, flat; 111 nH, least 0.28 % at code
  8 (neighbours 0.88 / 0.53 %, +1.06 dBm); 113 nH, 0.05 % at code 9; 116 nH, 0.18 % at code 10 (+0.73 dBm). The
  board took 111 nH; with the 275-ohm match of the section below it takes 109 nH.

### The headline at typical: the recorded attempts (pout_headline >= +1 dBm, eta_total_typ >= 45 %)

1. **Design point** (160 um switch, 240 nH choke, resized bank; first-circuit drive; schematic; pa bench at tt):
   +1.14 dBm, overall efficiency 41.6 % (gate rail 1.19 mW at 160 um). Output met, overall missed: the gate rail.
2. **Gate-rail cut on the schematic** (on-time limit in, ls25's pull-down gated by YB, drv_pre resized; three
   sizings of drv_pre/drv_out recorded in the gate-drive section): 1.16 mW at tt against the 1.0 mW budget; the
   smaller chains (0.92-1.04 mW) lost the turn-on voltage at ss_hot (up to 19 %) or the duty at the crossings.
3. **Extracted core, leaner driver wiring** (drv2 layout; sizes for the ss_hot fall): the drawn cells' wiring adds
   about 62 fF switched at 2.5 V (0.155 mW); the leaner wiring took 0.02 mW back: gate rail 1.28 mW at tt.
   With Ls 111 nH and code 8 (make sweep-trim): +1.06 dBm and 40.3 % overall at tt (the sign-off run's figures
   are in the README).
4. **Load network retuned for the modulator's supply path** (design review Q3; the match for 275 ohm, Ls 109 nH;
   extracted core; pa bench at tt): +1.096 dBm and 39.7 % overall, against +0.977 dBm with the modulator in
   the path on the 283-ohm board. Output met; overall still missed (section below).

Analysis: the overall efficiency at tt is P_out / (P_drain + P_gate + P_logic) = 1.28 / (1.78 + 1.28 + 0.10) mW.
45 % would need the gate rail near 0.9 mW with the same drain; the switch's own gate charge is 0.57 mW at
160 um and the chain into it (ls25 0.10, drv_pre 0.37, drv_out's own 0.24 mW) is held up by the ss_hot edges
(turn-on voltage <= 10 %, the drawn driver's fall <= 350 ps and rise <= 700 ps) and the duty spread. A narrower
switch gives up the output (sizing report: 150 um, +1.01 dBm before the drawn core's buses). The product's "about
2.6 mW in total" is out of reach at +1 dBm with this switch and driver: 3.1-3.2 mW (stretch, printed).

### The headline with the modulator in the supply path (design review Q3)

With the modulator between VPA and the choke, the drain supply reaches the choke through the VPA bond wire
(0.2 ohm), the VPA wiring estimate (0.15 ohm), mod fully on (1.51 ohm at tt), the VMOD wiring estimate (0.15 ohm)
and the VMOD bond wire (0.2 ohm), about 2.2 ohm against the stage's DC input resistance of about 350 ohm. The
pa bench at tt read +0.977 dBm against the row's +1 dBm. The load network was retuned instead of the supply
path, because the path cannot return the loss: with all of it taken to 1 mohm the output is only +1.044 dBm.
The other 0.016 dB of the +1.06 dBm that the board gave before the modulator goes with the choke's supply end,
which now sees VMOD's bond wire, pad and Cmod instead of an ideal source (not split further).

The L-match now presents 275 ohm (Cm 2.939 pF, Lm 42.02 nH, solved with its coil by the steady state's l_match
routine) instead of the sizing report's 283 ohm, and Ls is 109 nH instead of 111 nH. The lower load resistance
needs more shunt capacitance and moves the trim's zero up by about 1.5 codes; the smaller Ls moves it back onto
code 8. Both raise the output. The sizing rule of the specification (the load sized for 0 dBm at 0.7 V with a
lossless Class-E stage, near 283 ohm) is kept as the basis, and the 3 % lower resistance covers the supply
path's loss. The peak drain voltage depends on the supply, not the load, and stays near 3.5 V at tt.

The runs are listed in the following table. Each is the pa deck at tt as `signoff sim signoff/autern.toml pa
--corner tt` writes it (core extracted, buf18, ls25 and mod schematic, code 8 unless named), with the one change
given; the last row is the signoff run of the committed board. The turn-on voltage is the pa bench's worst
cycle with its sign (negative: the drain is below 0 V when the gate crosses V_th).

| run | change | output (dBm) | v_on (%) | overall (%) | kept |
|---|---|---|---|---|---|
| base | 283 ohm, Ls 111 nH (committed before) | 0.977 | +0.16 | 39.33 | no, the headline is missed |
| path at 0 ohm | mod bypassed by 1 mohm, both wiring estimates and both bond wires' 0.2 ohm at 1 mohm | 1.044 | 0.09, either sign | 40.03 | diagnostic only |
| mod 1.5x | mod's last segment 1766/0.15 um (nf 354) instead of 1178/0.15 um | 0.987 | +0.17 | 39.43 | no, +0.010 dB for 50 % more segment gate |
| Ls 110 | Ls 110 nH | 1.009 | +0.45 | 39.46 | no, the zero moves towards code 7 |
| 270 ohm | match for 270 ohm, Ls 111 nH | 1.066 | -1.09 | 39.55 | no, the zero lies near code 9.8 |
| 270 ohm, Ls 107 | match for 270 ohm, Ls 107 nH | 1.196 | +0.26 | 40.06 | no |
| 270 ohm, Ls 108 | match for 270 ohm, Ls 108 nH | 1.164 | -0.10 | 39.94 | no, more than needed and 4.5 % from 283 ohm |
| 275 ohm, Ls 110 | match for 275 ohm, Ls 110 nH | 1.063 | -0.30 | 39.60 | no, 0.06 dB of margin and the zero above code 8 |
| 275 ohm, Ls 109, code 7 | as committed, code 7 | 1.169 | -0.50 | 39.87 | neighbour |
| 275 ohm, Ls 109, code 9 | as committed, code 9 | 1.020 | +0.75 | 39.54 | neighbour |
| committed | match for 275 ohm, Ls 109 nH (signoff run) | 1.096 | +0.05 | 39.73 | yes |

The options on the supply path were weighed on the 0-ohm run, which gives about 0.03 dB for each ohm of the
path at tt. Halving mod's on resistance (a last segment twice as wide, about 0.75 ohm less) would give about
+0.02 dB and raise the segment gates from 1.3 to about 2.3 pF, so SEG15's gate (its inverter is sized for 1 pF
and was not changed) would take most of a 64 MHz clock to rise at ss_hot. A double bond on VPA and VMOD (a package choice) takes 0.2 ohm off the path, about
+0.006 dB. A shorter or wider supply path in the top's estimates is not justified until mod is drawn, and the
whole 0.3 ohm of the two estimates is worth about 0.009 dB. These three were estimated from the 0-ohm run, not
run, apart from the 1.5 times wider last segment in the table.

The committed board at the four corners is compared with the sign-off run of the 283-ohm board (2026-12-23,
21:03 UTC, the datasheet's results) in the following table. Each figure is from `signoff sim
signoff/autern.toml pa --corner C --samples 0` (core extracted, buf18, ls25 and mod schematic, code 8), with
the earlier figure in parentheses.

| row | limit | tt | ss_hot | ff_hot | fs_cold | least margin |
|---|---|---|---|---|---|---|
| output power (dBm) | ≥ -3; ≥ +1 at tt (stretch) | 1.096 (0.977) | -1.02 (-1.11) | 2.28 (2.16) | 0.40 (0.27) | 1.98 dB at ss_hot; 0.096 dB over the headline |
| drain efficiency (%) | ≥ 50 | 69.2 (69.5) | 64.4 (64.8) | 67.7 (68.1) | 71.1 (71.4) | 14.4 points at ss_hot |
| overall efficiency (%) | ≥ 30 | 39.7 (39.3) | 33.3 (33.0) | 40.6 (40.2) | 35.4 (34.9) | 3.27 points at ss_hot |
| turn-on voltage (% of peak) | ≤ 10 | 0.05 (0.16) | 6.30 (6.42) | 3.24 (3.14) | 2.71 (2.58) | 3.70 points at ss_hot |
| peak drain-source voltage (V) | ≤ 5.0 | 3.47 (3.46) | 2.71 (2.70) | 4.02 (4.02) | 3.33 (3.31) | 0.977 V at ff_hot |
| peak drain-gate voltage (V) | ≤ 5.0 | 3.47 (3.45) | 2.70 (2.69) | 4.01 (4.01) | 3.33 (3.31) | 0.988 V at ff_hot |
| total DC power (mW) | ≤ 5 at tt | 3.24 (3.18) | | | | 1.76 mW |
| off bit's bottom plate, whole run (V) | ≤ 5 | 3.24 (3.23) | 2.67 (2.67) | 3.52 (3.52) | 2.85 (2.84) | 1.48 V at ff_hot |

The same runs give the crossings: 3.63 % of turn-on voltage at ss, -40 C (row ≤ 10 %) and 32.1 % overall at
ff, 85 C with a 0.7 V drain (row ≥ 30 %, 31.7 % before). The drain supply draws more (1.86 against 1.80 mW at
tt) and the stage's DC input resistance falls by about 3 %, which the mod_dc bench now uses (section
"Drain-supply modulator"). Every mod_dc row holds at the four corners with mod unchanged: fully on 1.51 /
2.76 / 1.21 / 2.50 ohm (≤ 4), least step 15.3 / 9.7 / 15.8 / 13.3 mV (≥ 1), 0.147 uA from VPA in an off bit
at ff_hot (≤ 20) and a bleed of 31-42 ns (≤ 125).

The trim bench at tt (`signoff sim signoff/autern.toml trim --corner tt`) gives |v_on| of 0.50 / 0.05 / 0.75 %
at codes 7 / 8 / 9, so the committed code 8 is still the best (code_error 0). The 16-code sweep on the same
board (*Trim sweep at tt*) has its least |v_on| at code 8 and 0.76-1.40 % over codes 0-6, where the drain
reaches 0 V before the gate's threshold, against 1.39-1.95 % there on the 283-ohm board. The bank
fault (unit MIM 2.95 um instead of 3.25 um, applied to a copy) is still caught: the trim bench then reads 1.53 /
1.40 / 1.15 % at codes 7 / 8 / 9 and picks code 9.

The keyed bench was run once on the new board at tt (`signoff sim signoff/autern.toml ook --corner tt`): +1.10
dBm on the plateau (row ≥ -3, and ≥ 0 at tt), a drain peak of 2.96 V over the run (≤ 5.0), a drop of 0.44 % of
VPA across the modulator (≤ 1.5 %), VMOD at the release 6 uV and the envelope's rise and fall 144 and 176 ns.
Its park step is 6.80 % of the plateau against the 1 % row, still missed for the reason recorded in the keyed
amplifier's section. The stuck bench at ff_hot gives a drain peak of 4.48 V (4.47 V before) and 4.60 V at ff,
-40 C with the high supplies (4.57 V before), both under 5.0 V, with one gate pulse. The keyed bench at the
other corners, the duty, pd and model benches, the mismatch rows and the stuck-length sweep were not run on this
board.

## The behavioural model (model/autern_pa.va, benches/model.py)

Figures from the model bench at each corner (`signoff sim signoff/autern.toml model --corner C`) on the
extracted core, committed code 8, unless another run is named; "model" is the Verilog-A model with the
parameters of that corner's block runs, "transistors" the pa deck run beside it.

- **The first model agreed on output power but chose the wrong trim code.** With C_gd on the drain as a fixed
  capacitance weighted by Choi and Long's equation 9 (weight 1.27 for the square drive), the model agreed with
  the transistors within 0.21 dB at tt (inside the 0.5 dB row), but its own 16-code search chose code 14,
  six codes from the committed one. Cause: the switch alone, driven by the pa run's own drain and gate
  waveforms, showed its fundamental drain current's reactive part 0.44 mA away from the lumped model's: the
  square drive moves C_gd's charge on the gate's edges, while the drain is near 0 V, not spread over the off
  time, and the forming channel draws charge from the drain as the gate rises (27.5 fC at V_th at tt), which
  no drain capacitance holds. Fix: C_gd as a branch from the drain to the gate input (the bench builds the gate
  as an input voltage from the drive run's edges and duty), and the channel's charge q_ch(V_GS) measured with
  the drain held at 0 V. The model then chose code 8 at tt and agreed within 0.07 dB.
- **C_gd at 0 V is not its average.** C_gd at V_DG = 0 is 62.7 fF but its charge average over the drain's
  swing 54 fF at tt; the 9 fF between them moved the model's trim search. Fix: C_gd(V) and
  C_ds(V) as junction-law charges, fitted to the block run's charge steps (params.fit_cap_law, within 5 % above 0.1 V).
- **C_gd's fit failed at the hot corners.** The first extraction took C = i / (dV/dt) on the drain ramp; the
  time step's noise in dV/dt made the C_gd fit fail its own 5 % check at ss_hot and ff_hot. Fix: capacitance
  from the charge moved between voltage steps (params.c_from_ramp, dQ/dV over 50 mV), tested on synthetic ramps
  (tests/test_params.py).
- **The bank does not act larger at turn-on than its capacitance.** The first circuit's trim search sat about
  3 codes from the sizing script, read at the time as the bank acting larger at turn-on. The bank alone under
  the pa run's own drain waveform gave 305.4 fF and 29.9 ohm at code 8, its AC values (305.9 fF, 29.4 ohm):
  it is linear. The codes came from the switch's edge charges above, which the sizing script's steady state
  holds only as a lumped edge charge.
- **The model's best code at the other corners is not the committed code** (model bench, `make
  sweep-trim-corners`, the record "Trim sweep at every corner"): 4 at ss_hot, 12 at ff_hot, 12 at fs_cold
  with the two-branch bank below (5, 13 and 12 with the series bank). Not a failure: one code, chosen at
  typical, serves every corner (the turn-on voltage row holds at every corner with code 8: transistors 6.42 /
  3.15 / 2.58 % at ss_hot / ff_hot / fs_cold), and the model's row on the trim code is judged at tt only. The
  model's turn-on voltage at code 8 (6.61 / 3.59 / 3.14 %) is within 0.6 points of the transistors' at each
  corner.
- **The model's trim search picked code 7 at tt once the modulator was in (design review Q2).** The cause
  was the bank, not the supply path. Scratch copies of the model deck and the pa deck at tt, codes 7 and 8,
  on the extracted core, gave the drain voltage at the gate's threshold crossing (signed) as shown in the next table.

  | case | transistors, code 7 / 8 (mV) | model, code 7 / 8 (mV) |
  |---|---|---|
  | board as built | -14.4 / +4.2 | +3.4 / +19.4 |
  | VMOD's bond wire and Cmod taken off | -23.6 / -4.8 | -6.7 / +9.4 |
  | model deck, the extracted bank in place of the model's | | -22.2 / -3.3 |
  | model deck, the extracted switch in place of the model's | | +1.3 / +15.4 |
  | model deck, the bank as a parallel G-C at 400 MHz | | -41.7 / -20.9 |
  | model deck, the two-branch bank (fix) | | -22.5 / -3.5 |

  VMOD's bond wire and Cmod move both by the same +10 mV, about half a code, so the board and the modulator
  are modelled alike. The model's zero already lay about one code below the transistors' (14-18 mV at
  turn-on), and the half code carried it past the midpoint between codes 7 and 8. Before the modulator the
  same offset gave the near tie at code 8 that the search had then. The extracted bank alone removes the
  offset; the extracted switch moves it by 2-4 mV. The bank had been a series R-C at 400 MHz (29.4 ohm with
  305.9 fF at code 8), which is right at the fundamental but puts the off plates' loss in series with the
  whole bank. Its admittance over frequency shows two parts. The on bits' switches give a series resistance
  that does not change with frequency (11.4 ohm at code 15, where every bit is on). The off plates' bias
  parts give a conductance that rises with frequency and levels off (code 0: 23 uS at 400 MHz, 43 uS at
  3.2 GHz). Where that loss sits moves the turn-on by more than a code, as the parallel G-C case shows.
  Fix: the bank's block run (benches/model_bank.spice) takes its admittance at 400 MHz and its harmonics up
  to the fifth at every code, and the model's bank is two series R-C branches fitted to it
  (params.fit_bank_branches, within 1 % in susceptance and 5 % in conductance). At code 8 and tt this gives
  10.8 ohm with 302.5 fF beside 57 kohm with 9.2 fF, which in the model deck gives the extracted bank's
  turn-on within 0.4 mV. The board, the switch and the modulator's series resistance are unchanged, and
  every value still comes from the corner's block runs.
- **Figures with the two-branch bank.** The model bench at each corner (`signoff sim signoff/autern.toml
  model --corner C --samples 0`, extracted core, buf18, ls25 and mod schematic) gives the figures in the
  next table.

  | figure | tt | ss_hot | ff_hot | fs_cold |
  |---|---|---|---|---|
  | model against transistors, output at code 8 (dB) | 0.030 | 0.088 | 0.032 | 0.011 |
  | model's best code by least turn-on voltage | 8 | 4 | 12 | 12 |

  At tt the model's turn-on voltage at codes 6 to 10 is 1.26 / 0.76 / 0.12 / 0.80 / 1.79 %, the
  transistors' 1.05 / 0.50 / 0.16 / 0.95 / 1.83 % (trim bench on all 16 codes at tt, the record "Trim sweep
  at every corner"). With the series bank the agreement in output was 0.07-0.14 dB. The bank fault (unit
  MIM 2.95 um) applied to a scratch copy and built with `make netlists layout model` gives 263 fF at code 8
  (305.9 fF without it), and the model's search at tt picks code 12 (turn-on 0.13 %, 1.72 % at code 8),
  code_error 4, so bank_unit_mim_small_model is caught again. The fault's other rows and the full
  sign-off were not run on this change.

## Drain-supply modulator (cells/mod.sch, benches/mod_dc.spice)

The modulator is 16 thermometer segments of nfet_01v8_lvt from VPA to VMOD (body at VSS), each gated by its
own AND of SEGk and PD's inverse on VDDL, a bleeder nfet_01v8 (8/0.15 um) from VMOD to VSS gated by BLEED and
not PD, and a pfet_01v8_hvt header (200/0.15 um) from VDDL to VDDS that PD opens. Each segment is sized at its
own code (design review K4). With the lower codes in place, segment k carries the rest of V_k / R_dc at
V_GS = VDDL - V_k and V_DS = VPA - V_k, where V_k follows a logistic in the code (50 % at code 8, scale 2.5
codes) taken to 0 at code 0 and to the full-on VMOD at code 16. The sizes were solved at tt (R_dc 354 ohm)
from DC sweeps of single lvt devices (source swept from 0 V to VPA, gate at VDDL, drain at VPA). Codes 1-4
keep W = 0.42 um and set their current by L (1.29, 0.71, 0.36, 0.19 um), because near the foot a segment
sees V_GS close to VDDL and acts as a current source. From code 5 on L = 0.15 um. The last segment holds
1178 of the 1419 um, because VMOD moves little near the top.

Figures from the mod_dc bench on the schematic (`signoff sim signoff/autern.toml mod_dc --corner C`), the
modulator alone with a resistor of the stage's DC input resistance on VMOD, VPA through the supply's bond
wire, SEG and BLEED through 1.5 kohm. VMOD at each code as a share of VPA at the pin is given in the table
below, with the K5 crossing (ss_hot's process and supplies at -40 C with a 0.9 V drain, `--at temp=-40 --at
vdd=0.9`, R_dc kept at ss_hot's value). This table was run with the stage resistances of the 283-ohm match
(354 / 408 / 333 / 327 ohm). The 275-ohm match (section "The headline with the modulator in the supply
path") lowered them to 344 / 399 / 325 / 318 ohm, and the 50 % point then moves by 0.05 to 0.06 codes.

| code | tt (%) | ss_hot (%) | ff_hot (%) | fs_cold (%) | ss, -40 C, 0.9 V (%) |
|---|---|---|---|---|---|
| 1 | 1.97 | 1.42 | 1.94 | 1.95 | 1.84 |
| 2 | 4.77 | 3.53 | 4.75 | 4.60 | 4.21 |
| 3 | 8.67 | 6.49 | 8.88 | 8.14 | 7.27 |
| 4 | 13.86 | 10.55 | 14.64 | 12.42 | 11.09 |
| 5 | 20.83 | 16.43 | 22.23 | 18.10 | 16.28 |
| 6 | 29.23 | 23.96 | 31.09 | 25.19 | 22.73 |
| 7 | 39.15 | 33.19 | 41.41 | 33.83 | 30.43 |
| 8 | 49.81 | 43.35 | 52.25 | 43.46 | 38.74 |
| 9 | 60.45 | 53.84 | 62.64 | 53.70 | 47.34 |
| 10 | 70.33 | 64.13 | 72.16 | 63.99 | 56.01 |
| 11 | 78.64 | 73.17 | 80.22 | 73.09 | 63.64 |
| 12 | 85.39 | 80.86 | 86.69 | 80.66 | 70.12 |
| 13 | 90.71 | 87.27 | 91.69 | 86.89 | 75.75 |
| 14 | 94.69 | 92.39 | 95.33 | 91.95 | 80.80 |
| 15 | 97.53 | 96.31 | 97.86 | 95.97 | 85.65 |
| 16 | 99.52 | 99.28 | 99.58 | 99.18 | 92.79 |

At tt the curve lies within about 1 point of a raised cosine scaled to the full-on VMOD. The block's
figures at each corner are listed in the next table, from runs at the present stage resistances (the crossing's
in the last column, from the earlier run at 408 ohm).

| figure | tt | ss_hot | ff_hot | fs_cold | ss, -40 C, 0.9 V | row |
|---|---|---|---|---|---|---|
| resistance fully on, ron_full_ohm (ohm) | 1.51 | 2.76 | 1.21 | 2.50 | 31.5 | ≤ 4 at the four corners |
| drop fully on (% of VPA) | 0.44 | 0.69 | 0.37 | 0.78 | 7.17 | |
| 50 % point, half_code (code) | 8.08 | 8.68 | 7.85 | 8.70 | 9.31 | |
| least step, step_min_mv (mV) | 15.3 | 9.7 | 15.8 | 13.3 | 16.6 | ≥ 1 |
| VPA in an off bit, ivpa_off_ua (uA) | 0.002 | 0.015 | 0.147 | 0.00001 | 0.00002 | ≤ 20 at ff_hot |
| bleed of 47 pF to 5 mV, bleed_ns (ns) | 31.5 | 41.8 | 31.7 | 30.6 | 35.7 | ≤ 125 |
| header drop at 1 mA, vdds_drop_mv (mV) | 21.3 | 26.5 | 19.3 | 22.4 | 27.2 | |
| VDDL in power-down, ivddl_pd_na (nA) | 0.12 | 0.10 | 1.97 | 0.07 | 0.07 | |
| segment gates, seg_gate_pf (pF) | 1.32 | 1.30 | 1.44 | 1.24 | 1.12 | |

With PD high and every SEG still high, VMOD falls to 0.7 uV at tt (vmod_pd_mv), so PD alone turns every
segment off. SEG15's gate (about 1 pF) rises in 7.5 ns and falls in 5.7 ns (10-90 %, ss_hot, a scratch copy
of the bench), inside one 64 MHz clock.

- **The full-on drop at the K5 crossing is 64.5 mV (7.2 % of the 0.9 V drain, 31.5 ohm), not the review's
  estimate of 45 mV (17 ohm).** Cause: the source sits near 0.84 V over the body at VSS, and the body effect
  lifts the lvt threshold at ss and -40 C close to the 0.72 V of V_GS that a 1.62 V logic supply leaves, so
  the segments work just above threshold. The sizing tables (with 327 ohm) give 26.8 ohm at this width and 22.0
  ohm at 1.5 times it, so width buys little there. Not fixed: the architecture allows a larger drop at this crossing
  if every binding row holds there, which the keyed and pa benches at the crossing must show (about
  -0.65 dB of output from the drop alone, as the drain power goes with the square of VMOD).
- **The first header (100/0.15 um) dropped 42.7 mV at a 1 mA load at tt.** Fix: 200/0.15 um, 19-27 mV over
  the corners, with 2.0 nA from VDDL in power-down at ff_hot (header and gates, VDDS held near 0 V by its load).
- **The first gate-charge figure read 7.9 pF at tt.** Cause: case A's VDDS carried a 100 kohm load, so the
  header's 18 uA was integrated with the gates' charge. Fix: case A leaves VDDS unloaded (1.32 pF).
- **A stage resistance picked by temperature voided the first run.** Cause: the deck gets `.temp` but no
  temperature parameter, so the `.param` expression was undefined. Fix: the value is picked by the corner's
  rails (a corner run at another temperature keeps that corner's value).
- **Nodes named like a parameter broke the control block.** Nodes TCODE, TFALL and TPD, which carry the
  times into `.control`, were read there as the parameters tcode, tfall and tpd ("indexing a scalar"). Fix:
  the nodes are NCODE, NFALL and NPD.
- **A plain ngspice deck refused the 1178 um segment ("could not find a valid modelname").** Cause: the kit's
  lvt model bins stop at W = 1010 um, and without ngspice's hsa compatibility mode a bin is chosen by total W,
  not by finger width (4.99 um here). signoff's runs set that mode; a stand-alone deck needs
  `set ngbehavior=hsa` in its .spiceinit.

### The modulator drawn and extracted (layout/core.tcl)

The 16 segments lie in one row in code order, each nfet_01v8_lvt in its own VSS guard ring, the rings tied
on an m1 line along their tops and down to the VSS rail at the right end. VPA's bus lies above the row and
VMOD's below it, each 12 um of m3 under 12 um of m4 (via3 strips every 1.2 um), and both are pinned on m4 at
the right end, beside segment 15, which carries about 83 % of the current fully on. Every drain stripe
rises on m2 into VPA's bus and every source stripe falls into VMOD's, with a via2 along each strap. Under
VMOD's bus lies one column of gate logic a segment (the NAND's pfets over its nfets, then the inverter),
between a VSS rail (m3) at the bottom edge and a VDDL rail (m3) above the pfets, with PDB on an m3 track
through every column. Each column's output rises on m2 under VMOD's bus to its segment's gate strap, so the
small segments sit 7.2 um apart, at the column pitch. Left of the row are the bleeder (8/0.15 um, its
drain up into VMOD's bus) with its own column, the PDB inverter, the 200 um header and its 50 um gate
resistor in four 12.5 um segments. The SEG, BLEED and PD_INT pins are on m2 at the bottom edge, PD on m2
at the left edge, VDDS on m2 under the header. The cell is 275 x 39 um (10762 um² in the lvs check).

Fully on, the buses come to 0.096 ohm each by squares (m3 and m4 in parallel, each finger's current
weighted by its W/L from its own x to the pins; the layout script prints it), 0.19 ohm from the VPA pin
to the VMOD pin. The amplifier's configuration extracts mod with capacitance only, so the top holds this
resistance in its VPA and VMOD wire estimates (0.19 ohm each with the pad routes, about 60 um of 12 um m4
under m5). The core configuration extracts mod with resistance (`parasitics = "rc"`), and its row
mod_ron_drawn (core_mod bench: all 16 segments on, VDDL at the corner, the stage as its DC input
resistance and 47 pF on VMOD through the bond wire) reads the table's first line.

| figure (tt / ss_hot / ff_hot / fs_cold) | schematic | extracted, C | extracted, RC |
|---|---|---|---|
| resistance fully on, VPA pin to VMOD pin (ohm) | 1.51 / 2.76 / 1.21 / 2.50 | 1.42 / - / 1.11 / - | 1.95 / 3.24 / 1.65 / 3.01 |
| drop fully on (% of VPA) | 0.44 / 0.69 / 0.37 / 0.78 | 0.41 / - / 0.34 / - | 0.56 / 0.80 / 0.50 / 0.94 |

The schematic column is the mod_dc bench of the sign-off run, the C column the mod_dc bench with mod
extracted (`signoff sim signoff/autern.toml mod_dc --corner C`), the RC column the core_mod bench
(`signoff sim signoff/autern_core.toml core_mod --corner C`); a dash was not run. The other mod_dc figures
with mod extracted (C), against the schematic: at tt the 50 % point at code 7.94 (8.08), the least step
15.3 mV (15.3), the bleed 28.2 ns (31.5), the segment gates 1.53 pF (1.32), the header's drop at 1 mA
19.1 mV (21.3); at ff_hot VPA's off-bit current 0.157 uA (0.147), the bleed 28.1 ns (31.6), the least step
14.5 mV (15.8). The extracted segments carry no nrd or nrs, so their source and drain diffusion is lighter
than the schematic's, which is why the C column reads below the schematic.

- **The RC extraction reads 0.54 ohm above the C extraction at tt, against 0.19 ohm of buses by squares.**
  Cause: Magic ties each finger's source and drain terminal to its m1 stripe through its own model of the
  access (185 ohm a diffusion contact, 120 ohm/sq of diffusion from a point terminal, 47 to 3000 ohm a
  terminal here), which the device model already holds in part. A linear solve of the extracted VPA and
  VMOD networks with each finger's current set by its W/L gives 0.27 and 0.28 ohm. Not changed: the row
  reads high by up to about 0.35 ohm and still holds 4 ohm at every corner (3.24 ohm at ss_hot).
- **The generator lays thin-oxide fingers of L = 0.15 um at a 0.48 um pitch**, not the 0.475 um that the
  layout script's table gave nfet_01v8, so the straps of the 236-finger segment would have drifted 0.6 um off
  its last stripes. Fix: the modulator's devices are laid out again at 0.48 um, and each generated cell's
  width is checked against its stripes (the script stops on a mismatch).
- **The first drawing had 312 Magic DRC errors of m1 area.** Cause: on the single-finger logic devices the
  gate pad at the end that no strap reaches is 0.29 x 0.23 um of m1, under the 0.083 um² least area. Fix:
  those pads lengthened to 0.3 um.
- **VPA's and VMOD's planes 0.3 um apart broke the wide-metal spacing** (0.4 um beside m3 or m4 wider than
  3 um). Fix: 0.4 um between them.
- **The first LVS had PD_INT shorted to PDB and every segment gate open.** Causes: the PDB inverter's input
  jog crossed its own output strap, and each column's output rose to its segment only from the VDDL rail,
  not from the inverter's drains. Fix: the inverter's input via moved onto an m1 stub left of its gate strap,
  and the output strap run from the pfet's drain.

With mod extracted (C) and the rest as signed off, the pa bench at tt gives +1.098 dBm (schematic +1.098),
drain efficiency 69.30 % (69.31), overall 39.77 % (39.77), turn-on voltage 0.042 % of peak (0.041) and
3.238 mW (3.238) (`signoff sim signoff/autern.toml pa --corner tt`). The ook bench at tt gives +1.098 dBm
on the plateau (+1.099), drain peak 2.958 V (2.957), 10-90 % rise and fall 143.8 and 176.2 ns (143.9 and
176.0), largest step 3.87 % during a ramp (3.86) and 3.03 % at the reversal (3.12), the park step 6.80 %
(6.80, still out of reach), VMOD at release 0.011 mV (0.003), the modulator's drop 0.41 % of VPA (0.44),
VPA's off-bit current 0.020 uA (-0.001) and the off bit at -73.0 dBc (-73.8)
(`signoff sim signoff/autern.toml ook --corner tt`). Every row of the two benches moves by less than its
margin. The extracted modulator holds 426 devices against 123 in its schematic (one a finger: segment 15
alone is 236), so the amplifier's runs slow down: the pa bench at tt took 2.0 minutes against 0.9, the ook
bench 22 minutes against 6.6 (wall clock, one thread, on a machine shared with other runs).

- **The extracted modulator made every amplifier run two to three times longer.** Cause: Magic extracts
  one device a finger, and the widest segments were drawn in fingers of about 5 um (segment 15 in 236,
  segment 14 in 28, segment 13 in 10), so the amplifier's runs carried 426 of mod's devices and their
  coupling capacitors. CI would have run past its time on a small machine. Fix: segments 13 to 15 in fingers
  of about 20 um (nf 2, 7 and 59, the same W), which the switching of a supply segment once a ramp does not
  mind, and the buses as wide as the taller row (21.8 um each), so the bus resistance by squares fell to
  0.016 ohm each. mod now extracts to 220 devices, passes DRC and LVS (10639 um²), and the top's VPA and
  VMOD estimates hold 0.11 ohm each. A pa run at tt of the extracted macro takes 91 s with mod drawn
  against 64 s with mod's schematic in its place (the same deck, by hand, on a shared machine).

## Sequencer (rtl/ook_seq.sv, flow/)

The sequencer keeps the segment code as a 16-bit thermometer shift register, so a clock can move the code by one
step at most, whatever DATA does. A 3-bit timer that saturates at 7 paces the steps (a step is due once the code
has been held 2^RAMP clocks) and counts the 8 clocks of hold-off and settle. Three kit clock gates
(sky130_fd_sc_hd__dlclkp_1) feed the segment register (enabled on a step), the control registers (enabled when
their next value differs) and the reset synchroniser (enabled until its release). In the on state and in a
resting hold-off, only the two data-synchroniser flops and the three gates see the clock. Two timing choices
follow from the state table. The step out of key takes its direction from the synchronised DATA like every
other step, so a bit that has already ended goes to settle with no segment turned on. A settle with DATA high
ramps up at the next step time, so the ramp keeps its cadence through code 0.

Figures below are from `signoff sim signoff/autern.toml BENCH` (seq and flow once, seq_power at each corner)
on the committed tree.

- **The gate netlist merged DATA with the synchronised data.** The first power run stayed in hold-off at every
  clock, with DATA at 0.26 V. Cause: the RTL's internal net `data` and the port `DATA` are one node in SPICE,
  which folds case, so the synchroniser's output fought the pin. Fix: the net is `data_now`, and
  flow/netlist.tcl stops on any two nets whose names differ only in case.
- **The stock clock tree spent the on state's budget.** The flow's defaults built 17 clock buffers, all
  clkbuf_16, with a chain of three on the ungated root that balanced its latency against the gated branches.
  Fix: CTS_ARGS with clkbuf_2 as root and tree buffer, no insertion delay and no dummy loads. The tree now has
  12 buffers, 3 of them on the root.
- **The reset synchroniser was clocked in the on state.** Its two flops hold still once the reset is released,
  and cost about 5 uW of clock power at tt. Fix: a third clock gate, enabled while the reset is asserted.
- **The first power deck took 8 minutes for 200 ns.** Cause: a 10 ps print step, which ngspice also takes as
  the largest time step. Fix: 500 ps. A corner now takes about 5 minutes, most of it model loading and
  device evaluation.
- **The power bench reads low (open, noted).** The kit's standard-cell SPICE gives its transistors no junction
  areas, and the synthesis netlist has neither the clock tree nor wires. As a check, the routed netlist
  (6_final.v, converted by flow/netlist.tcl with SEQ_ROUTED) gave 0.0124 mW at tt in the same bench before the
  reset gate was added, against 0.0059 mW for the synthesis netlist. OpenSTA's report_power on the routed
  design (`make flow-power`), with its SPEF and the activity of an Icarus run of the routed netlist in the on
  state, gives 0.0216 mW at tt, 0.0182 mW at ss_100C_1v60, 0.0248 mW at ff_n40C_1v95 and 0.0276 mW at
  ff_100C_1v95, the closest Liberty to ff_hot. The margin against the 0.03 mW of design review K1 is therefore
  about 8 % at the fast, hot corner, not the fivefold margin that the bench shows.

The seq bench runs 326,773 clocks in Icarus and compares every output with a reference model at each falling
edge (327,034 checks, 25 s). It covers a reversal in both directions at every code for every RAMP and PD
asserted and released in each sixteenth of the clock period. It also runs the rules without the model: a
thermometer code, no BLEED with a segment on, BLEED off one clock before the first segment, and no step larger
than one code. It gave 0 failures and 0 unknown outputs after reset. The planted fault
(tests/cases/faults/seq_reversal_restart.patch) gave 67,095 failures on a patched copy of the tree.

The flow (flow/run.sh, NUM_CORES = 2) takes 102 s. Its figures are in the following table.

| figure | slow (ss, 100 C, 1.60 V) | fast (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack, 5 % derate | 9.130 ns | 11.204 ns |
| worst hold slack, 5 % derate | 0.790 ns | 0.091 ns |
| routing violations | 0 | |
| antenna violations | 0 | |

The kit's fast Liberty is at 1.95 V, 0.03 V under the 1.98 V top of the logic supply, so the fast figures are
taken at 1.95 V. The routed design holds 28 flops, 3 clock gates, 12 clock buffers and 41 timing-repair buffers,
39 of the latter being delay cells that the hold repair added.

The seq_power bench gives the sequencer's supply power at 64 MHz for each corner, as the following table shows.
The bench drives the synthesis netlist, with RAMP = 0 for the ramp, and with PD asserted while CLK runs.

| corner | on (mW) | ramp (mW) | PD asserted, CLK running (mW) |
|---|---|---|---|
| tt | 0.00454 | 0.0306 | 0.0103 |
| ss_hot | 0.00359 | 0.0240 | 0.0081 |
| ff_hot | 0.00639 | 0.0433 | 0.0141 |
| fs_cold | 0.00359 | 0.0238 | 0.0080 |

## The keyed amplifier (cells/autern_pa.spice, benches/ook.spice, benches/ook_measure.py)

The macro gains the modulator between VPA and VMOD, and the ports VPA, VMOD, SEG15..SEG0, BLEED, PDG and VDDS.
The board feeds VPA through its bond wire, and VMOD leaves through a 100 fF pad and a bond wire to the choke's
supply end, where Cmod (47 pF, C0G) decouples it. The continuous-wave benches drive SEG high and BLEED and PDG
low through 10 kohm (benches/on_state.spice), which is the sequencer's on state. The top carries estimates of
the VPA and VMOD wiring to and from the modulator (0.15 ohm and 10 fF each), because mod is not drawn yet.
The figures below are from `signoff run signoff/autern.toml` of 2026-12-23 (20:00 UTC), with the core
extracted and buf18, ls25 and mod as schematic.

- **The sequencer's PDG cannot park the gate alone.** In power-down the header removes the sequencer's supply,
  so every output, PDG included, falls to about 0 V and would release the gate (about 1.3 mW of gate rail
  in power-down). Fix: buf18's PD inverter became a NOR of PD and PDG (M1, M2, M24, M25), so the PD pin
  parks the gate itself and PDG parks it in the sequencer's hold-off and power-down states (design review K1).
- **The modulator costs the continuous-wave headline about 0.08 dB.** At tt the output fell from +1.06 to
  +0.98 dBm, because the modulator (1.5 ohm), the wiring estimates and the two bond wires add about 2.2 ohm in
  series with the drain supply. Every binding row holds at every corner; the stretch row pout_headline
  (+1 dBm) now reads +0.977 dBm and is missed by 0.023 dB. Overall efficiency at tt is 39.3 % (40.0 % before).
- **The model's trim search moved by a code.** The model takes the modulator as a series resistance from a
  block run (benches/model_mod.spice, 1.81 ohm at tt) plus the top's wiring. Its output power still agrees
  with the transistors within 0.13 dB at every corner, but its least turn-on voltage at tt is now at code 7
  (0.15 % against 0.71 % at code 8), where the transistors keep code 8 (0.16 % against 0.50 % at code 7).
  Scratch runs of the model deck at code 8 showed the cause: the VMOD bond wire and Cmod alone take the
  model's turn-on voltage from 0.40 to 0.71 %, and 2 pF of modulator capacitance on VMOD changes nothing.
  Before the modulator the model's search was already a near tie (0.27 % at code 8, 0.29 % at code 7). The
  cause was later found in the model's bank, and fixed there (the behavioural model's section).
- **The pd bench with the sequencer behind its header.** With PD high, the carrier and CLK running and the
  gate netlist of ook_seq on the kit's standard cells, the power-down current is 98 / 91 / 119 / 79 nA (tt /
  ss_hot / ff_hot / fs_cold) against 16 nA at ff_hot before, most of it from VDDL (74 nA at ff_hot in a
  first run). The row's limit is 200 nA at ff_hot. The bench now takes about 5 minutes a corner.
- **The keyed bench runs the RTL in ngspice.** Icarus runs rtl/ook_seq.sv with the kit's functional model of
  the clock gate (benches/ook_cosim.sv maps the ports onto one input and one output vector, most significant
  bit first). The input bridges have equal thresholds at VDDL/2, and the outputs have 100 ps edges into
  2 kohm. CLK runs at 64 MHz with 200 ps edges and RAMP = 0. The run is 1.345 us at a 20 ps largest step and
  takes 9 to 10 minutes a corner with the other sign-off benches beside it (5.5 minutes on an idle machine).

The keyed bench's figures at the four corners are in the following table.

| figure | tt | ss_hot | ff_hot | fs_cold | limit |
|---|---|---|---|---|---|
| output power on the plateau (dBm) | 0.98 | -1.11 | 2.16 | 0.27 | ≥ -3, ≥ 0 at tt |
| drain peak over the run (V) | 2.93 | 2.29 | 3.45 | 2.75 | ≤ 5.0 |
| envelope rise, 10-90 % (ns) | 144 | 159 | 142 | 166 | |
| envelope fall, 90-10 % (ns) | 178 | 200 | 174 | 195 | |
| largest step between cycles in a ramp (% of plateau) | 4.4 | 4.2 | 3.9 | 5.1 | |
| largest step at the reversal (% of plateau) | 3.3 | 2.8 | 3.6 | 3.4 | |
| envelope at the reversal's dip (% of plateau) | 53 | 49 | 55 | 47 | |
| envelope when the gate parks (% of plateau) | 6.9 | 8.6 | 6.2 | 8.0 | ≤ 1 (unmet) |
| VMOD when the gate is released (uV) | 5.9 | 3.4 | 17 | 7.6 | ≤ 5000 |
| modulator drop on the plateau (% of VPA) | 0.42 | 0.67 | 0.36 | 0.75 | ≤ 1.5 at tt |
| output in an off bit (dBc) | -67.9 | -69.0 | -68.5 | -66.9 | |
| VPA's current in an off bit (uA) | 0.00 | 0.00 | 0.14 | 0.00 | ≤ 20 at ff_hot |

- **Parking the gate steps the envelope by 6-9 % of the plateau (design review K4, unmet).** Cause: with VMOD
  at 0 V the running gate still drives the drain through the switch's C_gd (about 54 fF against about 450 fF
  of shunt capacitance), so the drain swings about ±0.15 V at the carrier and the output holds 7.2 % of the
  plateau's amplitude (pa deck at tt with the drain supply at 0 V). That floor does not depend on VMOD, so
  no supply ramp or Cmod can take the envelope below it before the park, and the release steps it up by the
  same amount. Three attempts, each a scratch run at tt on the extracted core:
  1. As built: 6.9 % on the ook bench, 7.2 % on the pa deck at 0 V.
  2. A neutralising capacitor from drv_out's input (YB, the gate's complement) to the drain: 4.6 / 3.1 / 1.8 /
     0.44 / 0.68 % at 30 / 50 / 70 / 100 / 130 fF with the drain supply at 0 V. At 100 fF and 0.8 V the drain
     couples back into YB: duty 58.7 % (row 45-55 %), turn-on voltage 9.7 %, output +0.79 dBm, overall
     efficiency 36.1 %, before any retrim.
  3. A neutralising inverter on VDDG (5/8 um, L = 0.5 um) driven by the gate into 100 fF to the drain: 2.5 %
     at 0 V, and at 0.8 V the gate rail rises by 0.31 mW (1.59 mW), overall efficiency 35.9 % at tt, which
     would take ss_hot (33.0 % now) under the 30 % row.
  The row stays unmet in signoff/pending. A remedy that costs no efficiency would act on the gate drive's
  amplitude near the ends of the ramp, which the architecture's gate drive does not provide.
- **At the crossing ss, -40 C with a 0.9 V drain and a 1.62 V logic supply (design review K5)** the modulator
  has 31.5 ohm fully on (mod_dc). The pa bench there gives +1.24 dBm, 66.2 % drain and 42.3 % overall
  efficiency and 2.7 % turn-on voltage (`signoff sim signoff/autern.toml pa --corner ss_hot --at temp=-40
  --at vdd=0.9`), so every binding row holds. The keyed bench was not run at that crossing.
- **The stuck-length sweep predates the modulator.** doc/stuck-sweep.md was made on the macro before the
  modulator and the VMOD path were added. The stuck bench through the modulator gives 3.92 / 3.04 / 4.47 /
  3.69 V at the four corners and 4.57 V at ff, -40 C (stuck_vds_peak_ff_cold), all at the sweep's worst
  length of 1.85 ns or the bench's other lengths. `make sweep-stuck` was run again on 2026-12-24 through the modulator, on the 275-ohm board with the PD
  receiver: worst 4.626 V at ff, -40 C (1.85 ns, the stuck bench's own length), 4.511 V at ff_hot (2.05 ns),
  no length over 5.0 V and one gate pulse at every length (doc/stuck-sweep.md).
- **The gate's feedthrough at every corner (`make feedthrough`, doc/feedthrough.md).** The pa deck at drain
  supplies of 1, 20, 40, 60 and 100 mV and at the corner's own gives the output's fundamental as a phasor. At
  1 mV it holds 6.97 / 8.64 / 6.20 / 7.99 % of the plateau (tt / ss_hot / ff_hot / fs_cold), 108-110 degrees
  from the Class-E part, against 6.80 / 8.42 / 6.09 / 7.80 % for the envelope at the park on the keyed bench
  (sign-off run of 2026-12-24, 02:05 UTC): within 0.22 points at every corner. These phasors are what the keyed
  spectra's envelope model needs for its release and park steps; that model is not built yet.

## The keyed output's spectra (model/envelope.py, benches/spectra_keyed.py)

The transistors cannot run a long keyed sequence in CI's time, so the keyed stage has an envelope model.
VMOD at the choke's end is the charge on Cmod: the modulator's current at the present code flows in, and the
stage's DC input current flows out while the gate runs (the bleeder's in the hold-off). The output against
the plateau's is phi + (1 - phi) c(V), with c the Class-E part of the output against VMOD and phi the gate's
feedthrough, so both the release and the park step the envelope. Every parameter comes from runs that the
bench makes at the corner: the modulator's current at codes 0-16 with VMOD swept (benches/mod_codes.spice,
mod alone with its wires and bond wires), R_dc and c(V) from a supply sweep of the Verilog-A model on the
board (its Class-E part is its output less its own output at 1 mV), and phi from the pa deck at a 1 mV drain
supply against the corner's own. The codes follow the sequencer's state table written once in the model,
and a test runs rtl/ook_seq.sv in Icarus beside it at every RAMP and compares the two clock by clock.
`make spectra-keyed` runs the bench at the four corners (`signoff sim benches/spectra_keyed.toml`, at most two
ngspice, about 10 minutes) and writes doc/spectra-keyed.md and doc/spectra-keyed.png.

- **The first model parked at 0 V; the transistors park at 25 mV.** The stage's input current was taken as
  resistive below the sweep's lowest point. The Verilog-A model at a 1 mV drain supply draws -0.08 mA at tt:
  the running gate, through the switch's C_gd, drives current out of the supply input near 0 V, so in the
  settle state the stage charges Cmod up instead of emptying it. The ook bench on transistors shows the same
  (VMOD 25.4 mV at tt and 27.0 mV at ss_hot when the gate parks). Fix: the 1 mV point stays in the stage's
  current; the model's settle level is 29 / 30 / 29 / 29 mV (tt / ss_hot / ff_hot / fs_cold) and the park then
  reads 6.93 % at tt against the transistors' 6.80 %.
- **An explicit integration rang at code 16.** There Cmod charges through about 2 ohm, a 0.1 ns time constant
  against ramps of microseconds, and RK4 at 2 ns steps overshot the stable point. Fix: the rate is taken as
  linear between the points of the modulator's sweep, where VMOD moves exponentially, so the solution is exact
  for any step (envelope.Flow), checked against a fine integration and against an RC step in the tests.
- **mod_codes took about a second a DC point** with ngspice's default solver on its 18 legs of mod; with KLU
  the 401-point sweep takes about 30 s.

The model's ramp against the ook bench's is given in the following table (model: `make spectra-keyed` of
2026-12-24; transistors: the ook bench of the sign-off run of 2026-12-24, 02:05 UTC; both with sw, drv_pre,
drv_out and bank extracted and buf18, ls25, mod and pdrx schematic). Every figure is within 4.1 % of the
transistors' (the rise at ss_hot), against the 10 % asked of the model.

| figure, model / transistors | tt | ss_hot | ff_hot | fs_cold |
|---|---|---|---|---|
| rise, 10-90 % (ns) | 147.9 / 143.9 | 164.2 / 157.9 | 144.0 / 141.7 | 166.7 / 163.8 |
| fall, 90-10 % (ns) | 174.6 / 176.0 | 197.1 / 196.5 | 171.3 / 172.4 | 191.8 / 191.8 |
| envelope at the park (% of plateau) | 6.93 / 6.80 | 8.59 / 8.42 | 6.17 / 6.09 | 7.91 / 7.80 |
| envelope after the release (% of plateau) | 6.97 / 6.95 | 8.64 / 8.47 | 6.20 / 6.12 | 7.99 / 7.87 |

What the spectra show (doc/spectra-keyed.md, 256 bits of PRBS-9, model):
- At 100 kbit/s and tt, RAMP 0 at 64 MHz (0.25 us ramps) is barely better than hard keying in the adjacent
  channel (1 MHz spacing and width): -24.8 against -24.4 dB, 99 % bandwidth 852 against 1089 kHz. RAMP 3
  (2 us) gives -40.1 dB and 344 kHz. RAMP 0 at 16 MHz matches RAMP 2 at 64 MHz, since only the ramp's
  length counts.
- The feedthrough's steps cost little near the carrier and more further out: at RAMP 3 and 64 MHz the
  adjacent channel reads -40.1 dB with them and -41.8 dB without (phi = 0), the alternate channel -53.6 and
  -60.0 dB. The floor near -68 dBc in 100 kHz beyond 1.5 MHz in the plot is theirs.
- RAMP 3 at 16 MHz steps the code every 0.5 us, and the staircase puts its own line at 2 MHz: the alternate
  channel (-39.2 dB at 100 kbit/s) then reads higher than the adjacent one (-46.7 dB).
- The corners move the adjacent channel by at most 3.3 dB (RAMP 2 and 3 at 16 MHz, where the feedthrough's
  steps dominate, 6.2-8.6 % of the plateau) and the bandwidths by a few percent: the ramp's shape is the
  modulator's code curve, which moves little with the corner.
- The model's steps are instantaneous, where the output network (loaded Q about 2) spreads them over about
  four carrier cycles on the ook bench, so the model reads high tens of MHz from the carrier.

## PD receiver and the wake (cells/pdrx.sch, benches/pdrx_dc.spice, benches/wake.spice)

The sequencer sits on VDDS behind mod's header. PD used to open the header and reset the sequencer
asynchronously, so the reset acted only while the sequencer was unpowered, and mod's PD inverter, buf18's NOR
and the standard cells each received PD at their own threshold (design review Q1, Q7). One receiver, pdrx, now
sits on VDDL beside the header and makes PD_INT = PD or VDDS not yet up. mod's segment and bleeder gates,
buf18's park and the sequencer's PD input (its reset) take PD_INT, and only the header takes the PD pin. The
macro gains the output port PD_INT, which the product wires to the sequencer's PD input. The synchroniser stays
on VDDS, since on VDDL its clock would run in power-down (about 5 uA at ff_hot, Q8).

pdrx has three parts, with the reasons for each size on the schematic:
- a Schmitt inverter on PD (6 devices, hvt pfets) giving PDN = NOT PD with hysteresis;
- a VDDS detector, an inverter on VDDL whose input is VDDS, with a weak long nfet (0.42/8 um) against a
  pfet_01v8 (1/0.15 um) so that it switches at 0.61-0.75 VDDL, and a 4 x 4 um MIM on its output that the weak
  nfet discharges slowly, followed by an inverter with a low threshold;
- a NAND of PDN and the detector's output that drives PD_INT.

The detector's threshold alone cannot reach 0.9 VDDL without a subthreshold pfet, so the release is delayed
instead: after VDDS crosses the threshold, the weak nfet takes 6-14 ns to pull its output through the next
inverter's threshold, by which time VDDS has long reached 0.9 VDDL. A falling VDDS recharges that node through
the pfet at once, so PD_INT rises without delay. For a slow PD edge the Schmitt inverter governs: PD is at
least 0.39 VDDL when PD_INT falls, so the header then has at least 0.61 VDDL of gate drive and VDDS is up.
No path conducts statically: in power-down one device of every stack is off, and in the on state VDDS is within
millivolts of VDDL, so the detector's pfet is off. The receiver draws 0.16 nA from VDDL at ff_hot in power-down
and 52 nA in the on state, the latter the detector pfet's leakage.

The thresholds come from the pdrx_dc bench (`signoff sim signoff/autern.toml pdrx_dc --corner C`, schematic),
PD swept up and down through 200 ohm with VDDS at VDDL, then VDDS swept up with PD low. They are listed in the following table.

| corner | PD rising (V / share of VDDL) | PD falling (V / share of VDDL) | hysteresis (mV) | VDDS at which PD_INT falls (share of VDDL) |
|---|---|---|---|---|
| tt | 1.009 / 0.560 | 0.738 / 0.410 | 270 | 0.644 |
| ss_hot | 0.935 / 0.577 | 0.671 / 0.414 | 264 | 0.682 |
| ff_hot | 1.058 / 0.534 | 0.887 / 0.448 | 171 | 0.752 |
| fs_cold | 1.022 / 0.631 | 0.631 / 0.390 | 391 | 0.608 |

Both thresholds lie inside the 1.8 V CMOS input levels of JESD8-7 (0.35-0.65 VDDL) at every corner; the rows
pdrx_hysteresis (at least 100 mV), pdrx_rise_threshold and pdrx_fall_threshold hold them.

The wake bench runs the macro with the sequencer's gate netlist on the kit's standard cells behind the header,
the carrier running, DATA high and CLK at 64 MHz with 200 ps edges through 1 kohm. PD falls in 100 ps through
200 ohm, 6.9 ns after a rising edge of CLK, and the run lasts 51 ns, past the reset's release two clocks later.
Its figures are the highest reset or set pin of any flop as a share of VDDS, from VDDS = 0.3 V until VDDS reaches
0.9 VDDL (benches/seq_resets.py writes that probe from the gate netlist, so no flop is left out), and the highest
switch gate and segment gate from PD's release to the end. The rows hold them to 0.1 of VDDS, 0.1 V and 0.2 V,
the last being under half of the segments' least threshold (lvt, about 0.4 V at ff_hot).

The bench was run once on the design before the fix (commit "Wake bench: ...", `signoff sim
signoff/autern.toml wake --corner tt,ss_hot,ff_hot`, schematic with the core extracted), where it must fail. The
results are listed in the following table.

| corner | reset pins (share of VDDS) | switch gate (V) | segment gates (mV) |
|---|---|---|---|
| tt | 0.466 | 2.5e-6 | 11.6 |
| ss_hot | 0.462 | 2.4e-6 | 10.7 |
| ff_hot | 0.806 | 3.7e-6 | 12.2 |

The reset synchroniser's own reset pins follow NOT PD, which is already low while VDDS rises, so they rose with
VDDS. The gate and the segments stayed off in that run because each flop happened to power up harmlessly, which
is what the review found: nothing held them.

After the fix the same bench gives the figures in the following table (`signoff sim signoff/autern.toml wake
--corner C`, schematic with the core extracted).

| corner | reset pins (share of VDDS) | VDDS 0.3 V to 0.9 VDDL (ns) | PD_INT falls after 0.9 VDDL (ns) | reset released (ns) | switch gate (V) | segment gates (mV) |
|---|---|---|---|---|---|---|
| tt | 0.033 | 2.97 | 7.0 | 49.3 | 1.4e-7 | 0.62 |
| ss_hot | 0.038 | 3.53 | 13.7 | 49.8 | 1.0e-7 | 0.51 |
| ff_hot | 0.038 | 2.48 | 5.7 | 49.0 | 2.6e-7 | 0.86 |
| fs_cold | 0.031 | 2.87 | 6.3 | 49.4 | 8.1e-8 | 0.43 |

The five fixed-seed mismatch samples at tt (row wake_reset_held_mismatch) give 0.031-0.033 of VDDS, and
PD_INT falls 6.9-7.1 ns after VDDS reaches 0.9 VDDL. A corner takes about 80 s.

Design failures met on the way, with cause and fix:
- **The flops' reset net rose with VDDS although PD_INT held the reset.** With the receiver in, the reset pins
  still reached 0.466 of VDDS at tt. The synchroniser's own reset pins stayed low, but reset_n, the output of
  its second flop and the reset pin of the other 26 flops, rose to 0.81 V while VDDS rose, until the flop's
  clear took hold 0.3 ns later. Cause: reset_n was a flop's output, which shows its power-up state first. A
  first fix, reset_n = reset_sync[1] AND NOT PD in the RTL, was built by Yosys as an inverter after the clock
  gate's enable and still reached 0.458. The kit's nor2b_1, instantiated with PD on its A input so that a high
  PD turns its pull-up off and its pull-down on, still reached 0.353.
- **VDDS rose in 50 ps.** Cause: the 200 um header charges the sequencer's few picofarads in tens of
  picoseconds when its gate falls in 100 ps, and that current through 27 flops' reset-pin capacitance outran
  the nor2b's 0.65 um pull-down. The same step dipped VDDL by 0.2 V through its bond wire. Fix: the header's
  gate is fed through RH, 50 um of res_high_po 0p35 (about 47 kohm), so VDDS takes 2.5-3.5 ns from 0.3 V to 0.9
  VDDL. With 10 and 30 um the reset pins reached 0.097 and 0.044 of VDDS at tt. PD's rise now turns the header
  off over some tens of nanoseconds, after PD_INT has already parked the gate and reset the sequencer.
- **ngspice's DC sweep lost the Schmitt trigger's branch.** The first pdrx_dc bench swept PD with `dc` and gave
  -410 mV of hysteresis at tt: across the jump each point was re-solved with gmin stepping and landed on the
  other branch. Fix: the sweep is a slow ramp, 9 us each way, thousands of times the receiver's delays.
- **The first detector leaked 411 nA in the on state at ff_hot.** An lvt pfet put the VDDS threshold at
  0.77-0.85 VDDL but leaked with VDDS at VDDL. Fix: pfet_01v8, 0.61-0.75 VDDL and 52 nA, with the delay
  covering the rest of the rise (an hvt pfet gave 0.58-0.68 VDDL and 0.3 nA).

The power-down current rose with the receiver, as the following table shows (pd bench, schematic with the core
extracted; before the fix from a scratch copy of the tree at the wake bench's commit, ff_hot only).

| corner | before (nA) | after (nA) | after, VDDL's share (nA) |
|---|---|---|---|
| tt | 98 (earlier run) | 137.2 | 137.1 |
| ss_hot | 91 (earlier run) | 119.7 | 118.8 |
| ff_hot | 119.2 | 146.8 | 144.2 |
| fs_cold | 79 (earlier run) | 111.4 | 111.4 |

The row's limit is 200 nA at ff_hot, so the margin there is 53 nA. The receiver alone draws 0.2 nA in pdrx_dc
with VDDS at 0.2 V, as in power-down at ff_hot. Most of the rise follows PD_INT's driver: the sequencer's PD
input and buf18's park input were driven from the bench's PD source, which ipd does not count, and are now
driven from VDDL. With the sequencer's PD input moved back to the PD pin in a scratch run, ipd was 135.8 nA at
ff_hot. At tt the same move gave 127.2 against 137.2 nA. The rest was not traced further.

The pd bench was cut to what its figures need: the transient ends at 45 ns instead of 60 ns, the mean is taken
over the same 8 carrier cycles from 25 ns (the VDDG ramp of the VDDL-missing case ends at 25 ns), and the largest
time step is 25 ps instead of 10 ps. At ff_hot, with one other run beside it, the bench took 186 s before and
93 s after, and gave 146.3 and 146.8 nA. A window from 15 ns still caught VDDL settling (-121 nA), and a 50 ps
largest step moved ipd by 1 % and saved no time.

With the benches' own PD drive (10 kohm, 1 ns edge), PD_INT falls 15.7 ns after PD's release at tt and 23.8 ns at
ss_hot (the wake bench with that drive, a scratch run), and the gate stays parked until then whatever the
carrier does. The pa bench's idle check (gate_parked_idle) would have run with PD_INT still high, so its carrier
now starts at 35 ns and its window at 77 ns, 27 ns later than before, and the check reads from 30 ns (the run grows
from 70 to 97 ns). The stuck bench (carrier from 8 ns, stuck at 33 ns), the duty bench (carrier from 2 ns, measured
from 26 ns) and the ook bench (PD released at 10 ns) keep their timelines. In the duty and stuck decks PD_INT falls within about 1.3 ns of PD,
because VDDS starts up there (the note below); the ook deck's sequencer runs in Icarus and loads VDDS with
nothing, so the same is expected there (not measured). The pa bench at tt with the new timeline
(`signoff sim signoff/autern.toml pa --corner tt`) gives +0.98 dBm, 39.4 % overall efficiency and 0.15 % turn-on
voltage as before, the gate at 0.19 mV in the idle window with PD_INT at 0 V, and whole-run peaks of 3.21 V on the
drain and 2.92 V on an off bank plate, against 3.46 and 3.23 V in the last sign-off run: the carrier now starts
on a VMOD that has settled, where it used to start while the modulator was still charging Cmod. At ss_hot the pa bench gives
-1.11 dBm, 33.1 % overall efficiency and 6.40 % turn-on voltage as before, and PD_INT at 0 V in the idle window.
The pa bench was run at tt and ss_hot only.

The full-length wake through the first key-on is a record outside CI (`make wake-long`, tt only, 240 ns): the wake
bench's assembled deck is run on through the hold-off, the key and the first ramp steps (benches/wake_long.py).
Its figures are listed in the following table. The run took 355 s; its measures of the first segments were
corrected once and the script run again on the same folder.

| figure | value |
|---|---|
| highest reset pin while VDDS rises (share of VDDS) | 0.033 |
| PD_INT falls | 22.1 ns |
| reset released | 49.3 ns |
| BLEED on (hold-off) | 64.1 ns |
| key: PDG and BLEED fall | 189.1 ns, 8.95 clocks after the reset's release |
| first and second segment on | 204.8 and 220.5 ns, one clock apart from the key |
| switch gate before the key | 7.1 uV at most |
| segment gates before the key | 1.1 mV at most |
| VMOD at the key | -6.7 uV |
| switch gate after the key | 2.56 V (switching) |

The ook bench at tt with the receiver in (`signoff sim signoff/autern.toml ook --corner tt`, 388 s) gives the same
figures as the last sign-off run: +0.98 dBm on the plateau, 2.93 V drain peak, rise 144 ns, fall 178 ns, park 6.9 %
(the pending row), VMOD at the release 2.9 uV. The duty bench at tt gives 52.05 % and mod_dc at tt is unchanged
(1.51 ohm fully on, bleed 31.5 ns). The stuck bench at tt gives a 3.95 V drain peak (3.92 V in the last sign-off run), one gate
pulse and 3.42 V on an off bank plate.

What was run for this work: wake at the four corners and 5 mismatch samples at tt, once before the fix at tt,
ss_hot and ff_hot; pdrx_dc at the four corners; pd at the four corners; pa at tt and ss_hot;
duty, ook, stuck and mod_dc at tt; `make wake-long` at tt; the seq bench. What was not run: pa at ff_hot and fs_cold, duty, ook, stuck and mod_dc beyond tt, the model and
trim benches (their decks gained only the new pin: model_mod.spice and model_drive.spice), seq_power, the flow
(the RTL gained one kit cell, sky130_fd_sc_hd__nor2b_1, on the reset net) and the planted faults.

- **The receiver's falling threshold missed its row at the cold crossings (mended).** `make crossings` of
  2026-12-24 ran pdrx_dc and wake at every crossing: the falling threshold was 0.322 VDDL at ss, -40 C and
  0.338 VDDL at sf, -40 C against the row's 0.35 VDDL, with 469 and 367 mV of hysteresis. Cause: PD_INT
  falls once MP2 conducts, at about SP less MP2's threshold, and SP sits between MP1 and the feedback
  device MP3. With both pfets hvt, two threshold voltages of a slow, cold pfet (about 0.55 V each at 1.62 V
  logic) leave little of VDDL. Scratch copies of the bench at six corners showed that a longer MP3 lifts
  the cold threshold only to 0.36 VDDL (L = 1.5 um) while the hysteresis at ff_hot falls to 133 mV, and that
  wider pfets barely move it (0.336 VDDL at 4 um). Fix: MP2 is a standard-Vt pfet and MP1 stays hvt, so the
  stack leaks no more in power-down (the receiver's own 0.15 nA at ff_hot). With both pfets standard-Vt the
  hysteresis at ff_hot fell to 85 mV and the power-down current rose by 18 nA, so that variant was dropped.
  pdrx_dc on the schematic after the fix (signoff sim, 2026-12-24): hysteresis 229 / 224 / 127 / 344 mV,
  rising 0.56 / 0.58 / 0.54 / 0.63 VDDL, falling 0.44 / 0.44 / 0.48 / 0.42 VDDL at tt / ss_hot / ff_hot /
  fs_cold. At the crossings the falling threshold is 0.364 VDDL at ss, -40 C, 0.363 at sf, -40 C, 0.43 at
  sf, 85 C and ff, -40 C, and 0.44-0.48 with the passives crossed. The ss, -40 C case is kept as row
  pdrx_fall_threshold_ss_cold. The wake bench at tt (reset pins 0.033 of VDDS) and the pd bench at ff_hot
  (147 nA) are unchanged.

- **In the benches without the sequencer, VDDS starts up, so PD_INT follows PD at once.** The pa, duty and
  stuck decks leave VDDS with no load but mod's header, whose leakage holds it at VDDL in the operating point
  even with PD high; the receiver's detector then sees VDDS up from the start. Scratch copies of the sign-off's
  runs show PD_INT falling 1.2 ns after PD's release in the duty deck at tt (the gate's first pulse at 3.8 ns)
  and 1.3 ns after it in the stuck deck at ss_hot (first pulse at 10 ns, so about nine carrier cycles run
  before the carrier sticks at 33 ns). The continuous-wave figures do not depend on it; the wake and pd
  benches, which carry the sequencer behind the header, show the real rise (VDDS near 0 V in power-down).

## CI's run time (design review Q5, Q6)

The sign-off's runs were cut to what their figures need, every row, corner, sample count and fault kept.
Each figure below is from a single run at tt on this machine with other runs beside it, old and new settings
side by side (`ngspice -b` on copies of the sign-off's run folders, or `signoff sim ... --corner tt`).

- **The threshold replica's DC sweep was most of a duty run.** The replica of the switch sits in the same
  circuit as the macro, so `dc vrg 0 2.7 2m` solved the whole macro at 1351 points: 25.8 s of a 42 s duty
  run. The sweep now spans 0.3-1.5 V in 5 mV steps (5.3 s), and the threshold moved by 0.05 mV (0.788282
  to 0.788235 V). The pa deck shares the sweep, so the pa, trim and model benches gain the same 20 s a run.
- **The duty and stuck benches at a 10 ps largest step.** Duty at 5 / 10 / 20 ps: 52.0443 / 52.0429 /
  52.0085 %, 42 / 34 / 31 s. The stuck bench (five copies of the macro for 75 ns) at 5 ps took 219 s and
  at 20 ps 81 s, with the drain peak 3.9241 and 3.9204 V; at 10 ps it reads 3.9233 V. Both benches take
  10 ps, where the figures move by less than 1 mV or 0.002 points.
- **The keyed bench is bound by the carrier's edges, not its step.** 300 ns of the keyed run took 91 s at
  a 20 ps largest step and 87 s at 40 ps, so the step stays at 20 ps. The first 170 ns (hold-off, gate
  parked) took 40 s with the carrier running and 16 s with the carrier started at 160 ns. The timeline
  now starts the carrier at 120 ns, 58 ns before the gate's release (the wake bench runs the release with
  the carrier on), holds the first plateau for 30 ns, lets DATA fall again 30 ns after the reversal's
  ramp has come back to code 16, and reads the off bit 17-37 ns after the park: 1220 ns instead of 1345.
  At tt: output 0.982 dBm (was 0.98), rise 144.6 ns (144), fall 177.8 ns (178), park 6.93 % (6.9), drain
  peak 2.93 V (2.93), off-bit output -73.1 dBc (-67.9 dBc 45-85 ns after the park). The run took 5.8
  minutes beside three others.
- **The logic's on-state power is the routed design's (design review Q6).** The flow bench now simulates
  the routed netlist into its on state in Icarus and hands that activity to OpenSTA with the flow's SPEF at
  the kit's four Liberty corners: 0.0216 / 0.0182 / 0.0248 / 0.0276 mW (tt; ss, 100 C, 1.60 V; ff, -40 C,
  1.95 V; ff, 100 C, 1.95 V). The row seq_power_on reads the highest scaled by (1.98 / 1.95)^2 to the
  logic range's top, 0.0285 mW against 0.03 mW: 1.5 uW of margin. The transistor bench seq_power (about
  12 minutes a corner, and four times low because the synthesis netlist has no clock tree or wires) left
  the sign-off and is `make seq-power`.

## buf18 redrawn compact, and ls25's duty error (layout/core.tcl, cells/buf18.sch)

buf18 is now drawn as ls25 and pdrx are, each nfet under the pfet that shares its gate, in 13 columns
instead of 24: PD gating, the NAND, the on-time limit (M18 under the timing device M22, the timing
capacitor M17 under M19), the NOR, the AB inverter and A's transmission gate. The chain procedure
joins two straps of one net that land closer than the m2 spacing (M17's and M19's gates); ls25's and
pdrx's GDS are unchanged by it. The figures come from `signoff sim` with the chain extracted (runs in a
scratch folder), hand decks on the extracted cells where named, and
`signoff run signoff/autern_core.toml --only drc,lvs` (all seven cells clean and matched, buf18
1326 um² against 2050 um²).

The wiring of buf18's busiest nets before and after the redraw (extracted, capacitance only) is listed
in the following table.

| net | one column a device (fF) | stacked columns (fF) |
|---|---|---|
| N1 | 16.0 | 11.9 |
| N2 | 14.7 | 14.7 |
| IN | 6.7 | 3.9 |
| T | 6.3 | 6.0 |
| A | 5.2 | 5.4 |
| AB | 7.1 | 6.6 |

- **A rose 18 ps after AB fell at fs_cold.** Cause: A's and AB's tracks, drawn at one length, ran on
  neighbouring tracks with 1.15 fF between them. The two nets swing in opposite directions, so the
  coupling counts twice, and it slows the transmission gate's A more than the inverter's AB. At fs_cold
  the gate's small nfet is weakest (slow n, -40 C, 1.62 V). The redraw put N2's track between them
  (0.2 fF): 4.8 ps at fs_cold with the old gate sizes, and 16.8 ps again with the 1.15 fF put back into
  the new extraction by hand. Fix: the tracks kept apart, and the gate set
  again on the drawn cell, n 0.65 -> 0.52 um and p 3.2 -> 4.4 um (hand sweep of both widths over the four
  corners).
- **The on-time limit tripped 6-9 % sooner with T's shorter wiring** (A's pulse with IN held high, hand
  deck on the extracted cell: 2.63 / 1.64 / 4.29 ns at tt / ff, -40 C / ss_hot). Fix: M22 from 1.2 to
  1.3 um: 2.78 / 1.73 / 4.55 ns. The stuck bench at ff_hot and -40 C gives a drain peak of 4.37 V
  (row stuck_vds_peak_ff_cold, at most 5.0 V) with one gate pulse.
- **buf18's logic power stays over its 0.10 mW budget.** The pa bench at tt reads 0.162 mW (0.169 mW
  before). In the core_buf18 deck at tt buf18 draws 160 uW extracted and 123 uW with the extracted
  wiring taken out, against 119 uW for the schematic. The redraw took off
  about 7 uW of wiring, and the rest is in the sizes: the NOR's two 7 um series pfets, the AB
  inverter's 8 um pfet and the thick-oxide M7, and the drawn stripes and straps of those wide devices.
  Meeting 0.10 mW needs buf18 sized again, which was not done. IN's load is about 7.6 fF (3.9 fF
  drawn, 3.7 fF of gates), inside its 10 fF budget.

The rows before and after the redraw are compared in the following table (core rows on the extracted
cells; pa, duty and stuck with the whole chain extracted and mod from its schematic).

| figure | corner | before | after |
|---|---|---|---|
| buf18_skew (ps) | tt / ss_hot / ff_hot / fs_cold | 8.5 / 8.0 / 8.8 / 18.3 | 8.3 / 3.9 / 2.6 / 8.2 |
| ls25_duty_error (points) | tt / ss_hot / ff_hot / fs_cold | -17.3 / -24.2 / -14.6 / -15.6 | -17.2 / -24.2 / -14.9 / -15.8 |
| output power (dBm) | tt | 1.068 | 1.056 |
| overall efficiency (%) | tt / ss_hot | 38.27 / - | 38.29 / 31.70 |
| turn-on voltage (% of peak) | tt / ss_hot | 1.02 / - | 1.39 / 7.61 |
| logic power (mW) | tt | 0.169 | 0.162 |
| switch duty (%) | tt / fs_cold | 51.18 / - | 50.88 / 53.92 |
| stuck drain peak (V) | ff_hot, -40 C | - | 4.37 |

- **ls25's duty error is unchanged; three attempts are recorded** (hand decks of core_ls25 on the
  extracted cells). Y's rise waits on YB's fall (M1 against M3) and then on the
  1.0 um pull-up M4, which the pull-down ratio at fs_cold holds small. A pull-up that is off at Y's
  fall is needed. A pfet gated by AB is not off there (VDDG less VDDL is up to 1.08 V at fs_cold), so
  the attempts used an nfet follower from VDDG gated by A, which lifts Y with A and turns off with it.
  The follower alone gave -11.1 / -16.5 / -9.1 / -12.8 points (it stops a threshold under A, below
  VDDG/2), and a stronger pair at the same ratio -10.1 / -15.2 / -8.5 / -12.0 points. The follower with
  a two-inverter output buffer, whose first inverter has a low threshold, gave +1.0 / +1.3 / +1.4 /
  -1.3 points at tt / ss_hot / ff_hot / fs_cold, with 22 uW more from VDDG at tt. It was not built.
  Y's duty would rise by about 17 points, and the chain centres the switch's duty on ls25's present
  error (buf18's thick-oxide M7 and drv_pre's skewed stages), so buf18, drv_pre and the amplifier's
  rows at every corner would have to be done again with it. The row stays in signoff/pending.

### ls25's output buffer built with the chain re-centred: not kept (2026-12-24)

The third ls25 attempt was built (follower M6 from VDDG gated by A, a low-threshold inverter and a second
inverter on Y), and the chain's compensation was taken out with it: buf18's M7 a thin nfet_01v8 of
1.2/0.15 um, the NOR's series pfets M8 and M14 from 7 to 4 um, the AB inverter from 2/8 to 1.35/6 um, and
drv_pre's first stage from p 0.6 / n 1.2 to p 1.2 / n 0.6 um. `signoff sim` runs on a scratch branch,
with every block extracted, gave the figures below. Nothing of it is in the design.

- **The switch's duty lost its temperature tracking.** Cause: with the thick-oxide M7 gone, A's rise
  runs through the two hvt series pfets M8 and M14, which slow down at -40 C. The duty fell from hot to
  cold by about 6 points (ff 51.3 to 44.7 %, ss 53.4 to 47.5 %), against almost none in the chain as
  built. Of the ff loss about 3.5 points came from buf18 (A high 45.7 % of the period, rising 41 ps behind
  AB's fall), about 2 points from ls25 and about 1 point from drv_pre and drv_out. With M8/M14 at 4 um
  the turn-on voltage at ss, -40 C read 11.17 % (row von_ss_cold, at most 10 %). At 4.5 um and drv_pre's
  first nfet at 0.55 um it read 7.18 %, but the duty at ff, -40 C was 44.67 %, ls25's error at ss_hot
  +2.03 points, buf18's skew at ss_hot 11.6 ps and the power-down current at ff_hot 199.9 nA (146.9 nA as
  built). No size of drv_pre's first stage holds both 1.5 points of duty margin at tt and 45 % at ff,
  -40 C, because every point taken off at tt costs about 1.2 points at the cold corners.
- What held there: ls25's error +1.35 / +2.03 / +0.24 / -0.94 points at tt / ss_hot / ff_hot / fs_cold,
  overall efficiency 38.24 % at tt and 32.31 % at ss_hot, turn-on voltage 0.57 % at tt, logic power
  0.138 mW at tt (0.162 mW as built), the stuck drain at ff, -40 C 4.28 V with one pulse.

The fix belongs in buf18: A's rise must not depend on the temperature of an hvt stack. Until that is
done, ls25's row stays in signoff/pending with this build as its way forward.

## Every analog block extracted: the trim code and the stuck-carrier count (2026-12-24)

The amplifier's sign-off with all eight blocks drawn and extracted (`signoff run signoff/autern.toml`,
work tree, 06:02-06:37 UTC) failed three rows besides ook_park. Each was traced before anything changed.

- **trim_at_typical and model_trim_code read 1 code.** Cause: with the chain extracted the switch's duty
  at tt moved from 52.1 to 50.9 %, and the least turn-on voltage moved with it. The trim bench gave
  1.14 / 1.39 / 1.83 % of peak at codes 7 / 8 / 9, and the Verilog-A model's own search picked 7 too.
  The committed code went to 7 first. The sign-off run with code 7 (work tree, 07:06-07:32 UTC) then had
  the transistors prefer 6 (0.96 % against 1.14 % at 7), and `make sweep-trim` of all 16 codes shows a flat
  floor: 1.03 / 0.97 / 0.96 / 1.14 / 1.39 % at codes 4 to 8. The Verilog-A model's search kept 7 (1.92 %
  at 7, 1.93 % at 8, 2.08 % at 6). Fix: the committed code is 6, the transistors' least, which the locked
  row trim_at_typical needs. The model's row model_trim_code then misses by one code and stands in
  signoff/pending with the model fault that aims at it. The pa bench at the four corners with code 7
  (`signoff sim ... pa --corner tt,ss_hot,ff_hot,fs_cold --samples 0`) gives +1.131 / -1.085 / +2.330 /
  +0.443 dBm, overall efficiency 39.35 % at ff_hot and 31.72 % at ss_hot, turn-on voltage 1.14 / 7.25 /
  2.20 % at tt / ss_hot / ff_hot, eta_total_ff_vdd07 30.94 % and von_ss_cold 3.88 %.
- **stuck_pulses read 2 at ss_hot.** The on-time limit was right: a probe of the ss_hot run shows buf18's A
  high without a break from the stuck edge until the trip, and one gate pulse for it. Cause: the bench
  counted the gate's rising edges from 200 ps before the stuck edge, and with ls25 and the driver
  extracted the gate follows A by about 2.0 ns at ss_hot (IN to G about 2.45 ns of the 2.5 ns period),
  so the last normal pulse's rise fell inside the window. Fix: each copy's window now opens when its A
  answers the stuck edge, measured in the deck. The count still reads the gate, so a split or re-armed
  pulse is still caught.

The clean-clone CI run of commit 04d5bc3 (trim code 6, every block extracted, 08:18 UTC) met every row but
ook_park and model_trim_code. Two margins shrank against the runs with the chain schematic, and neither cause
has been traced: the power-down current at ff_hot is 191 nA against its 200 nA (147 nA before), and the gate
with VDDL missing peaks at 0.36 V at fs_cold against its 0.5 V (0.20-0.22 V before).

## Overall efficiency at ss, 85 C with both driver supplies high (cells/ls25.sch, buf18.sch, drv_pre.sch, 2026-12-25)

The pa bench at ss_hot with the gate rail at 2.7 V and the logic supply at 1.98 V (passives high, 0.7 V
drain, every block extracted, code 6) gave 29.50 % overall against 30 % (work-tree run of row
eta_total_ss_rails_high on the design before this entry; design review X1). The other rows held. Runs named
"scratch" below are `signoff sim` runs and hand decks on the extracted cells in a scratch folder; the
figures of the design as built come from `signoff run signoff/autern.toml` and `signoff/autern_core.toml` in
the work tree (2026-12-25, 00:03-01:01 UTC, committed code 4).

- **Overall efficiency 29.50 % at ss, 85 C with 2.7 V and 1.98 V rails.** Cause: the driver supplies. A split
  of that run's supply currents by block gave ls25 0.175 mW, drv_pre 0.439 mW and drv_out 0.915 mW from VDDG
  and buf18 0.200 mW from VDDL, against about 0.9 mW out. ls25's 1.0 um pull-up was on while its 4 um
  pull-down took Y low, a fight of about 0.3 ns a cycle, and buf18's AB inverter and transmission gate had
  hvt pfets of 8 and 4.4 um on N2. The duty was not the cause: the switch's duty from 51.1 to 55.0 % moved the figure
  only from 29.50 to 29.90 % (scratch). Fix: Y's pull-up in ls25 is a stack of M4 (gate YB) under M7 (gate
  AB), 2.2 um each, which is nearly open while M2 pulls Y down and fully on once AB falls; M1 and M2 2.5 um
  and the ungated M3 0.7 um at a strength ratio of 2.0 at fs_cold; buf18's M10 and M12 standard-Vt at 4.85
  and 2.2 um, M9 2.1 um; drv_pre's first nfet 1.05 um (from 1.2) to centre the duty again, because Y now
  rises sooner. ls25 draws 0.13 mW from VDDG at the crossing (scratch). The pa bench reads 30.65 % there
  (-0.17 dBm out, 1.48 mW from VDDG, 0.196 mW from VDDL), and 30.15 % with the same chain at code 7 (scratch).
- **The switch's duty in a mismatch sample at ss, -40 C read 55.04 %** (row duty_mismatch_ss_cold, 45-55 %,
  work-tree sign-off of the chain above without M23, with drv_pre's first nfet at 0.85 um and code 7). Cause: buf18's
  thick-oxide M7 slows A's fall at low VDDL and -40 C to match ls25's Y rise, and with the gated stack Y's
  rise slows less there, so M7 over-corrected. Fix: a thin nfet M23 of 0.8/0.3 um beside M7, and drv_pre's
  first nfet at 1.05 um: 49.4-53.7 % over the 30 samples.
- **The gate with VDDL missing was held low by a 1 fF wire estimate.** In a scratch copy of the pd bench's
  second case (VDDL at 0, VDDG ramped) without the top level's 1 fF wire load on Y, G of the design before
  this entry rose to the rail at every corner: with A and AB both at 0 both pull-ups conduct, and M5 takes Y
  down only if Y lags YB. The chain as built parks G at 0.28-0.39 V with the wire load (row
  gate_parked_vddl_off, at most 0.5 V) and at 0.34-0.54 V without it (scratch), so the default state still
  leans on Y's wiring. Not fixed here; the row holds with the drawn wiring.
- **Three changes were tried and left out** (scratch runs). A gated stack on YB's side as well, gated by A:
  with VDDL missing A's pfet gate coupled up with the VDDG ramp and G rose to 0.505 V (at most 0.5 V). drv_pre's
  first two pfets made weaker to take the duty back instead of its first nfet: the switch's gate fall at
  ss_hot read 368 ps (at most 350 ps). buf18's M7 as a thin nfet: the duty at fs_cold fell about 6 points, the
  loss of its temperature tracking seen before in this file.
- **The trim code went from 6 to 4.** With Y rising sooner the duty at tt moved to 51.8 % and the transistors'
  turn-on floor moved two codes down: 0.28 / 0.09 / 0.11 / 0.20 % of peak at codes 3 / 4 / 5 / 6 (`make
  sweep-trim`). The locked row trim_at_typical needs the least, so the committed code is 4. The Verilog-A
  model's own search still picks 6 (1.57 / 1.08 / 0.79 / 0.82 % at codes 4 / 5 / 6 / 7), so the open row
  model_trim_code reads 2 codes instead of 1.
- **A carrier stuck at ss, -40 C takes the drain over 5.0 V, more than before.** At ss, -40 C with passives
  high and the low rails the on-time limit trips after 5.18 ns, and IN held about that long and then resumed
  puts up to 5.09 V on the drain with a 0.7 V drain supply and 5.88 V with 0.9 V (`make sweep-stuck-ss-cold`).
  The design before this entry gave 4.89 and 5.66 V at lengths of 4.85, 5.05 and 5.25 ns (the same sweep on a
  checkout of it, scratch). The lower code's smaller shunt is the likely cause, as at ff, -40 C (stuck row 4.51
  to 4.73 V); it was not traced further. No row of the specification holds that corner; the datasheet's
  section 4 gives the case as failing, and it stands in signoff/pending.

The rows that moved are compared in the following table (before: the clean-clone CI run of the design with
code 6; after: the work-tree runs named above; core rows on the extracted cells).

| figure | corner | before | after |
|---|---|---|---|
| overall efficiency (%) | ss, 85 C, 2.7 V and 1.98 V rails | 29.50 | 30.65 |
| overall efficiency (%) | tt / ss_hot / ff_hot / fs_cold | 38.6 / 31.8 / 39.4 / 34.5 | 39.4 / 32.9 / 40.0 / 35.8 |
| output power (dBm) | tt | 1.20 | 1.37 |
| turn-on voltage (% of peak) | tt / ss_hot / ff_hot / fs_cold | 0.96 / 6.86 / 2.35 / 4.44 | 0.09 / 4.11 / 3.50 / 0.23 |
| logic power (mW) | tt | 0.162 | 0.157 |
| ls25_duty_error (points) | tt / ss_hot / ff_hot / fs_cold | -17.2 / -24.2 / -14.9 / -15.8 | -14.1 / -18.9 / -11.9 / -14.9 |
| buf18_skew (ps) | tt / ss_hot / ff_hot / fs_cold | 8.3 / 3.9 / 2.6 / 8.2 | 8.9 / 3.3 / 9.0 / 6.1 |
| envelope when the gate parks (% of plateau) | tt / ss_hot / ff_hot / fs_cold | 6.45 / 8.15 / 5.76 / 7.84 | 6.27 / 8.04 / 5.68 / 6.99 |
| switch duty, 30 mismatch samples (%) | ss, -40 C | - | 49.4-53.7 |
| power-down current (nA) | ff_hot | 191 | 197 |
| gate with VDDL missing (V) | worst corner | 0.36 | 0.39 |
| stuck drain peak (V) | ff, -40 C | 4.51 | 4.73 |

Two margins shrank and neither was traced further: the power-down current at ff_hot (197 nA against 200 nA,
whose window the pending list questions) and the stuck drain at ff, -40 C (4.73 V against 5.0 V, with the
lower trim code's smaller shunt). ls25 grew from 300 to 397 um² and buf18 from 1326 to 1364 um².
