Jarcap reset switch: on-resistance in reset and channel charge at OUT
.include spice/jarcap_dac.spice
.include bench/harness.spice

* On-resistance, network held in reset with S and OUT forced
Xrefs_ron vrefp_ron vrefn_ron vcm_ron jarcap_refs
Xnet_ron vdd 0 vrefp_ron vrefn_ron vcm_ron s_ron out_ron ph1e_ron ph1_ron ph2_ron
+ selp7_ron selp6_ron selp5_ron selp4_ron selp3_ron selp2_ron selp1_ron selp0_ron
+ seln7_ron seln6_ron seln5_ron seln4_ron seln3_ron seln2_ron seln1_ron seln0_ron pd_ron jarcap_dac_network
Xheld_ron vdd ph1e_ron ph1_ron ph2_ron
+ selp7_ron selp6_ron selp5_ron selp4_ron selp3_ron selp2_ron selp1_ron selp0_ron
+ seln7_ron seln6_ron seln5_ron seln4_ron seln3_ron seln2_ron seln1_ron seln0_ron pd_ron jarcap_held ph1e=1 ph1=1 ph2=0 code=0
Vs_ron s_ron 0 0.3
Vout_ron out_ron 0 0.301

* One core from reset into amplify at code 0
.subckt jarcap_reset_core VDD ph1e_level ph1_level ph2_level PH1E S OUT
Xrefs VREFP VREFN VCM jarcap_refs
Xcore VDD 0 VREFP VREFN VCM S OUT PH1E PH1 PH2
+ VDD VDD VDD VDD VDD VDD VDD VDD 0 0 0 0 0 0 0 0 PD jarcap_dac_core
Xb_pd 0 0 0 VDD VDD PD sky130_fd_sc_hd__buf_2
Xb_ph1 ph1_level 0 0 VDD VDD PH1 sky130_fd_sc_hd__buf_2
Xb_ph2 ph2_level 0 0 VDD VDD PH2 sky130_fd_sc_hd__buf_2
Cw_ph1 PH1 0 15f
Cw_ph2 PH2 0 15f
Cnext OUT 0 2p
.ends jarcap_reset_core

* Phase levels: PH1E falls at 400 ns, PH1 3 ns later, PH2 rises 3 ns after that
Vph1e ph1e_level 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
Vph1 ph1_level 0 pwl(0 {vdd} 403n {vdd} 403.1n 0)
Vph2 ph2_level 0 pwl(0 0 406n 0 406.1n {vdd})

* With the gate edge: PH1E drives the reset switch through a kit buffer
Xb_ph1e_edge ph1e_level 0 0 vdd vdd ph1e_edge sky130_fd_sc_hd__buf_2
Cw_ph1e_edge ph1e_edge 0 15f
Xedge vdd ph1e_level ph1_level ph2_level ph1e_edge s_edge out_edge jarcap_reset_core

* Without the gate edge: the reset switch is held off and a charge-free switch of 470 Ohm takes its place
Xb_ph1e_ideal ph1e_level 0 0 vdd vdd ph1e_ideal sky130_fd_sc_hd__buf_2
Cw_ph1e_ideal ph1e_ideal 0 15f
Xideal vdd ph1e_level ph1_level ph2_level 0 s_ideal out_ideal jarcap_reset_core
Bswitch s_ideal out_ideal i = (v(s_ideal) - v(out_ideal)) / 470 / (1 + exp(-40 * (v(ph1e_ideal) - vdd / 2)))

Vdd vdd 0 {vdd}

.control
save v(s_edge) v(s_ideal) v(out_edge) v(out_ideal) i(vout_ron)

* Measure the on-resistance at S = 0.3 V
op
let ron_ohm = -1e-3 / i(vout_ron)
echo "ron_ohm = $&ron_ohm"

* Run reset into amplify, then compare OUT late in amplify
tran 1n 1.4u
meas tran s_before find v(s_edge) at=399n
meas tran s_after find v(s_edge) at=402.5n
meas tran s_ideal_before find v(s_ideal) at=399n
meas tran s_ideal_after find v(s_ideal) at=402.5n
meas tran out_with find v(out_edge) at=1.4u
meas tran out_without find v(out_ideal) at=1.4u
let s_step_mv = ((s_after - s_before) - (s_ideal_after - s_ideal_before)) * 1000
let charge_step_mv = (out_with - out_without) * 1000
let charge_mv = abs(charge_step_mv)
let out_mv = out_with * 1000
echo "out_mv = $&out_mv"
echo "s_step_mv = $&s_step_mv"
echo "charge_step_mv = $&charge_step_mv"
echo "charge_mv = $&charge_mv"
.endc
.end
