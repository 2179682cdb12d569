* rect bench stand-in: VOUT swings case_swing_v about 1 V at case_swing_hz
* The test sets case_swing_hz so that each window spans half a swing.
* Each source reaches its node through 1 mOhm, because KLU drops the .ic of a node that only a source drives.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VVOUT VOUT_source VSS SIN(1 {case_swing_v} {case_swing_hz})
RVOUT VOUT_source VOUT 1m
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
