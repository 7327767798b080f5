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
