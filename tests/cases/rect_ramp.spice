* rect bench stand-in: VOUT ramps at 1 V/us and never settles
* Each source reaches its node through 1 mOhm, because KLU drops the .ic of a node that only a source drives.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VVOUT VOUT_source VSS PWL(0 0 1u 1)
RVOUT VOUT_source VOUT 1m
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
