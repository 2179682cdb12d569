* rect bench stand-in: 1 kOhm in parallel with 64.96 fF at RFIN
* The capacitor's reactance equals the resistance at 2.45 GHz, so the current
* leads the voltage by 45 degrees and only the resistor absorbs power.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 1k
CIN RFIN VSS 64.9612f
ROUT VOUT VSS 1meg
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
