* rect bench stand-in: resistive input, inner nodes and output driven by sources
* RIN absorbs Vp^2/(2*500 Ohm). The waveforms below set every device peak.

.subckt dickson2 RFIN VOUT VSS
RIN RFIN VSS 500
VN1 n1 VSS SIN(0.3 0.5 2.45e9)
VN2 n2 VSS DC 0.9
VN3 n3 VSS SIN(1.2 0.45 2.45e9)
VVOUT VOUT VSS SIN(1.0 5m 2.45e9)
VLG lg VSS DC 0.55
.ends dickson2
