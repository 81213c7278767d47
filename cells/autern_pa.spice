* ----------------------------------------------------------------------------------------------
* autern_pa.spice: the macro, its leaf cells and top-level wires
* ----------------------------------------------------------------------------------------------
.subckt autern_pa IN PD PDG TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VPA VMOD
+ SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0 BLEED PD_INT
+ VDDL VDDG VDDS VSS
Xrx   PD VDDS PD_INT VDDL VSS pdrx
Xbuf  IN PD_INT PDG A AB VDDL VSS buf18
Xls   A AB Y VDDG VSS ls25
Xpre  Y YB VDDG VSS drv_pre
Xout  YB G VDDG VSS drv_out
Xsw   DRAIN G VSS sw
Xbank DRAIN TRIM3 TRIM2 TRIM1 TRIM0 VSS VDDL bank
Xmod  VPAM VMODM SEG15 SEG14 SEG13 SEG12 SEG11 SEG10 SEG9 SEG8 SEG7 SEG6 SEG5 SEG4 SEG3 SEG2 SEG1 SEG0
+ BLEED PD PD_INT VDDL VDDS VSS mod
* Wire loads of the nets between blocks. The drawn blocks (buf18, ls25, pdrx, sw, drv_pre, drv_out,
* bank, mod; layout/core.tcl) are simulated from their extracted layouts, which carry their own wiring
* (the gate bus across the switch's fingers, the bank's drain bus, mod's VPA and VMOD buses); what stays
* here are the nets of the top level, sized from the floorplan: one row buf18 | ls25 | drv_pre | drv_out
* | sw under the bank, the switch under the bank's drain end (its D port), the pad beside it. Metal over
* field, about 0.1 fF/um for narrow tracks, area plus fringe for wide ones.
* buf18 (78 x 26 um) and ls25 (18 x 17 um) lead the driver row, VSS rails on one line: A and AB
* leave buf18's right edge on met3 and reach ls25's pins at its left edge, about 2 um on with a
* jog under 2 um between their tracks
Cwa   A  VSS 0.5f
Cwab  AB VSS 0.5f
* PD_INT from the receiver (pdrx, 38 x 25 um, beside mod's header at mod's left end) to buf18 and to
* the sequencer's pin: about 150 um of met1
Cwpdi PD_INT VSS 15f
* ls25's Y (its right edge, met3) to drv_pre's input strap: about 8 um of met2 and met3 with the
* jog between their heights
Cwy   Y  VSS 1f
* drv_pre's OUT to drv_out's IN: the two cells abut, about 10 um of met1
Cwyb  YB VSS 1f
* drv_out's G (its right edge) to the switch's gate strap, the cells side by side: about 15 um of met2
Cwg   G  VSS 1.5f
* the switch's drain strap up to the bank's drain bus end and on to the pad: about 40 um of 10 um met4
Cwd   DRAIN VSS 8f
* VPA and VMOD from their pads to mod's pins (its right edge, one above the other): about 60 um of
* 12 um met4 under met5 each, 0.09 ohm and 6 fF to the substrate. mod is simulated from its layout
* with capacitance only, so each resistor also holds its drawn bus by squares, fully on (0.016 ohm,
* printed by the layout script).
Rwpa  VPA  VPAM  0.11
Rwmod VMODM VMOD 0.11
Cwpa  VPAM  VSS 6f
Cwmod VMODM VSS 6f
.ends autern_pa
