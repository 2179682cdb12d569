* rect bench stand-in: VOUT charged from 2 V through 10 kOhm into case_cout
* With the bench's load of 10 kOhm, Vout settles at 1 V with a time constant of
* case_cout times 5 kOhm. The test sets case_cout.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VSUPPLY supply VSS DC 2
RSUPPLY supply VOUT 10k
COUT VOUT VSS {case_cout}
RN1 n1 VSS 1k
RN2 n2 VSS 1k
RN3 n3 VSS 1k
RLG lg VSS 1k
.ends dickson2
