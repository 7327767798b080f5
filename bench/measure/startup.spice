* Start-up measurement

.control
* Check the inputs
set inputs = "$?startup_on$?startup_1us$?startup_1ms"
if $inputs ne 111
  echo "startup: startup_on, startup_1us and startup_1ms must each name the plot of a run"
  quit 1
end

* Average the meter current over each run's window
foreach run $startup_on $startup_1us $startup_1ms
  setplot $run
  strcmp other $curplot $run
  if $other ne 0
    echo "startup: no plot $run"
    quit 1
  end
  set inputs = "$?&startup_from$?&startup_to"
  if $inputs ne 11
    echo "startup: plot $run has no averaging window"
    quit 1
  end
  * Check the window against the run's end, because meas clips a window that runs past it
  if (startup_from >= startup_to) | (startup_to > vecmax(time))
    echo "startup: the averaging window lies outside the run of plot $run"
    quit 1
  end
  * Integrate rather than average, because meas avg is off by about 1e-4 on a ramp
  * The charge is preset to an impossible value, because a failed meas keeps its old value.
  let charge = 1e30
  meas tran charge integ i(vmeter) from=$&startup_from to=$&startup_to
  if charge > 1e29
    echo "startup: no meter current in plot $run"
    quit 1
  end
  let average = charge / (startup_to - startup_from)

  * Average the start-up node over the same window
  let su_charge = 1e30
  meas tran su_charge integ v(xbias.su) from=$&startup_from to=$&startup_to
  if su_charge > 1e29
    echo "startup: no start-up node voltage in plot $run"
    quit 1
  end
  let su_average = su_charge / (startup_to - startup_from)
end

* Currents
let ion = {$startup_on}.average
let i1us = {$startup_1us}.average
let i1ms = {$startup_1ms}.average
let i_on_ua = ion * 1e6
let i_1us_ua = i1us * 1e6
let i_1ms_ua = i1ms * 1e6
echo "i_on_ua = $&i_on_ua"
echo "i_1us_ua = $&i_1us_ua"
echo "i_1ms_ua = $&i_1ms_ua"

* Start-up node in each window, and the highest of the three
let su_mv = vector(3)
let su_mv[0] = {$startup_on}.su_average * 1e3
let su_mv[1] = {$startup_1us}.su_average * 1e3
let su_mv[2] = {$startup_1ms}.su_average * 1e3
let su_on_mv = su_mv[0]
let su_1us_mv = su_mv[1]
let su_1ms_mv = su_mv[2]
let su_max_mv = vecmax(su_mv)
echo "su_on_mv = $&su_on_mv"
echo "su_1us_mv = $&su_1us_mv"
echo "su_1ms_mv = $&su_1ms_mv"
echo "su_max_mv = $&su_max_mv"

* Ratios, only where both currents are real
if (ion >= 2e-6) & (i1us >= 2e-6)
  let ratio_1us = i1us / ion
  echo "iref_ratio_1us = $&ratio_1us"
else
  echo "startup: the bias is off after the 1 us ramp or in the forced-on run, no ratio"
end
if (ion >= 2e-6) & (i1ms >= 2e-6)
  let ratio_1ms = i1ms / ion
  echo "iref_ratio_1ms = $&ratio_1ms"
else
  echo "startup: the bias is off after the 1 ms ramp or in the forced-on run, no ratio"
end
.endc
