# AUTERN design notes

Each design failure met so far: what went wrong, its cause, and the fix. Figures name the run that made
them and say whether they come from the sizing model or the schematic (no layout is drawn yet).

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
- **Residual non-binary steps (open).** Cause: the bias resistor is the same for every bit while the MIM and
  switch scale by 2^k, so the off-state ratio falls from 19 % (LSB) to 12 % (MSB) and the step at 7->8 is 17.5 fF
  against a 13.1 fF LSB. Monotonic as it stands; a scaled resistor per bit would even it out.
- **A static bias current in power-down would have broken the power-down row.** Cause: a bias resistor from an on
  bit's grounded bottom plate to VDDL draws 1.8 V / 0.5 Mohm = 3.6 uA. Fix: each bit's resistor goes to that bit's
  inverted trim level (a small 1.8 V inverter per bit), so no static current flows in either state.
- **The first bank had 6 fixed units (98 fF), sized before the board steady state was known.** Cause: the first
  estimate of the total shunt (420 fF) counted the infinite-choke value plus the choke correction by hand. Fix: the
  sizing script's steady state gives 359.5 fF in all; the fixed part is now 1 unit, so code 8 sits at the nominal.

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
