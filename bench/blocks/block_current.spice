Jarcap bias and op-amp supply currents
.include bench/harness.spice

* Bias and op-amp on separate supplies, op-amp as a follower at VCM with its next stage
Vdd_bias vdd_bias 0 {vdd}
Vdd_amp vdd_amp 0 {vdd}
Vbuf vbuf 0 {vdd}
Xrefs vrefp vrefn vcm jarcap_refs
Xb_pd 0 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
Xbias vdd_bias 0 ibias pd jarcap_bias
Vmeter ibias_amp ibias 0
Xamp vdd_amp 0 vcm out out ibias_amp pd jarcap_opamp
Cw_ibias ibias 0 10f
Cnext out 0 2p

.control
save i(vdd_bias) i(vdd_amp) i(vmeter) v(out)

* Take the idle currents from a transient, because a failed operating point would pass as one
tran 20n 20u
meas tran ibias_avg avg i(vdd_bias) from=18u to=20u
meas tran iamp_avg avg i(vdd_amp) from=18u to=20u
meas tran iref_avg avg i(vmeter) from=18u to=20u
meas tran vout find v(out) at=20u
let bias_ua = -ibias_avg * 1e6
let opamp_ua = -iamp_avg * 1e6
let iref_ua = iref_avg * 1e6
let out_v = vout
echo "iref_ua = $&iref_ua"
echo "bias_ua = $&bias_ua"
echo "opamp_ua = $&opamp_ua"
echo "out_v = $&out_v"
.endc
.end
