* AUTERN top: a 0 dBm Class-E power amplifier macro at 400 MHz.
* The six leaf cells (xschem schematics in cells/) and estimated wire loads. A block's wire loads
* are removed here once that block is drawn and extracted.
*
* IN        carrier, 1.8 V CMOS; must idle low (an idle-low carrier parks the gate low)
* PD        1 = power down: the switch gate is parked low
* TRIM3..0  static shunt-bank code, 1.8 V levels
* DRAIN     the switch's drain and the pad; the drain supply reaches it through the off-chip choke
* VDDL 1.8 V logic, VDDG 2.5 V gate rail, VSS ground and substrate
.subckt autern_pa IN PD TRIM3 TRIM2 TRIM1 TRIM0 DRAIN VDDL VDDG VSS
Xbuf  IN PD A AB VDDL VSS buf18
Xls   A AB Y VDDG VSS ls25
Xpre  Y YB VDDG VSS drv_pre
Xout  YB G VDDG VSS drv_out
Xsw   DRAIN G VSS sw
Xbank DRAIN TRIM3 TRIM2 TRIM1 TRIM0 VSS VDDL bank
* Estimated wire loads (metal over field, about 0.1 fF/um plus fringe):
* short local nets inside the driver row, 10-30 um
Cwa   A  VSS 2f
Cwab  AB VSS 2f
Cwy   Y  VSS 3f
* driver to driver, about 40 um
Cwyb  YB VSS 5f
* the gate bus across the switch's fingers, about 100 um of wide metal
Cwg   G  VSS 10f
* drain bus from the switch and bank to the pad: the 10 fF wiring budget of the shunt capacitance
Cwd   DRAIN VSS 10f
.ends autern_pa
