* rect bench stand-in: absorbed power that depends on a slowly settling VOUT
* VOUT follows the mean of |V(RFIN)| through an RC of case_cout times 5 kOhm
* and settles at Vp/pi. RFIN conducts V(RFIN) V(VOUT)/1 kOhm, so the absorbed
* power is Vp^3/(2000 pi) once settled and lower while VOUT is still low.

.subckt dickson2 RFIN VOUT VSS
BRECTIFY rectified VSS V=abs(V(RFIN))
RCHARGE rectified VOUT 10k
COUT VOUT VSS {case_cout}
BINPUT RFIN VSS I=V(RFIN)*V(VOUT)/1k
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
