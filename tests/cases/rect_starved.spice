* rect bench stand-in: 100 kOhm at RFIN, which absorbs only 45 uW at 3 V

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 100k
ROUT VOUT VSS 1meg
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
