* AUTERN bench supplies (architecture section 3): ideal sources, each through the bond wire and
* package (the supply subcircuit of board.spice) to its pin: the drain supply to VPA, the gate rail
* to VDDG and the logic supply to VDDL. Included by benches/pins.spice and by the model's deck;
* include board.spice first.
Vvdd  VPA_S 0 {vdd}
Vvddg VDDG_S 0 {vddg}
Vvddl VDDL_S 0 {vddl}
Xsp   VPA_S VPA supply
Xsg   VDDG_S VDDG supply
Xsl   VDDL_S VDDL supply
