* rect stand-in: an RF-mode shunt as it comes out of extraction, conducting hard at the start
* The shunt has the wiring resistances of the extracted dickson2 around it and pre_layout=0,
* and the start table puts 2.018 V on VOUT and 0.6 of it on its gate. With a first time
* step of 1/64 period, ngspice collapsed the time step there.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
COUT VOUT VSS 12p
RU VOUT lg 79k
RL lg VSS 118.5k
RD VOUT drain 27
RG lg gate 24
RS source VSS 34
XML1 drain gate source VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1 pre_layout=0
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
.ends dickson2
