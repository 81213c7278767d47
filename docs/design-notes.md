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
    after the carrier resumes; at ff_hot 2.4-2.8 ns gives 4.49-4.53 V. The bench's 2 ns case stands for it;
    a finer sweep at ff, -40 C is still to be made a row.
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
