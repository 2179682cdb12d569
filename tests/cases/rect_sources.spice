* rect bench stand-in: resistive input, inner nodes and output driven by sources
* RIN absorbs Vp^2/(2*500 Ohm). The waveforms below set every device peak.
* Each source reaches its node through 1 mOhm, because KLU drops the .ic of a node that only a source drives.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VN1 n1_source VSS SIN(0.3 0.5 2.45e9)
RN1 n1_source n1 1m
VN2 n2_source VSS DC 0.9
RN2 n2_source n2 1m
VN3 n3_source VSS SIN(1.2 0.45 2.45e9)
RN3 n3_source n3 1m
VVOUT VOUT_source VSS SIN(1.0 5m 2.45e9)
RVOUT VOUT_source VOUT 1m
VLG lg_source VSS DC 0.55
RLG lg_source lg 1m
.ends dickson2
