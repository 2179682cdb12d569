* rect bench stand-in: 2 kOhm and a seventh-power shunt at RFIN
* The shunt draws 0.7 mA/V^7 times V^7, so the absorbed power rises about as
* steeply with amplitude as it does once a limiter conducts.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 2k
BSHUNT RFIN VSS I=7e-4*V(RFIN)*V(RFIN)*V(RFIN)*V(RFIN)*V(RFIN)*V(RFIN)*V(RFIN)
ROUT VOUT VSS 1meg
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
