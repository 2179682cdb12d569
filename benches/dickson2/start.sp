* rect bench start values
* Rough start written by allstagesizer build for designs/dickson2.toml.
* Replace it with benches/refresh_start.py once the block is extracted.

* Conditions of the specification
.param start_0={abs(pin_dbm - (0)) < 0.01 && abs(rload/10000 - 1) < 0.001}
.param start_1={abs(pin_dbm - (-10)) < 0.01 && abs(rload/100000 - 1) < 0.001}
.param start_2={abs(pin_dbm - (3)) < 0.01 && abs(rload/10000 - 1) < 0.001}
.param start_3={abs(pin_dbm - (3)) < 0.01 && abs(rload/100000 - 1) < 0.001}

* Other conditions scale the first row, Vp with sqrt(P) and the nodes with
* sqrt(P RLoad), the nodes no higher than the largest stored Vout
.param start_scale={min(sqrt(pow(10, pin_dbm/10)*rload/10000), 3.65148)}

* Start amplitude and pre-charge
.param vp_start={start_0 ? 0.636931 : start_1 ? 0.636931 : start_2 ? 0.69342 : start_3 ? 1 : min(max(0.636931*pow(10, pin_dbm/20), vp_floor), vp_cap)}
.param vout_start={start_0 ? 0.547723 : start_1 ? 0.547723 : start_2 ? 0.773679 : start_3 ? 2 : 0.547723*start_scale}
.param n1_start={start_0 ? 0.136931 : start_1 ? 0.136931 : start_2 ? 0.19342 : start_3 ? 0.5 : 0.136931*start_scale}
.param n2_start={start_0 ? 0.273861 : start_1 ? 0.273861 : start_2 ? 0.386839 : start_3 ? 1 : 0.273861*start_scale}
.param n3_start={start_0 ? 0.410792 : start_1 ? 0.410792 : start_2 ? 0.580259 : start_3 ? 1.5 : 0.410792*start_scale}
.param lg_start={start_0 ? 0 : start_1 ? 0 : start_2 ? 0 : start_3 ? 0 : 0*start_scale}
.param ls_start={start_0 ? 0.208365 : start_1 ? 0.208365 : start_2 ? 0.294323 : start_3 ? 0.760841 : 0.208365*start_scale}
.param la_start={start_0 ? 0.273861 : start_1 ? 0.273861 : start_2 ? 0.386839 : start_3 ? 1 : 0.273861*start_scale}
