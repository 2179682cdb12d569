* rect stand-in: an RF-mode MOS that conducts hard in reverse, as D4 does with its gate on its source
* Its drain follows RFIN through the wiring of the extracted dickson2 and swings below its
* source, while its gate sits at 0.2 V. With 64 points a period, ngspice collapsed the time step.
* Each source reaches its node through 1 mOhm, because KLU drops the .ic of a node that only a source drives.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
RD RFIN drain 27
VGATE bias VSS 0.2
RG bias gate 24
RS source VSS 34
XD drain gate source VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1 pre_layout=0
VVOUT VOUT_source VSS 1
RVOUT VOUT_source VOUT 1m
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
