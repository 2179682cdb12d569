* limiter step bench body, included by the lines that benches/limiter_step.py writes for a block

* Condition and steps, set by the driver
.param rload=100e3 f_rf=2.45e9 vp_low=0.9 vp_high=1.0 n_low=400 n_high=900 n_back=900

* Kit models for runs by hand
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* KLU solves an extracted netlist about 30 % faster than the default sparse solver
.option klu

* Source stepped at whole periods
* The low amplitude runs n_low periods, the high one n_high and the low one again n_back.
* Each step is a sine that starts at its delay, so the phase runs on unbroken.
VLOW rfin up SIN(0 {vp_low} {f_rf})
VUP up back SIN(0 {vp_high - vp_low} {f_rf} {n_low/f_rf})
VBACK back 0 SIN(0 {vp_low - vp_high} {f_rf} {(n_low + n_high)/f_rf})
RLOAD vout 0 {rload}

* Time steps of the rect bench
.tran {1/(4096*f_rf)} {(n_low + n_high + n_back)/f_rf} 0 {1/(128*f_rf)}
