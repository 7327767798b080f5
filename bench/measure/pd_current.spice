* Power-down current measurement

.control
* Check the inputs and the length of the run
set inputs = "$?&pd_supply$?&pd_clk$?&pd_pd$?&pd_ph2"
if $inputs ne 1111
  echo "pd_current: pd_supply, pd_clk, pd_pd and pd_ph2 must be vectors of the current plot"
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

* Check that PD stays high, CLK runs and PH2 stays low over the window
* Two whole periods hold four CLK edges. Edges are counted as the mean of a 0/1 vector times its length.
let pd_half = vecmax(pd_clk) / 2
let pd_points = length(time)
let pd_clk_high = pd_clk gt pd_half
let pd_clk_edges = abs(pd_clk_high[1, pd_points - 1] - pd_clk_high[0, pd_points - 2])
let pd_later = time[1, pd_points - 1]
let pd_edges = floor(mean(pd_clk_edges * (pd_later gt 2u) * (pd_later le 4u)) * (pd_points - 1) + 0.5)
if pd_edges < 4
  echo "pd_current: CLK makes $&pd_edges edges from 2 us to 4 us, not running"
  quit 1
end
if vecmin(pd_pd + 10 * (1 - pd_inside)) < pd_half
  echo "pd_current: PD is low between 2 us and 4 us"
  quit 1
end
if vecmax(pd_ph2 * pd_inside) > pd_half
  echo "pd_current: PH2 is high between 2 us and 4 us"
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
