* rect bench stand-in: the resistive input of rect_rc_input with a 100 GHz pulse beside it
* The pulse edges put about 160 breakpoints into every RF period on top of the 128
* points of the largest step, so a cap of 256 points a period cuts the transient short.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 1k
CIN RFIN VSS 64.9612f
ROUT VOUT VSS 1meg
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
VFAST fast VSS pulse(0 1 0 1p 1p 4p 10p)
RFAST fast VSS 1k
.ends dickson2
