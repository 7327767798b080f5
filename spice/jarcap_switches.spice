* Jarcap bottom-plate and reset switches

.subckt jarcap_switches VDD VSS VREFP VREFN VCM S F OUT B7 B6 B5 B4 B3 B2 B1 B0 PH1E PH1 PH2
+ SELP7 SELP6 SELP5 SELP4 SELP3 SELP2 SELP1 SELP0
+ SELN7 SELN6 SELN5 SELN4 SELN3 SELN2 SELN1 SELN0 PD

* Ramp bias on VREFN
* The string keeps running in power-down, because vb on its 7 pF would take about 6 us to recover after a long sleep.
* Eight segments, about 3.8 MOhm for 0.22 uA
Xbias_r1 VDD bias_r1 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r2 bias_r1 bias_r2 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r3 bias_r2 bias_r3 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r4 bias_r3 bias_r4 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r5 bias_r4 bias_r5 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r6 bias_r5 bias_r6 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r7 bias_r6 bias_r7 VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_r8 bias_r7 vb VSS sky130_fd_pr__res_high_po w=0.35 l=480
Xbias_diode vb vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of the ramp current sources, about 0.1 uA each
* The current sources give up channel charge to vb when their drains jump at turn-on, so vb
* carries about 7 pF of decap. At code 1 the ramp is still about 25 % slower than at code 255.
* Ten gate decap devices give about 6.6 pF
Xbias_mos1 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos2 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos3 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos4 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos5 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos6 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos7 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos8 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos9 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_mos10 VREFN vb VREFN VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xbias_cap vb VREFN sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 0.46 pF, placed over the gate decap
Cw_vb vb VSS 5f $ estimated wire load

* Reset switch and C_F switches
* No PMOS diffusion touches S.
Xreset S PH1E OUT VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ about 470 Ohm at S = 0.3 V, the narrowest that meets 500 Ohm at tt
Xcf_vcm F PH1 VCM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 500 Ohm in series with C_F in reset, under the reset switch pole
* F-OUT uses low-Vt devices and a PMOS well on OUT, because at 1.62 V and -40 C standard devices leave
* a dead band near OUT = 0.8 V (32 kOhm) and the pole with C_F would cost the amplify loop its margin.
Xcf_out_n F PH2 OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low half of the OUT range
Xcf_out_p F ph2_b OUT OUT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ shortest low-Vt PMOS, well on OUT; TG 1.1 kOhm worst at ss_cold
Xph2_inv_n ph2_b PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xph2_inv_p ph2_b PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Cw_s S VSS 5f $ estimated wire load
Cw_f F VSS 10f $ estimated wire load
Cw_out OUT VSS 10f $ estimated wire load

* Power-down tie
* The sequencer holds reset in power-down, so S follows OUT to VCM through the reset switch.
Xpd_out OUT PD VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, about 3 kOhm at VCM; off, its gate sits 0.3 V under VCM, so OUT leaks only pA

* Bit 7, 128 units
Xp7_tg_p B7 selp7_b VREFP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron about 1.2 kOhm at ss_cold, 1.4 ns on 128 units
Xp7_tg_n B7 SELP7 VREFP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ helps only while the plate comes back from VREFN
Xp7_inv_n selp7_b SELP7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp7_inv_p selp7_b SELP7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn7_switch B7 SELN7 ramp7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascodes the current source, small next to its triode Ron
Xn7_source ramp7 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=131 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 131 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b7 B7 VSS 12f $ estimated wire load

* Bit 6, 64 units
Xp6_tg_p B6 selp6_b VREFP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the bit above
Xp6_tg_n B6 SELP6 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the bit above
Xp6_inv_n selp6_b SELP6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp6_inv_p selp6_b SELP6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn6_switch B6 SELN6 ramp6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bit above
Xn6_source ramp6 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=66 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 66 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b6 B6 VSS 8f $ estimated wire load

* Bit 5, 32 units
Xp5_tg_p B5 selp5_b VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the bit above
Xp5_tg_n B5 SELP5 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp5_inv_n selp5_b SELP5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp5_inv_p selp5_b SELP5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn5_switch B5 SELN5 ramp5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the bit above
Xn5_source ramp5 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=33 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 33 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b5 B5 VSS 6f $ estimated wire load

* Bit 4, 16 units
Xp4_tg_p B4 selp4_b VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the bit above
Xp4_tg_n B4 SELP4 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp4_inv_n selp4_b SELP4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp4_inv_p selp4_b SELP4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn4_switch B4 SELN4 ramp4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xn4_source ramp4 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 17 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b4 B4 VSS 5f $ estimated wire load

* Bit 3, 8 units
Xp3_tg_p B3 selp3_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the bit above
Xp3_tg_n B3 SELP3 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp3_inv_n selp3_b SELP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp3_inv_p selp3_b SELP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn3_switch B3 SELN3 ramp3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xn3_source ramp3 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b3 B3 VSS 4f $ estimated wire load

* Bit 2, 4 units
Xp2_tg_p B2 selp2_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Ron x C well under 2 ns
Xp2_tg_n B2 SELP2 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp2_inv_n selp2_b SELP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp2_inv_p selp2_b SELP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn2_switch B2 SELN2 ramp2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xn2_source ramp2 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b2 B2 VSS 3f $ estimated wire load

* Bit 1, 2 units
Xp1_tg_p B1 selp1_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Ron x C well under 2 ns
Xp1_tg_n B1 SELP1 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp1_inv_n selp1_b SELP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp1_inv_p selp1_b SELP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn1_switch B1 SELN1 ramp1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xn1_source ramp1 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b1 B1 VSS 3f $ estimated wire load

* Bit 0, 1 unit
Xp0_tg_p B0 selp0_b VREFP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, Ron x C well under 2 ns
Xp0_tg_n B0 SELP0 VREFP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xp0_inv_n selp0_b SELP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xp0_inv_p selp0_b SELP0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Xn0_switch B0 SELN0 ramp0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xn0_source ramp0 vb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units of the bias diode, C_i x 1 V / 78 ns with the line loads
Cw_b0 B0 VSS 3f $ estimated wire load

.ends jarcap_switches
