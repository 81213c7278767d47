* AUTERN trim code
* ------------------------------------------------------------------
* trim_code.spice: the committed trim code
* ------------------------------------------------------------------
.param trim_code = 4
