* limiter step bench stand-in: RFIN full-wave rectified by a behavioural source into an RC
* With the bench's load, the period mean of VOUT follows the rectified mean (2/pi of the amplitude)
* as a first-order lag of time constant CF times (RF parallel the load parallel 2 MOhm). lg is half
* of VOUT and n1 a copy of RFIN. n2, n3, ls and la, the other inner nodes of the driven
* limiter's block, sit on VSS through 1 kOhm.

.subckt dickson2 RFIN VOUT VSS
BRECT rectified VSS V=abs(v(RFIN))
RF rectified VOUT 1k
CF VOUT VSS 8.25p
RUPPER VOUT lg 1meg
RLOWER lg VSS 1meg
EN1 n1 VSS RFIN VSS 1
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLS ls VSS 1k
RLA la VSS 1k
.ends dickson2
