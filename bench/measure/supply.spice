* Supply current measurement

.control
* Check the inputs
if $?supply_periods = 0
  echo "supply: supply_periods is not set"
  quit 1
end
set inputs = "$?&supply_current$?&supply_clk$?&supply_ph2"
if $inputs ne 111
  echo "supply: supply_current, supply_clk and supply_ph2 must be vectors of the current plot"
  quit 1
end
let half = vecmax(supply_clk) / 2

* Find the first amplify from PH2 rising and the CLK fall just before it
* Early short CLK pulses that start no amplify fall before that one and are passed over.
* Every edge is preset to an impossible value, because a failed meas keeps its old value.
let tph2 = -1
meas tran tph2 when supply_ph2=$&half rise=1
if tph2 < 0
  echo "supply: PH2 never rises"
  quit 1
end
let tfall = -1
let clk_at_ph2 = 1e30
meas tran tfall when supply_clk=$&half fall=last from=0 to=$&tph2
meas tran clk_at_ph2 find supply_clk at=$&tph2
if (tfall < 0) | (tph2 - tfall > 100n) | (clk_at_ph2 > half)
  echo "supply: PH2 rises at $&tph2 s at no falling CLK edge"
  quit 1
end

* Start the window at the CLK rise that ends the first amplify
let tstart = -1
meas tran tstart when supply_clk=$&half rise=1 td=$&tfall
if tstart < 0
  echo "supply: the run ends inside the first amplify"
  quit 1
end

* Take whole periods from rising edge to rising edge, each with its own PH2 pulse
let tend = tstart
let period = 1
while period <= $supply_periods
  let tfall = -1
  meas tran tfall when supply_clk=$&half fall=1 td=$&tend
  let trise = -1
  if tfall > 0
    meas tran trise when supply_clk=$&half rise=1 td=$&tfall
  end
  if trise < 0
    echo "supply: the run ends inside period $&period"
    quit 1
  end
  let tph2 = -1
  meas tran tph2 when supply_ph2=$&half rise=1 td=$&tfall
  if (tph2 < 0) | (tph2 > trise)
    echo "supply: period $&period from $&tend s holds no PH2 pulse"
    quit 1
  end
  let tend = trise
  let period = period + 1
end

* Average over the window
let iavg = 1e30
meas tran iavg avg supply_current from=$&tstart to=$&tend
if iavg > 1e29
  echo "supply: no mean current from $&tstart s to $&tend s"
  quit 1
end

* Figure
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
