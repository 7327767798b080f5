* Sequencer gap measurement

.control
* Check the inputs
set inputs = "$?gaps_phases$?gaps_skip"
if $inputs ne 11
  echo "seq_gaps: gaps_phases and gaps_skip are not set"
  quit 1
end
set inputs = "$?&vdd$?&clk$?&ph1e$?&ph1$?&ph2$?&gaps_ph2d"
if $inputs ne 111111
  echo "seq_gaps: vdd, clk, ph1e, ph1, ph2 and gaps_ph2d must be vectors of the current plot"
  quit 1
end
let half = v(vdd)[0] / 2

* Track the highest SELN and the worst overlap of SELP and SELN
* Each line is preset to a single point, because a let of a missing vector keeps the old value.
let bit = 0
while bit <= 7
  let seln_bit = 0
  let selp_bit = 0
  let seln_bit = v(seln$&bit)
  let selp_bit = v(selp$&bit)
  let seln_points = length(seln_bit)
  let selp_points = length(selp_bit)
  if (seln_points < 2) | (selp_points < 2)
    echo "seq_gaps: no SELN$&bit or SELP$&bit vector"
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

* Measure the gaps of each amplify phase and keep the worst of each
* Every edge pair is preset to an impossible value, because a failed meas keeps its old value.
let gap_ph1e_ph1 = 1
let gap_ph1_ph2 = 1
let gap_ph2_seln = 1
let gap_ph2_ph1e = 1
let gap_ph2_ph1 = 1
let ph2d_delay = 0
let phase = 1
while phase <= $gaps_phases
  let clk_fall = phase + $gaps_skip
  let g1 = 1e30
  let g2 = 1e30
  let g3 = 1e30
  let g4 = 1e30
  let g5 = 1e30
  let d = 1e30
  meas tran g1 trig v(ph1e) val=$&half fall=$&phase targ v(ph1) val=$&half fall=$&phase
  meas tran g2 trig v(ph1) val=$&half fall=$&phase targ v(ph2) val=$&half rise=$&phase
  meas tran g3 trig v(ph2) val=$&half rise=$&phase targ seln_any val=$&half rise=$&phase
  meas tran g4 trig v(ph2) val=$&half fall=$&phase targ v(ph1e) val=$&half rise=$&phase
  meas tran g5 trig v(ph2) val=$&half fall=$&phase targ v(ph1) val=$&half rise=$&phase
  meas tran d trig v(clk) val=$&half fall=$&clk_fall targ gaps_ph2d val=$&half rise=$&phase
  let found = vector(6)
  let found[0] = g1
  let found[1] = g2
  let found[2] = g3
  let found[3] = g4
  let found[4] = g5
  let found[5] = d
  if vecmax(found) > 1e29
    echo "seq_gaps: an edge of amplify phase $&phase is missing"
    quit 1
  end
  let gap_ph1e_ph1 = (gap_ph1e_ph1 + g1 - abs(gap_ph1e_ph1 - g1)) / 2
  let gap_ph1_ph2 = (gap_ph1_ph2 + g2 - abs(gap_ph1_ph2 - g2)) / 2
  let gap_ph2_seln = (gap_ph2_seln + g3 - abs(gap_ph2_seln - g3)) / 2
  let gap_ph2_ph1e = (gap_ph2_ph1e + g4 - abs(gap_ph2_ph1e - g4)) / 2
  let gap_ph2_ph1 = (gap_ph2_ph1 + g5 - abs(gap_ph2_ph1 - g5)) / 2
  let ph2d_delay = (ph2d_delay + d + abs(ph2d_delay - d)) / 2
  let phase = phase + 1
end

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
.endc
