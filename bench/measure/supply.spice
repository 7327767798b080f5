* Supply current measurement

.control
* Check the input and the length of the run
set inputs = "$?&supply_current"
if $inputs ne 1
  echo "supply: supply_current must be a vector of the current plot"
  quit 1
end
let supply_end = time[length(time) - 1]
if supply_end < 5u
  echo "supply: the run ends before 5 us"
  quit 1
end

* Average over four whole periods after the first
* The result is preset to an impossible value, because a failed meas keeps its old value.
let iavg = 1e30
meas tran iavg avg supply_current from=1u to=5u
if iavg > 1e29
  echo "supply: no mean current from 1 us to 5 us"
  quit 1
end

* Figure
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
