* AUTERN bench supplies (architecture section 3): the drain supply reaches the board's choke at VPA;
* VDDG and VDDL come from ideal sources through the package (the supply subcircuit of board.spice).
* Included by benches/pins.spice and by the model's deck; include board.spice first.
Vvdd  VPA 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}
Xsg   VDDG_S VDDG supply
Xsl   VDDL_S VDDL supply
