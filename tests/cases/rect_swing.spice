* rect bench stand-in: VOUT swings case_swing_v about 1 V at case_swing_hz
* The test sets case_swing_hz so that each window spans half a swing.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VVOUT VOUT VSS SIN(1 {case_swing_v} {case_swing_hz})
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
