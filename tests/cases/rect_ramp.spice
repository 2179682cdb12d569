* rect bench stand-in: VOUT ramps at 1 V/us and never settles

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VVOUT VOUT VSS PWL(0 0 1u 1)
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
