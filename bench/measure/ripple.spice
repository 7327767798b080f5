* Supply ripple measurement

.control
* Check the inputs
set inputs = "$?ripple_clean$?ripple_runs$?ripple_from"
if $inputs ne 111
  echo "ripple: ripple_clean, ripple_runs and ripple_from must be set"
  quit 1
end
setplot $ripple_clean
strcmp other $curplot $ripple_clean
if $other ne 0
  echo "ripple: no clean plot $ripple_clean"
  quit 1
end
set inputs = "$?&ripple_out$?&ripple_clk$?&ripple_ph2"
if $inputs ne 111
  echo "ripple: the clean plot $ripple_clean lacks ripple_out, ripple_clk or ripple_ph2"
  quit 1
end
let runs = 0
foreach run $ripple_runs
  let runs = runs + 1
end
if runs < 2
  echo "ripple: ripple_runs must name two or more runs with the ripple at different phases"
  quit 1
end

* Find the amplify windows that start after ripple_from in the clean run
* Each window runs from a CLK fall to the next CLK rise, and PH2 must rise within 100 ns of that fall.
* Each edge time is preset negative, because a failed meas keeps its old value.
* The loop stops at the last CLK fall, because sign-off rejects a log with a meas that found nothing.
let clk_half = vecmax(ripple_clk) / 2
let points = length(time)
let later = time[1, points - 1]
let ph2_high = ripple_ph2 gt clk_half
let ph2_rises = ph2_high[1, points - 1] * (1 - ph2_high[0, points - 2])
let tlast = -1
meas tran tlast when ripple_clk=$&clk_half fall=last
if tlast < 0
  echo "ripple: CLK never falls in the clean run"
  quit 1
end
let window_start = vector(100)
let window_end = vector(100)
let windows = 0
let edge = 1
let tfall = 0
while (edge <= 100) & (tfall < tlast)
  let tfall = -1
  meas tran tfall when ripple_clk=$&clk_half fall=$&edge
  if tfall < 0
    echo "ripple: no CLK fall $&edge before the last"
    quit 1
  end
  if tfall >= $ripple_from
    let trise = -1
    meas tran trise when ripple_clk=$&clk_half rise=1 td=$&tfall
    if trise < 0
      echo "ripple: the clean run ends inside the amplify window from $&tfall s"
      quit 1
    end
    let ph2_inside = floor(mean(ph2_rises * (later gt tfall) * (later lt tfall + 100n)) * (points - 1) + 0.5)
    if ph2_inside < 1
      echo "ripple: no PH2 pulse in the amplify window from $&tfall s"
      quit 1
    end
    let window_start[windows] = tfall
    let window_end[windows] = trise
    let windows = windows + 1
  end
  let edge = edge + 1
end
if windows < 1
  echo "ripple: no amplify window after $ripple_from s"
  quit 1
end

* Sample the clean OUT 3 ns before CLK rises, and find where it last leaves 0.5 LSB of that sample
* A window that never leaves the band is settled from CLK falling, so its start is the preset. Each vector
* gets one spare entry, because ngspice refuses to index a vector of length one.
let clean_end = vector(windows + 1)
let settled_start = vector(windows + 1)
let k = 0
while k < windows
  let tstart = window_start[k]
  let tsample = window_end[k] - 3n
  let vsample = 1e30
  meas tran vsample find ripple_out at=$&tsample
  if vsample > 1e29
    echo "ripple: no clean OUT sample at $&tsample s"
    quit 1
  end
  let deviation = abs(ripple_out - vsample)
  let tsettled = tstart
  meas tran tsettled when deviation=1.95e-3 cross=last from=$&tstart to=$&tsample
  let clean_end[k] = vsample
  let settled_start[k] = tsettled
  let settled_ns = (tsettled - tstart) * 1e9
  echo "ripple: amplify from $&tstart s, OUT settled $&settled_ns ns after CLK falls"
  let k = k + 1
end

* Compare each ripple run with the clean run, window by window
* Each sample and peak is preset to an impossible value, because a failed meas keeps its old value.
* The last VDD edge before the end of each window is timed too, because one run must put it 20 ns before.
foreach run $ripple_runs
  setplot $run
  strcmp other $curplot $run
  if $other ne 0
    echo "ripple: no ripple plot $run"
    quit 1
  end
  set inputs = "$?&ripple_out$?&ripple_ph2$?&ripple_vdd"
  if $inputs ne 111
    echo "ripple: the ripple plot $run lacks ripple_out, ripple_ph2 or ripple_vdd"
    quit 1
  end
  let settled_start = {$ripple_clean}.settled_start
  let window_start = {$ripple_clean}.window_start
  let stop = {$ripple_clean}.window_end
  let clean_end = {$ripple_clean}.clean_end
  let windows = {$ripple_clean}.windows
  let half = {$ripple_clean}.clk_half
  let magnitude = abs(ripple_out - interpolate({$ripple_clean}.ripple_out))
  let points = length(time)
  let later = time[1, points - 1]
  let vdd_mid = (vecmax(ripple_vdd) + vecmin(ripple_vdd)) / 2
  let vdd_high = ripple_vdd gt vdd_mid
  let vdd_edges = vdd_high[1, points - 1] * (1 - vdd_high[0, points - 2])
  let vdd_edges = vdd_edges + vdd_high[0, points - 2] * (1 - vdd_high[1, points - 1])
  let end_worst = 0
  let settled_worst = 0
  let lead_least = 1
  let lead_most = 0
  let k = 0
  while k < windows
    let tstart = window_start[k]
    let tsample = stop[k] - 3n
    let tsettled = settled_start[k]
    let vsample = 1e30
    meas tran vsample find ripple_out at=$&tsample
    let peak = -1
    meas tran peak max magnitude from=$&tsettled to=$&tsample
    if (vsample > 1e29) | (peak < 0)
      echo "ripple: the ripple plot $run does not cover the amplify window ending at $&tsample s"
      quit 1
    end
    let ph2_window = (time gt tstart) * (time lt tsample)
    if vecmax(ripple_ph2 * ph2_window) < half
      echo "ripple: no PH2 pulse in the ripple plot $run in the amplify window from $&tstart s"
      quit 1
    end
    let tend = stop[k]
    let crossings = floor(mean(vdd_edges * (later le tend)) * (points - 1) + 0.5)
    if crossings < 1
      echo "ripple: no VDD edge in the ripple plot $run before the amplify window ending at $&tend s"
      quit 1
    end
    let tedge = -1
    meas tran tedge when ripple_vdd=$&vdd_mid cross=$&crossings
    let lead = tend - tedge
    if lead < lead_least
      let lead_least = lead
    end
    if lead > lead_most
      let lead_most = lead
    end
    let change = abs(vsample - clean_end[k])
    if change > end_worst
      let end_worst = change
    end
    if peak > settled_worst
      let settled_worst = peak
    end
    let k = k + 1
  end
  let end_mv = end_worst * 1000
  let settled_mv = settled_worst * 1000
  let lead_least_ns = lead_least * 1e9
  let lead_most_ns = lead_most * 1e9
  echo "ripple: $run, last VDD edge $&lead_least_ns to $&lead_most_ns ns before the end of amplify"
  echo "ripple: $run against $ripple_clean, end of amplify $&end_mv mV, settled $&settled_mv mV"
end

* Check that one run puts a VDD edge 20 ns before the end of every amplify, and that another does not
setplot $ripple_clean
let late_runs = 0
let other_runs = 0
foreach run $ripple_runs
  let lead_least_ns = {$run}.lead_least_ns
  let lead_most_ns = {$run}.lead_most_ns
  if (lead_least_ns >= 15) & (lead_most_ns <= 25)
    let late_runs = late_runs + 1
  else
    let other_runs = other_runs + 1
  end
end
if late_runs < 1
  echo "ripple: no ripple run puts its last VDD edge 15 to 25 ns before the end of every amplify"
  quit 1
end
if other_runs < 1
  echo "ripple: every ripple run puts its VDD edges at the same phase"
  quit 1
end

* Figures: the worst of every run
let disturb_mv = 0
let disturb_settled_mv = 0
foreach run $ripple_runs
  let end_mv = {$run}.end_mv
  let settled_mv = {$run}.settled_mv
  if end_mv > disturb_mv
    let disturb_mv = end_mv
  end
  if settled_mv > disturb_settled_mv
    let disturb_settled_mv = settled_mv
  end
end
echo "disturb_mv = $&disturb_mv"
echo "disturb_settled_mv = $&disturb_settled_mv"
.endc
