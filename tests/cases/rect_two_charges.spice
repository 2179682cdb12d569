* rect bench stand-in: VOUT charged fast from 2 V through 10 kOhm into case_cout, and
* pulled slowly through 100 kOhm by n1, which charges from 2 V through 10 kOhm into 200 pF
* (a time constant of 2 us). VOUT settles fast to within about 5 % and then creeps with n1.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VSUPPLY supply VSS DC 2
RSUPPLY supply VOUT 10k
COUT VOUT VSS {case_cout}
RSLOW supply n1 10k
CSLOW n1 VSS 200p
RCOUPLE n1 VOUT 100k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
