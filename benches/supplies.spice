* AUTERN bench supplies
* ------------------------------------------------------------------
* supplies.spice: ideal sources through bond wire and package
* ------------------------------------------------------------------
* board.spice must be included first.
Vvdd  VPA_S 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}
Xsp   VPA_S VPA supply
Xsg   VDDG_S VDDG supply
Xsl   VDDL_S VDDL supply
