* AUTERN: the committed trim code, chosen at typical and used by every bench and every corner.
* TRIM[3:0] of the bank; the trim bench checks it against a search on transistors at typical.
.param trim_code = 8
