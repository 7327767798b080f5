Jarcap power-down: wake from a long sleep, inner nodes drifted to either rail
.include spice/jarcap_dac.spice
.include bench/harness.spice

* Event times: asleep from the start, PD falls at 2 us, reset held through the wake
.param t_wake=2u t_end=8u icv=0
.csparam t_wake={t_wake}
.csparam t_end={t_end}
.csparam pd_half={vdd/2}

* Bias, op-amp and network, held in reset at code 0
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Xrefs vrefp vrefn vcm jarcap_refs
Xbias vdd 0 ibias pd jarcap_bias
Vmeter ibias_amp ibias 0
Xamp vdd 0 vcm s out ibias_amp pd jarcap_opamp
Xnet vdd 0 vrefp vrefn vcm s out ph1e ph1 ph2
+ selp selp selp selp selp selp selp selp
+ seln seln seln seln seln seln seln seln pd jarcap_dac_network
Cw_ibias ibias 0 10f
Cnext out 0 2p
Vpd pd_level 0 pwl(0 {vdd} {t_wake} {vdd} {t_wake+1n} 0)
Xb_pd pd_level 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xb_ph1e vbuf 0 0 vbuf vbuf ph1e sky130_fd_sc_hd__buf_2
Xb_ph1 vbuf 0 0 vbuf vbuf ph1 sky130_fd_sc_hd__buf_2
Xb_ph2 0 0 0 vbuf vbuf ph2 sky130_fd_sc_hd__buf_2
Xb_selp vbuf 0 0 vbuf vbuf selp sky130_fd_sc_hd__buf_2
Xb_seln 0 0 0 vbuf vbuf seln sky130_fd_sc_hd__buf_2
Cw_pd pd 0 15f

* Start every node that power-down leaves floating at one rail
* Leakage moves these nodes over a sleep of milliseconds, so each run starts from one end of that drift.
.ic v(xbias.vc)={icv*vdd} v(xbias.n1s)={icv*vdd} v(xbias.n2s)={icv*vdd} v(xbias.oc)={icv*vdd}
+ v(xamp.tail)={icv*vdd} v(xamp.tailm)={icv*vdd} v(xamp.sa)={icv*vdd} v(xamp.sb)={icv*vdd} v(xamp.d1)={icv*vdd}

.control
save i(vmeter) v(out) v(vcm) v(pd)
foreach rail 0 1
  alterparam icv=$rail
  reset
  echo "power_down_drift: floating nodes from $rail x VDD, 2 us asleep, wake"
  tran 10n $&t_end

  * Time the restart from PD falling until the bias current last crosses 98 % of its final value
  let from = t_end - 1u
  meas tran q_end integ i(vmeter) from=$&from to=$&t_end
  let iref_end = q_end / 1u
  let level = 0.98 * iref_end
  meas tran t_pd_fall when v(pd)=$&pd_half fall=1
  meas tran t_restart when i(vmeter)=$&level cross=last
  let restart_us = (t_restart - t_pd_fall) * 1e6
  let iref_ua = iref_end * 1e6
  echo "drift_iref_ua_$rail = $&iref_ua"
  echo "drift_restart_us_$rail = $&restart_us"

  * Compare OUT where the first amplify can start with OUT at the end of reset
  let t_first = t_pd_fall + 3.65u
  meas tran out_first find v(out) at=$&t_first
  meas tran out_end find v(out) at=$&t_end
  let out_moved_mv = abs(out_first - out_end) * 1000
  echo "drift_out_moved_mv_$rail = $&out_moved_mv"
end
.endc
.end
