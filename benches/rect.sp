* rect bench body, included by the generated lines of each block

* Condition
.param pin_dbm=0 rload=10e3

* Source and amplitude search
.param f_rf=2.45e9 vp_cap=3 vp_floor=0.01 runs_max=10 pabs_tol=0.005 slope_start=4.5 gain_start=1.5

* Slope of log power over log amplitude that a step outside a bracket takes before the runs show
* one: slope_near where the run's power lies within near_ratio of its target, else slope_start.
* A sharp limiter is far steeper near its clamp than far from it, and a block that sets
* slope_near alone steps to its target near the clamp and still climbs fast from far below it.
.param slope_near={slope_start} near_ratio=2

* At stress_dbm and above, where the stress rows are judged, the search takes only a landing
* at or above the target power, because a stress peak taken below its power reads low
.param stress_dbm=3

* Run length in time constants of Cout and (RLoad parallel Rout). A lead of one time
* constant is enough because every run starts from a stored or settled state, and a
* run left unsettled is extended.
.param lead_tau=1 window_tau=0.5 window_min=8

* Time points of a transient, at most points_cap a period and 999999 in all. A run of the
* committed block takes about 180 a period, and one that crawls where the RF model fails
* stops at the cap instead of running on for hours.
.param points_cap=2048

* Extension of an unsettled run
.param settle_limit=0.2 extend_periods=1000

* An unsettled run still bounds the target when its log power lies further from it than
* bound_ratio times its settle error. A sharp limiter needs this: below its threshold a
* run at 100 kOhm settles slowly, and without a low end the search overshoots.
.param bound_ratio=50

* Settling estimate and harmonics
.param settle_floor=1e-6 settle_noise=2e-5 settle_vmin=0.01 settle_stuck=1000 harmonics=32

* Largest ratio of successive window differences from which a restart node's drift is
* extrapolated. Nearer 1 the sum of the rest amplifies the noise of the window means.
.param drift_ratio=0.95

* KLU solves an extracted netlist about 30 % faster than the default sparse solver
.option klu

* Kit models for runs by hand
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt

* Source and load
.param vp={vp_start}
VRF rfin 0 SIN(0 {vp} {f_rf})
RLOAD vout 0 {rload}

* Transient of at least 128 points a period. The search sets run_periods rather than
* a stop time, because a time passed through $& keeps six digits and would end the
* run off a whole period of the source.
* The kit's RF model (rfmode=1) collapses ngspice's time step at 64 points a period
* where a MOS conducts hard in reverse, as D4 does with its gate on its source, and
* at the start of a run where an extracted one (pre_layout=0) conducts hard. The
* largest step is therefore 1/128 period, which the RF model's own truncation error
* nearly reaches anyway, and the print step, which sets the first step, far less.
.param run_periods=1
.tran {1/(4096*f_rf)} {run_periods/f_rf} 0 {1/(128*f_rf)}

.csparam pin_dbm={pin_dbm}
.csparam rload={rload}
.csparam f_rf={f_rf}
.csparam vp_cap={vp_cap}
.csparam vp_floor={vp_floor}
.csparam runs_max={runs_max}
.csparam pabs_tol={pabs_tol}
.csparam stress_dbm={stress_dbm}
.csparam slope_start={slope_start}
.csparam slope_near={slope_near}
.csparam near_ratio={near_ratio}
.csparam gain_start={gain_start}
.csparam cout={cout}
.csparam rout={rout}
.csparam lead_tau={lead_tau}
.csparam window_tau={window_tau}
.csparam window_min={window_min}
.csparam points_cap={points_cap}
.csparam settle_limit={settle_limit}
.csparam extend_periods={extend_periods}
.csparam settle_floor={settle_floor}
.csparam settle_noise={settle_noise}
.csparam settle_vmin={settle_vmin}
.csparam settle_stuck={settle_stuck}
.csparam harmonics={harmonics}
.csparam drift_ratio={drift_ratio}
.csparam bound_ratio={bound_ratio}
.csparam vp_start={vp_start}

.control
set num_threads=1
let bench_ok = 0

* Check the condition and settings
let bad = 0
if rload <= 0
  echo Error: rload must be a positive resistance
  let bad = 1
end
if (pin_dbm < -40) | (pin_dbm > 20)
  echo Error: pin_dbm must lie between -40 and +20 dBm
  let bad = 1
end
if (vp_floor <= 0) | (vp_cap <= vp_floor) | (vp_start < vp_floor) | (vp_start > vp_cap)
  echo Error: the start amplitude must lie between vp_floor and vp_cap
  let bad = 1
end
if (runs_max < 1) | (runs_max > 10)
  echo Error: runs_max must lie between 1 and 10
  let bad = 1
end
if (slope_start < 1) | (slope_near < 1) | (near_ratio <= 1) | (pabs_tol <= 0)
  echo Error: slope_start and slope_near must be at least 1 with near_ratio above 1 and pabs_tol above 0
  let bad = 1
end
if (gain_start < 0.5) | (gain_start > 4)
  echo Error: gain_start must lie between 0.5 and 4
  let bad = 1
end
if (cout <= 0) | (rout <= 0) | (lead_tau <= 0) | (window_tau <= 0) | (window_min < 1)
  echo Error: the run length settings must be positive
  let bad = 1
end
if points_cap < 256
  echo Error: points_cap must be at least 256 points a period which is twice the count of the largest step
  let bad = 1
end
if (settle_limit <= 0) | (extend_periods < 0)
  echo Error: settle_limit must be above 0 and extend_periods at least 0
  let bad = 1
end
if (settle_floor <= 0) | (settle_noise < settle_floor) | (settle_vmin <= 0) | (settle_stuck < 1)
  echo Error: the settling estimate needs settle_floor above 0 and at most settle_noise, settle_vmin above 0 and settle_stuck of 1 or more
  let bad = 1
end
if (drift_ratio < 0) | (drift_ratio >= 1)
  echo Error: drift_ratio must lie from 0 to below 1
  let bad = 1
end
if bound_ratio < 1
  echo Error: bound_ratio must be at least 1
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
  echo Error: the generated lines must set restart_nodes and restart_params for VOUT and at least one inner node, one entry for each node
  let bad = 1
end

if bad = 0

* Derive the band of landings and the run length
let p_target = 1e-3*10^(pin_dbm/10)
let rel_low = -pabs_tol
if pin_dbm > stress_dbm - 0.01
  let rel_low = 0
end
let p_aim = p_target*(1 + (rel_low + pabs_tol)/2)
let t_rf = 1/f_rf
let tau = cout*rload*rout/(rload + rout)
let n_window = ceil(window_tau*tau/t_rf)
if n_window < window_min
  let n_window = window_min
end
let n_lead = ceil(lead_tau*tau/t_rf)
let t_window = n_window*t_rf
let n_run = n_lead + 3*n_window
let n_extend = extend_periods + 3*n_window
if (n_run > 999999) | (n_extend > 999999)
  echo Error: a run of more than 999999 periods is out of reach
  let bad = 1
end
end

if bad = 0

* Take the start table's entry for this corner and condition where it has one
let start_entry = -1
if $?start_width
  let s_temp = 27
  if $?temp
    let s_temp = $temp
  end
  let s_width = $start_width
  let s_count = floor(length(start_entries)/s_width)
  if (s_width <> 5 + restart_count) | (s_count*s_width <> length(start_entries))
    echo Error: the start table needs entries of vp and $&restart_count nodes
    let bad = 1
  end
  let s_index = 0
  while (bad = 0) & (s_index < s_count)
    let s_base = s_index*s_width
    if (abs(start_entries[s_base] - start_key) < 1e-6) & (abs(start_entries[s_base + 1] - s_temp) < 0.01) & (abs(start_entries[s_base + 2] - pin_dbm) < 0.01) & (abs(start_entries[s_base + 3]/rload - 1) < 0.001)
      let start_entry = s_index
    end
    let s_index = s_index + 1
  end
end
if start_entry >= 0
  let s_base = start_entry*s_width
  let start_vp = start_entries[s_base + 4]
  let start_ends = start_entries[s_base + 5, s_base + 4 + restart_count]
  if (start_vp < vp_floor) | (start_vp > vp_cap)
    echo Error: entry $&start_entry of the start table lies outside vp_floor to vp_cap
    let bad = 1
  end
end
end

if bad = 0

* Set up the search in log amplitude and log power
let vp = vp_start
if start_entry >= 0
  let vp = start_vp
  let ends = start_ends
end
echo s_first entry = $&start_entry vp = $&vp
let x_cap = ln(vp_cap)
let x_floor = ln(vp_floor)
let have_lo = 0
let have_hi = 0
let x_lo = 0
let f_lo = 0
let x_hi = 0
let f_hi = 0
let last_side = 0
let x_prev = 0
let f_prev = 0
let runs = 0
let extended = 0
let long_extended = 0
let extending = 0
let settle_pct = 0
let vout_gain = 0
let x_gain = 0
let periods = n_run
let searching = 1

while searching = 1

  * Start from the table's entry, and later runs from the last settled nodes
  if runs > 0
    destroy $run_plot
  end
  if (runs > 0) | (start_entry >= 0)
    alterparam vp = $&vp
    let index = 0
    foreach name $restart_params
      let value = ends[index]
      alterparam $name = $&value
      let index = index + 1
    end
  end
  alterparam run_periods = $&periods
  reset
  let s_cap = periods*points_cap
  if s_cap > 999999
    let s_cap = 999999
  end
  delete all
  stop after $&s_cap
  run
  set run_plot = $curplot

  * Stop at a transient that the point cap or an abort cut short
  if time[length(time) - 1] < (periods - 0.5)/f_rf
    if length(time) >= s_cap
      echo Error: the transient stopped at the cap of $&s_cap time points short of its $&periods periods
    else
      echo Error: the transient aborted short of its $&periods periods
    end
    quit
  end

  * Integrate over the three windows under scratch names
  let s_last = length(time) - 1
  let s_prf = -v(rfin)*i(vrf)
  let s_int_v = integ(v(vout))
  let s_int_p = integ(s_prf)
  let s_at_v = vector(4)
  let s_at_p = vector(4)
  let s_at_k = vector(4)
  let s_at_f = vector(4)
  let s_j = 0
  while s_j < 3
    let s_tb = time[s_last] - (3 - s_j)*t_window
    let s_below = time lt s_tb
    let s_k = mean(s_below)*length(s_below) - 1
    let s_frac = (s_tb - time[s_k])/(time[s_k + 1] - time[s_k])
    let s_at_v[s_j] = s_int_v[s_k] + (s_int_v[s_k + 1] - s_int_v[s_k])*s_frac
    let s_at_p[s_j] = s_int_p[s_k] + (s_int_p[s_k + 1] - s_int_p[s_k])*s_frac
    let s_at_k[s_j] = s_k + 1
    let s_at_f[s_j] = s_frac
    let s_j = s_j + 1
  end
  let s_at_v[3] = s_int_v[s_last]
  let s_at_p[3] = s_int_p[s_last]
  let s_m1 = (s_at_v[1] - s_at_v[0])/t_window
  let s_m2 = (s_at_v[2] - s_at_v[1])/t_window
  let s_m3 = (s_at_v[3] - s_at_v[2])/t_window
  let s_pabs = (s_at_p[3] - s_at_p[2])/t_window
  let s_first = s_at_k[2]

  * Extrapolate the remaining Vout error from the three window means.
  * An exponential gives a constant ratio of successive differences, so the rest
  * is a geometric sum. Differences within the noise floor count as settled to the
  * floor. A ratio outside 0 to 1 (steps that grow, stay equal or change sign) is
  * taken as still moving and reported at settle_stuck times both differences,
  * unless both lie within settle_noise. The window means of a settled block with
  * its limiter on wander by a few uV from window to window, which would otherwise
  * read as a stuck output.
  let s_d1 = s_m2 - s_m1
  let s_d2 = s_m3 - s_m2
  let s_ref = abs(s_m3)
  if s_ref < settle_vmin
    let s_ref = settle_vmin
  end
  let s_noise = settle_floor*s_ref
  if (abs(s_d1) <= s_noise) & (abs(s_d2) <= s_noise)
    let s_rest = s_noise
  else
    let s_ratio = 0
    if s_d1 <> 0
      let s_ratio = s_d2/s_d1
    end
    let s_wander = settle_noise*s_ref
    if (s_ratio > 0) & (s_ratio < 1)
      let s_rest = abs(s_d2)*s_ratio/(1 - s_ratio)
    else
      if (abs(s_d1) <= s_wander) & (abs(s_d2) <= s_wander)
        let s_rest = s_wander
      else
        let s_rest = settle_stuck*(abs(s_d1) + abs(s_d2))
      end
    end
    if s_rest < s_noise
      let s_rest = s_noise
    end
  end
  let s_settle_pct = 100*s_rest/s_ref

  * Read the end value of every restart node, and the drift that its window means still
  * predict. A node that charges or decays as an exponential keeps a constant ratio r of
  * window differences. The rest of its last mean is their geometric sum, and the rest of
  * its end value is -r ln(r)/(1 - r) times that. Elsewhere a node has no drift.
  let s_ends = vector(restart_count)
  let s_drifts = vector(restart_count)
  let s_index = 0
  foreach node $restart_nodes
    let s_int_n = integ(v($node))
    let s_at_n = vector(4)
    let s_j = 0
    while s_j < 3
      let s_k = s_at_k[s_j] - 1
      let s_at_n[s_j] = s_int_n[s_k] + (s_int_n[s_k + 1] - s_int_n[s_k])*s_at_f[s_j]
      let s_j = s_j + 1
    end
    let s_at_n[3] = s_int_n[s_last]
    let s_e1 = (s_at_n[2] - 2*s_at_n[1] + s_at_n[0])/t_window
    let s_e2 = (s_at_n[3] - 2*s_at_n[2] + s_at_n[1])/t_window
    let s_ref_n = abs(s_at_n[3] - s_at_n[2])/t_window
    if s_ref_n < settle_vmin
      let s_ref_n = settle_vmin
    end
    let s_drift = 0
    if (abs(s_e1) > settle_noise*s_ref_n) & (s_e1*s_e2 > 0) & (abs(s_e2) < drift_ratio*abs(s_e1))
      let s_r = s_e2/s_e1
      let s_drift = s_e2*s_r/(1 - s_r)*(-s_r*ln(s_r)/(1 - s_r))
    end
    let s_ends[s_index] = v($node)[s_last]
    let s_drifts[s_index] = s_drift
    let s_index = s_index + 1
  end

  * Keep the search state in the constants plot
  setplot const
  let runs = runs + 1
  let pabs = {$run_plot}.s_pabs + 0
  let settle_pct = {$run_plot}.s_settle_pct + 0
  let ends = {$run_plot}.s_ends + {$run_plot}.s_drifts
  let vout_end = ends[0]
  let vout_seen = {$run_plot}.s_ends[0]
  let vout_drift = {$run_plot}.s_drifts[0]
  let x = ln(vp)
  echo s_run $&runs vp = $&vp periods = $&periods pabs = $&pabs vout = $&vout_seen settle = $&settle_pct drift = $&vout_drift
  let fx = -30
  if pabs > 0
    let fx = ln(pabs/p_aim)
  end
  let periods = n_run
  if extending = 1
    let extending = 0
    let extended = extended + 1
  end

  * Stop on target, at the run count, or at either amplitude bound
  let on_target = 0
  let rel = pabs/p_target - 1
  if (rel > -pabs_tol) & (rel >= rel_low) & (rel < pabs_tol)
    let on_target = 1
    let searching = 0
  end
  if runs >= runs_max
    let searching = 0
  end
  if (fx < 0) & (x >= x_cap - 1e-9)
    let searching = 0
  end
  if (fx > 0) & (x <= x_floor + 1e-9)
    let searching = 0
  end

  * Extend an on-target run that has not settled. The extension is a fresh transient
  * at the same amplitude from the run's own end nodes moved by their drift. A run of
  * the usual length comes first, and one with a lead of extend_periods follows only
  * if that is still unsettled. Each counts against runs_max. If one lands off target
  * the search goes on from there.
  if (on_target = 1) & (settle_pct > settle_limit) & (long_extended = 0) & (runs < runs_max) & (extend_periods > 0)
    let extending = 1
    let searching = 1
    if extended = 0
      echo s_extend $&n_run periods from run $&runs
      let periods = n_run
    else
      echo s_extend $&extend_periods periods from run $&runs
      let periods = n_extend
      let long_extended = 1
    end
  end

  if (searching = 1) & (extending = 0)

    * Bracket with settled runs, and with unsettled runs far from the target. An
    * unsettled run misreads its power, and a bracket end taken from it near the target
    * would hold the search there.
    let settled_run = 0
    if settle_pct <= settle_limit
      let settled_run = 1
    end
    let bounding = settled_run
    if abs(fx) > bound_ratio*settle_pct/100
      let bounding = 1
    end
    if bounding = 1

      * Drop a bracket end that a later run contradicts
      if (fx > 0) & (have_lo = 1) & (x <= x_lo)
        let have_lo = 0
      end
      if (fx < 0) & (have_hi = 1) & (x >= x_hi)
        let have_hi = 0
      end

      * Narrow the bracket, halving a twice kept end
      if fx < 0
        if (have_hi = 1) & (last_side = -1)
          let f_hi = f_hi/2
        end
        let x_lo = x
        let f_lo = fx
        let lo_end = ends
        let have_lo = 1
        let last_side = -1
      else
        if (have_lo = 1) & (last_side = 1)
          let f_lo = f_lo/2
        end
        let x_hi = x
        let f_hi = fx
        let hi_end = ends
        let have_hi = 1
        let last_side = 1
      end
    end

    * Inside a bracket take the secant of the last two runs, else the bracket's
    if (have_lo = 1) & (have_hi = 1)
      let x_next = x_lo - f_lo*(x_hi - x_lo)/(f_hi - f_lo)
      let margin = 0.01*(x_hi - x_lo)
      if x_next < x_lo + margin
        let x_next = x_lo + margin
      end
      if x_next > x_hi - margin
        let x_next = x_hi - margin
      end
      if (runs > 1) & (abs(fx - f_prev) > 1e-12)
        let x_secant = x - fx*(x - x_prev)/(fx - f_prev)
        if (x_secant > x_lo) & (x_secant < x_hi)
          let x_next = x_secant
        end
      end
    else
      * Outside a bracket step along the last slope seen
      let slope = slope_start
      if abs(fx) < ln(near_ratio)
        let slope = slope_near
      end
      if (runs > 1) & (abs(x - x_prev) > 1e-6)
        let slope_seen = (fx - f_prev)/(x - x_prev)
        if (slope_seen >= 1) & (slope_seen <= 30)
          let slope = slope_seen
        end
      end
      let x_step = -fx/slope
      if x_step > 0.7
        let x_step = 0.7
      end
      if x_step < -0.7
        let x_step = -0.7
      end
      let x_next = x + x_step
    end
    let x_prev = x
    let f_prev = fx

    * Keep within the amplitude bounds
    if x_next > x_cap
      let x_next = x_cap
    end
    if x_next < x_floor
      let x_next = x_floor
    end
    let vp = exp(x_next)

    * Pre-charge from the bracket's settled nodes, else from a settled last run's nodes
    * scaled to the next amplitude, else from the last run's own nodes moved by their
    * drift. The nodes follow Vp to the power of the gain, seen between the last
    * settled runs, or 1.5 at first, as Vout = 2n (Vp - Vd) gives for Vp near three diode
    * drops. A run that starts near its new state reads its power nearly settled, which
    * saves runs of the search.
    if (bounding = 1) & (have_lo = 1) & (have_hi = 1)
      let weight = (x_next - x_lo)/(x_hi - x_lo)
      let ends = lo_end + weight*(hi_end - lo_end)
    end
    if (settled_run = 1) & ((have_lo = 0) | (have_hi = 0))
      let gain = gain_start
      if (runs > 1) & (abs(x - x_gain) > 1e-6) & (vout_gain > 0) & (vout_end > 0)
        let gain_seen = ln(vout_end/vout_gain)/(x - x_gain)
        if (gain_seen >= 0.5) & (gain_seen <= 4)
          let gain = gain_seen
        end
      end
      let ends = ends*exp(gain*(x_next - x))
    end
    if settled_run = 1
      let vout_gain = vout_end
      let x_gain = x
    end
    let vout_next = ends[0]
    echo s_next vp = $&vp vout = $&vout_next
  end
end

* Measure the settled window of the last run
setplot $run_plot
let s_vout_win = v(vout)[s_first, s_last]
let s_ripple = vecmax(s_vout_win) - vecmin(s_vout_win)

* Sum the power in the harmonics of the last period
set nfreqs = $&harmonics
fourier $&f_rf v(rfin) i(vrf)
let s_mag_v = fourier11[1]
let s_mag_i = fourier12[1]
let s_phase_v = fourier11[2]
let s_phase_i = fourier12[2]
let s_terms = -0.5*s_mag_v*s_mag_i*cos((s_phase_v - s_phase_i)*pi/180)
let s_terms[0] = -s_mag_v[0]*s_mag_i[0]
let s_pfour = mean(s_terms)*length(s_terms)

* Guard the divisions
let s_pabs_den = s_pabs
if s_pabs_den < 1e-15
  let s_pabs_den = 1e-15
end
let s_pfour_den = s_pfour
if abs(s_pfour_den) < 1e-15
  let s_pfour_den = 1e-15
end

* Report the search and the start values of every restart node
let s_vp = const.vp + 0
let s_runs = const.runs + 0
let s_extended = const.extended + 0
let s_m3_out = s_m3 + 0
let s_d1_out = s_d1 + 0
let s_d2_out = s_d2 + 0
echo s_search runs = $&s_runs vp = $&s_vp extended = $&s_extended
echo s_windows m3 = $&s_m3_out d1 = $&s_d1_out d2 = $&s_d2_out
echo -n s_start vp = $&s_vp
let s_index = 0
foreach node $restart_nodes
  let s_value = s_ends[s_index]
  echo -n "" $node = $&s_value
  let s_index = s_index + 1
end
echo

* Print the figures once
let pce_pct = 100*s_m3^2/rload/s_pabs_den
let vout_v = s_m3 + 0
let ripple_mv = 1e3*s_ripple
let pabs_uw = 1e6*s_pabs
let pabs_error_pct = 100*(s_pabs/p_target - 1)
let pabs_ratio = s_pabs/s_pfour_den
let settle_error_pct = s_settle_pct + 0
setplot const
let bench_ok = 1
setplot $run_plot
echo pce_pct = $&pce_pct
echo vout_v = $&vout_v
echo ripple_mv = $&ripple_mv
echo pabs_uw = $&pabs_uw
echo pabs_error_pct = $&pabs_error_pct
echo pabs_ratio = $&pabs_ratio
echo settle_error_pct = $&settle_error_pct

end
.endc
