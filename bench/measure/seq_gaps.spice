* Sequencer gap and select measurement

.control
* Check the inputs
if $?gaps_phases = 0
  echo "seq_gaps: gaps_phases is not set"
  quit 1
end
set inputs = "$?&vdd$?&clk$?&ph1e$?&ph1$?&ph2$?&gaps_ph2d$?&gaps_current"
if $inputs ne 1111111
  echo "seq_gaps: vdd, clk, ph1e, ph1, ph2, gaps_ph2d and gaps_current must be vectors of the current plot"
  quit 1
end
let half = v(vdd)[0] / 2
let high_level = v(vdd)[0] * 0.8
let low_level = v(vdd)[0] * 0.2

* Track the highest SELN and the worst overlap of SELP and SELN
* Each line is preset to a single point, because a let of a missing vector keeps the old value.
let bit = 0
while bit <= 7
  let seln_bit = 0
  let selp_bit = 0
  let d_bit = 0
  let seln_bit = v(seln$&bit)
  let selp_bit = v(selp$&bit)
  let d_bit = v(d$&bit)
  let seln_points = length(seln_bit)
  let selp_points = length(selp_bit)
  let d_points = length(d_bit)
  if (seln_points < 2) | (selp_points < 2)
    echo "seq_gaps: no SELN$&bit or SELP$&bit vector"
    quit 1
  end
  if d_points < 2
    echo "seq_gaps: no D$&bit vector"
    quit 1
  end
  let both = (seln_bit + selp_bit - abs(seln_bit - selp_bit)) / 2
  if bit eq 0
    let seln_any = seln_bit
    let overlap = both
  else
    let seln_any = (seln_any + seln_bit + abs(seln_any - seln_bit)) / 2
    let overlap = (overlap + both + abs(overlap - both)) / 2
  end
  let bit = bit + 1
end

* Find the first amplify from PH2 rising and the CLK fall just before it
* Early short CLK pulses that start no amplify fall before that one and are passed over.
* Every edge and level is preset to an impossible value, because a failed meas keeps its old value.
let tph2 = -1
meas tran tph2 when v(ph2)=$&half rise=1
if tph2 < 0
  echo "seq_gaps: PH2 never rises"
  quit 1
end
let tfall = -1
let clk_at_ph2 = 1e30
meas tran tfall when v(clk)=$&half fall=last from=0 to=$&tph2
meas tran clk_at_ph2 find v(clk) at=$&tph2
if (tfall < 0) | (tph2 - tfall > 100n) | (clk_at_ph2 > half)
  echo "seq_gaps: PH2 rises at $&tph2 s at no falling CLK edge"
  quit 1
end

* Walk the amplify phases one clock at a time
* Each phase runs from its CLK fall to the next CLK rise and must hold its own PH2 pulse. The gaps keep the worst
* of each pair of edges. D is taken at the CLK fall that captures it, and every SELP and SELN level is compared
* with it halfway from PH2D rising to CLK rising.
let gap_ph1e_ph1 = 1
let gap_ph1_ph2 = 1
let gap_ph2_seln = 1
let gap_ph2_ph1e = 1
let gap_ph2_ph1 = 1
let ph2d_delay = 0
let sel_errors = 0
let patterns = vector(8) * 0
let weight = 1
let phase = 1
while phase <= $gaps_phases
  let trise = -1
  meas tran trise when v(clk)=$&half rise=1 td=$&tfall
  if trise < 0
    echo "seq_gaps: amplify phase $&phase is missing its CLK rise"
    quit 1
  end
  let tph2 = -1
  meas tran tph2 when v(ph2)=$&half rise=1 td=$&tfall
  if (tph2 < 0) | (tph2 > trise)
    echo "seq_gaps: amplify phase $&phase from $&tfall s holds no PH2 pulse"
    quit 1
  end

  let g1 = 1e30
  let g2 = 1e30
  let g3 = 1e30
  let g4 = 1e30
  let g5 = 1e30
  let tph2d = 1e30
  meas tran g1 trig v(ph1e) val=$&half fall=1 td=$&tfall targ v(ph1) val=$&half fall=1 td=$&tfall
  meas tran g2 trig v(ph1) val=$&half fall=1 td=$&tfall targ v(ph2) val=$&half rise=1 td=$&tfall
  meas tran g3 trig v(ph2) val=$&half rise=1 td=$&tfall targ seln_any val=$&half rise=1 td=$&tfall
  meas tran g4 trig v(ph2) val=$&half fall=1 td=$&tfall targ v(ph1e) val=$&half rise=1 td=$&tfall
  meas tran g5 trig v(ph2) val=$&half fall=1 td=$&tfall targ v(ph1) val=$&half rise=1 td=$&tfall
  meas tran tph2d when gaps_ph2d=$&half rise=1 td=$&tfall
  let found = vector(6)
  let found[0] = g1
  let found[1] = g2
  let found[2] = g3
  let found[3] = g4
  let found[4] = g5
  let found[5] = tph2d
  if vecmax(found) > 1e29
    echo "seq_gaps: an edge of amplify phase $&phase is missing"
    quit 1
  end
  let d = tph2d - tfall
  let gap_ph1e_ph1 = (gap_ph1e_ph1 + g1 - abs(gap_ph1e_ph1 - g1)) / 2
  let gap_ph1_ph2 = (gap_ph1_ph2 + g2 - abs(gap_ph1_ph2 - g2)) / 2
  let gap_ph2_seln = (gap_ph2_seln + g3 - abs(gap_ph2_seln - g3)) / 2
  let gap_ph2_ph1e = (gap_ph2_ph1e + g4 - abs(gap_ph2_ph1e - g4)) / 2
  let gap_ph2_ph1 = (gap_ph2_ph1 + g5 - abs(gap_ph2_ph1 - g5)) / 2
  let ph2d_delay = (ph2d_delay + d + abs(ph2d_delay - d)) / 2

  let tsel = (tph2d + trise) / 2
  if tsel <= tph2d
    echo "seq_gaps: PH2D rises after CLK in amplify phase $&phase"
    quit 1
  end
  let code = 0
  let wrong = 0
  let bit_weight = 1
  let bit = 0
  while bit <= 7
    let d_level = 1e30
    let seln_level = 1e30
    let selp_level = 1e30
    meas tran d_level find v(d$&bit) at=$&tfall
    meas tran seln_level find v(seln$&bit) at=$&tsel
    meas tran selp_level find v(selp$&bit) at=$&tsel
    if (d_level > 1e29) | (seln_level > 1e29) | (selp_level > 1e29)
      echo "seq_gaps: no D$&bit, SELN$&bit or SELP$&bit level in amplify phase $&phase"
      quit 1
    end
    let d_set = d_level gt half
    let code = code + d_set * bit_weight
    let patterns[bit] = patterns[bit] + d_set * weight
    if d_set
      let wrong = wrong + (seln_level lt high_level) + (selp_level gt low_level)
    else
      let wrong = wrong + (seln_level gt low_level) + (selp_level lt high_level)
    end
    let bit_weight = bit_weight * 2
    let bit = bit + 1
  end
  echo "amplify phase $&phase: code $&code, $&wrong wrong select levels"
  let sel_errors = sel_errors + wrong
  let weight = weight * 2
  if phase eq 1
    let tcurrent = trise
  end

  let phase = phase + 1
  if phase <= $gaps_phases
    let tfall = -1
    meas tran tfall when v(clk)=$&half fall=1 td=$&trise
    if tfall < 0
      echo "seq_gaps: amplify phase $&phase is missing its CLK fall"
      quit 1
    end
  end
end

* Check that the code walks every bit
* Each D bit must be both 0 and 1 over the phases, in a pattern of its own, so that a swapped or stuck bit shows
* as a wrong select level.
let bit = 0
while bit <= 7
  let pattern = patterns[bit]
  if (pattern < 1) | (pattern > weight - 2)
    echo "seq_gaps: D$&bit does not take both levels over the amplify phases"
    quit 1
  end
  let other = bit + 1
  while other <= 7
    if patterns[other] eq pattern
      echo "seq_gaps: D$&bit and D$&other take one pattern over the amplify phases"
      quit 1
    end
    let other = other + 1
  end
  let bit = bit + 1
end

* Average the supply current over the whole periods after the first amplify
let iavg = 1e30
meas tran iavg avg gaps_current from=$&tcurrent to=$&trise
if (iavg > 1e29) | (trise <= tcurrent)
  echo "seq_gaps: no whole period of supply current after the first amplify"
  quit 1
end
let idd_ua = -iavg * 1e6

* Take the smallest gap
let gap_min = gap_ph1e_ph1
let gap_min = (gap_min + gap_ph1_ph2 - abs(gap_min - gap_ph1_ph2)) / 2
let gap_min = (gap_min + gap_ph2_seln - abs(gap_min - gap_ph2_seln)) / 2
let gap_min = (gap_min + gap_ph2_ph1e - abs(gap_min - gap_ph2_ph1e)) / 2
let gap_min = (gap_min + gap_ph2_ph1 - abs(gap_min - gap_ph2_ph1)) / 2

* Figures
let gap_min_ns = gap_min * 1e9
let gap_ph1e_ph1_ns = gap_ph1e_ph1 * 1e9
let gap_ph1_ph2_ns = gap_ph1_ph2 * 1e9
let gap_ph2_seln_ns = gap_ph2_seln * 1e9
let gap_ph2_ph1e_ns = gap_ph2_ph1e * 1e9
let gap_ph2_ph1_ns = gap_ph2_ph1 * 1e9
let ph2d_delay_ns = ph2d_delay * 1e9
let sel_overlap_v = vecmax(overlap)
echo "gap_min_ns = $&gap_min_ns"
echo "gap_ph1e_ph1_ns = $&gap_ph1e_ph1_ns"
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2_ns"
echo "gap_ph2_seln_ns = $&gap_ph2_seln_ns"
echo "gap_ph2_ph1e_ns = $&gap_ph2_ph1e_ns"
echo "gap_ph2_ph1_ns = $&gap_ph2_ph1_ns"
echo "ph2d_delay_ns = $&ph2d_delay_ns"
echo "sel_overlap_v = $&sel_overlap_v"
echo "sel_errors = $&sel_errors"
echo "idd_ua = $&idd_ua"
.endc
