* sweep bench body, one load of an RLoad sweep, included by the generated lines of a block

* Condition
.param pav_dbm=0 rload=10e3 rs=50 f_rf=2.45e9

* Run length in time constants of Cout and (RLoad parallel Rout), as in the rect bench.
* Near the open-circuit point the diodes barely conduct and Vout creeps far slower than
* that, so each run restarts from its nodes moved by the drift that they still show, and
* the settling estimate, not the length, ends the point. settle_limit (in %) is the settled
* limit of the trend checks, allstagesizer.trends.SETTLED_PCT, which a test holds it to.
.param lead_tau=1 window_tau=0.5 window_min=8 runs_max=10 settle_limit=0.2

* Near the open-circuit point the output creeps over thousands of periods, and window
* differences that shrink slower than drift_ratio cannot be extrapolated. The next run
* then takes windows window_growth times as long, up to window_max periods.
* window_start carries the last load's windows over to this one.
.param window_growth=4 window_max=1024 window_start=0

* Time points of a transient, at most points_cap a period
.param points_cap=2048

* Settling estimate
.param settle_floor=1e-6 settle_vmin=0.01 drift_ratio=0.95

* Limit of the stress flag
.param vds_limit=1.5

* KLU solves an extracted netlist about 30 % faster than the default sparse solver
.option klu

* Kit models for runs by hand
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* 50 Ohm port at its available power, and the load
.param vs={sqrt(8*rs*1e-3*10^(pav_dbm/10))}
VRF src 0 SIN(0 {vs} {f_rf})
RS src rfin {rs}
RLOAD vout 0 {rload}

* The port's 50 Ohm carries the stage capacitors' current, so RFIN is off 0 V where the
* source crosses zero. Each run restarts RFIN too, or it would lose that charge.
.param ic_rfin=0
.ic v(rfin)={ic_rfin}

* Transient of at least 128 points a period, as in the rect bench
.param run_periods=1
.tran {1/(4096*f_rf)} {run_periods/f_rf} 0 {1/(128*f_rf)}

.csparam pav_dbm={pav_dbm}
.csparam rload={rload}
.csparam rs={rs}
.csparam f_rf={f_rf}
.csparam cout={cout}
.csparam rout={rout}
.csparam lead_tau={lead_tau}
.csparam window_tau={window_tau}
.csparam window_min={window_min}
.csparam runs_max={runs_max}
.csparam settle_limit={settle_limit}
.csparam points_cap={points_cap}
.csparam settle_floor={settle_floor}
.csparam settle_vmin={settle_vmin}
.csparam drift_ratio={drift_ratio}
.csparam window_growth={window_growth}
.csparam window_max={window_max}
.csparam window_start={window_start}
.csparam vds_limit={vds_limit}

.control
set num_threads=1
let bench_ok = 0

* Check the condition and settings
let bad = 0
if (rload <= 0) | (rs <= 0)
  echo Error: rload and rs must be positive resistances
  let bad = 1
end
if (pav_dbm < -40) | (pav_dbm > 20)
  echo Error: pav_dbm must lie between -40 and +20 dBm
  let bad = 1
end
if (runs_max < 1) | (runs_max > 20)
  echo Error: runs_max must lie between 1 and 20
  let bad = 1
end
if (cout <= 0) | (rout <= 0) | (lead_tau <= 0) | (window_tau <= 0) | (window_min < 1) | (settle_limit <= 0)
  echo Error: the run length and settling settings must be positive
  let bad = 1
end
if points_cap < 256
  echo Error: points_cap must be at least 256 points a period
  let bad = 1
end
if (settle_floor <= 0) | (settle_vmin <= 0) | (drift_ratio < 0) | (drift_ratio >= 1)
  echo Error: settle_floor and settle_vmin must be above 0 and drift_ratio from 0 to below 1
  let bad = 1
end
if (window_growth < 1) | (window_max < window_min)
  echo Error: window_growth must be at least 1 and window_max at least window_min
  let bad = 1
end

* Count the restart nodes of the block
let restart_count = 0
let param_count = 0
if $?restart_nodes & $?restart_params
  foreach node $restart_nodes
    let restart_count = restart_count + 1
  end
  foreach name $restart_params
    let param_count = param_count + 1
  end
end
if (restart_count < 2) | (restart_count <> param_count)
  echo Error: the generated lines must set restart_nodes and restart_params for VOUT and at least one inner node
  let bad = 1
end

if bad = 0

* Derive the run length
let t_rf = 1/f_rf
let tau = cout*rload*rout/(rload + rout)
let n_window = ceil(window_tau*tau/t_rf)
if n_window < window_min
  let n_window = window_min
end
let n_lead = ceil(lead_tau*tau/t_rf)
if window_start > n_window
  let n_window = ceil(window_start)
end
if n_window > window_max
  let n_window = window_max
end
if (n_lead + 3*window_max)*128 > 999999
  echo Error: a run of $&n_lead periods of lead and three windows of $&window_max is out of reach
  let bad = 1
end
end

if bad = 0
let runs = 0
let settle_pct = 100
let sweeping = 1

while sweeping = 1

  * Start from the generated pre-charge, and later runs from the last nodes and their drift
  if runs > 0
    destroy $run_plot
    let index = 0
    foreach name $restart_params
      let value = ends[index]
      alterparam $name = $&value
      let index = index + 1
    end
    alterparam ic_rfin = $&rfin_end
  end
  let n_run = n_lead + 3*n_window
  let t_window = n_window*t_rf
  let s_cap = n_run*points_cap
  if s_cap > 999999
    let s_cap = 999999
  end
  alterparam run_periods = $&n_run
  reset
  delete all
  stop after $&s_cap
  run
  set run_plot = $curplot

  * Stop at a transient that the point cap or an abort cut short
  if time[length(time) - 1] < (n_run - 0.5)/f_rf
    echo Error: the transient stopped short of its $&n_run periods
    quit
  end

  * Means of Vout over the last three windows, and the absorbed power over the last
  let s_last = length(time) - 1
  let s_t0 = time[s_last] - 3*t_window
  let s_below = time lt s_t0
  let s_first = mean(s_below)*length(s_below)
  let s_prf = v(rfin)*(v(src) - v(rfin))/rs
  let s_means = vector(3)
  let s_k = 0
  while s_k < 3
    let s_from = s_t0 + s_k*t_window
    let s_to = s_from + t_window
    meas tran s_m avg v(vout) from=$&s_from to=$&s_to
    let s_means[s_k] = s_m
    let s_k = s_k + 1
  end
  let s_from = s_t0 + 2*t_window
  let s_to = time[s_last]
  meas tran s_pabs avg s_prf from=$&s_from to=$&s_to

  * Remaining Vout error, as the geometric sum of the window differences. Differences
  * that change sign lie at the noise of the window means, which the ripple sets, so
  * the larger of the two is the error. Differences that shrink slower than drift_ratio
  * count as twenty of the last.
  let s_d1 = s_means[1] - s_means[0]
  let s_d2 = s_means[2] - s_means[1]
  let s_ref = abs(s_means[2])
  if s_ref < settle_vmin
    let s_ref = settle_vmin
  end
  let s_rest = settle_floor*s_ref
  let s_ratio = 0
  if abs(s_d2) > s_rest
    if s_d1 <> 0
      let s_ratio = s_d2/s_d1
    end
    if (s_ratio > 0) & (s_ratio < drift_ratio)
      let s_rest = abs(s_d2)*s_ratio/(1 - s_ratio)
    end
    if s_ratio <= 0
      let s_rest = abs(s_d1)
      if abs(s_d2) > s_rest
        let s_rest = abs(s_d2)
      end
    end
    if s_ratio >= drift_ratio
      let s_rest = abs(s_d2)/(1 - drift_ratio)
    end
  end
  let s_settle_pct = 100*s_rest/s_ref

  * End value of every restart node moved by the drift of its window means
  let s_ends = vector(restart_count)
  let s_index = 0
  foreach node $restart_nodes
    let s_n = vector(3)
    let s_k = 0
    while s_k < 3
      let s_from = s_t0 + s_k*t_window
      let s_to = s_from + t_window
      meas tran s_m avg v($node) from=$&s_from to=$&s_to
      let s_n[s_k] = s_m
      let s_k = s_k + 1
    end
    let s_e1 = s_n[1] - s_n[0]
    let s_e2 = s_n[2] - s_n[1]
    let s_drift = 0
    if (s_e1*s_e2 > 0) & (abs(s_e2) < drift_ratio*abs(s_e1))
      let s_r = s_e2/s_e1
      let s_drift = s_e2*s_r/(1 - s_r)*(-s_r*ln(s_r)/(1 - s_r))
    end
    let s_ends[s_index] = v($node)[s_last] + s_drift
    let s_index = s_index + 1
  end

  let s_rfin_end = v(rfin)[s_last]

  * Keep the state in the constants plot
  setplot const
  let runs = runs + 1
  let ends = {$run_plot}.s_ends + 0
  let rfin_end = {$run_plot}.s_rfin_end + 0
  let settle_pct = {$run_plot}.s_settle_pct + 0
  let s_vout_seen = {$run_plot}.s_means[2] + 0
  let s_slow = {$run_plot}.s_ratio + 0
  echo sweep_run $&runs periods = $&n_run vout = $&s_vout_seen settle = $&settle_pct
  if (settle_pct <= settle_limit) | (runs >= runs_max)
    let sweeping = 0
  end

  * Lengthen the windows after a run too slow to extrapolate
  if (sweeping = 1) & (s_slow >= drift_ratio)
    let n_window = n_window*window_growth
    if n_window > window_max
      let n_window = window_max
    end
  end
  setplot $run_plot
end

* Print the figures of the last run once
let s_vout = s_means[2]
let s_pabs_den = s_pabs
if s_pabs_den < 1e-15
  let s_pabs_den = 1e-15
end
let pav_uw = 1e3*10^(pav_dbm/10)
let pabs_uw = 1e6*s_pabs
let vout_v = s_vout + 0
let pce_pct = 100*s_vout^2/rload/s_pabs_den
let settle_error_pct = s_settle_pct + 0
let rfin_peak_v = vecmax(abs(v(rfin)[s_first, s_last]))
let sweep_runs = const.runs + 0
let sweep_window = const.n_window + 0
echo sweep_runs = $&sweep_runs
echo sweep_window = $&sweep_window
echo vout_v = $&vout_v
echo pabs_uw = $&pabs_uw
echo pav_uw = $&pav_uw
echo pce_pct = $&pce_pct
echo settle_error_pct = $&settle_error_pct
echo rfin_peak_v = $&rfin_peak_v
echo -n sweep_end
let s_index = 0
foreach node $restart_nodes
  let s_value = s_ends[s_index]
  echo -n "" $node = $&s_value
  let s_index = s_index + 1
end
echo
setplot const
let bench_ok = 1
setplot $run_plot

end
.endc
