* AUTERN bench sources
* ------------------------------------------------------------------
* sources.spice: pins, macro and board, switch threshold replica
* ------------------------------------------------------------------
* Set t_car, t_rel and t_pd and include board.spice and trim_code.spice before this file.

.include pins.spice

* ---- the macro and its board
Xpa IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS 0 autern_pa
Xb  DRAIN OUT VMOD board

* ---- replica of the switch: its threshold at this corner by a constant-current criterion,
* I_D = 100 nA * W/L at V_DS = 0.1 V. W/L is the sw cell's own: build/netlist/sw_size.spice is
* written by `make netlists` from the sw netlist, so the size is set in one place (the schematic).
* A deck runs `dc vrg 0.3 1.5 5m`, then `let icrit = v(icrit)[0]` and
* `meas dc vth find v(rg) when i(vrd)=-$&icrit` (braces are not evaluated in .control). The sweep
* solves the whole macro at every point, so it spans only 0.3-1.5 V about the thresholds (0.66-0.99 V over
* the corners); a threshold outside it fails the measure and voids the run.
.include ../build/netlist/sw_size.spice
Xrep RD RG 0 sw
Vrd  RD 0 0.1
Vrg  RG 0 0
Vicrit ICRIT 0 {100n*sw_w_um/sw_l_um}
Ricrit ICRIT 0 1meg
