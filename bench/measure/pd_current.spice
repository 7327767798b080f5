* Power-down current measurement

.control
* Check the input and the length of the run
set inputs = "$?&pd_supply"
if $inputs ne 1
  echo "pd_current: pd_supply must be a vector of the current plot"
  quit 1
end
let pd_end = time[length(time) - 1]
if pd_end < 4u
  echo "pd_current: the run ends before 4 us"
  quit 1
end

* Check that samples cover the window, because meas avg extrapolates over a window that starts before the data
let pd_inside = (time ge 2u) * (time le 4u)
let pd_samples = mean(pd_inside) * length(pd_inside)
if (time[0] > 2u) | (pd_samples < 2)
  echo "pd_current: no samples over the whole window from 2 us to 4 us"
  quit 1
end

* Average over two whole periods once PD has settled
* The result is preset to an impossible value, because a failed meas keeps its old value.
let iavg = 1e30
meas tran iavg avg pd_supply from=2u to=4u
if iavg > 1e29
  echo "pd_current: no mean current from 2 us to 4 us"
  quit 1
end

* Figure
let pd_current_ua = -iavg * 1e6
echo "pd_current_ua = $&pd_current_ua"
.endc
