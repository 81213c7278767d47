* AUTERN bench sources
* ------------------------------------------------------------------
* sources.spice: pins, macro and board, switch threshold replica
* ------------------------------------------------------------------
* t_car, t_rel and t_pd must be set, and board.spice and trim_code.spice included, before this file.

.include pins.spice

* ---- macro and board
Xpa IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS 0 autern_pa
Xb  DRAIN OUT VMOD board

* ---- switch replica, threshold at 100 nA * W/L
* W/L comes from build/netlist/sw_size.spice, written by make netlists from the sw schematic.
* The deck's sweep solves the whole macro at every point, so it must stay at 0.3-1.5 V around the
* 0.66-0.99 V thresholds. A threshold outside it fails the measure and voids the run.
.include ../build/netlist/sw_size.spice
Xrep RD RG 0 sw
Vrd  RD 0 0.1
Vrg  RG 0 0
* the criterion as a node voltage, because .control does not evaluate braces
Vicrit ICRIT 0 {100n*sw_w_um/sw_l_um}
Ricrit ICRIT 0 1meg
