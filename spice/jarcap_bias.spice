* Jarcap bias reference

.subckt jarcap_bias VDD VSS IBIAS PD

* PMOS mirror
XPm1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; L = 4 for low gds, same W/L as the op-amp unit
XPm2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58  ; L = 4 for low gds, same W/L as the op-amp unit

* NMOS pair and resistor
XNm1 N1S VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; unit NMOS, L = 4 for low gds
* Four units set the multiplier
XNm2_1 N2S VN NR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNm2_2 N2S VN NR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNm2_3 N2S VN NR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNm2_4 N2S VN NR VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XR NR VSS VSS sky130_fd_pr__res_generic_nd w=1 l=42  ; about 4.9 kOhm, sets 10 uA at tt; n-diffusion rises with temperature (tc1 1.4e-3/K), against the PTAT rise of the current

* NMOS cascodes
* Cascode Nm2 and the output sink, because their drains follow VDD through the PMOS diodes. Nm1 gets the same
* cascode so that all three drains sit near 0.17 V and the output stays 1:1.
XNc1 VN VC N1S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode, low Vgs for headroom
XNc2 VP VC N2S VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode, low Vgs for headroom
XPc VC VP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; quarter copy, about 2.5 uA for VC
XNcd VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak diode, VC one Vdsat above a cascode Vgs

* Off-state shunt on VN
* Without this shunt, leakage alone starts the reference at ff hot during a slow supply ramp.
* The 1 MOhm holds the off state, so only the start-up branch can turn the reference on.
XRh VN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000  ; about 1 MOhm, 0.6 uA when on

* Output sink
XNo OC VN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  ; copy of Nm1 for a 1:1 output
XNoc IBIAS VC OC VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode, holds No against the VDD-following IBIAS

* Start-up
* SU rises with VDD while VN is low, and Nsu then pulls VP down. Once the reference runs, Nsk holds SU near VSS.
* Long stack keeps the pull-up under 0.5 uA
XPsu1 SUP1 VSS SUP0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsu2 SUP2 VSS SUP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsu3 SUP3 VSS SUP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsu4 SUP4 VSS SUP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsu5 SU VSS SUP4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNsk SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; W = 4 sinks at least 3 times the stack's current once the reference runs, and first overcomes the stack at 3 times the current where the loop regenerates
XNsu VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; start-up device

* Power-down
* Cut the pull-up stack and hold SU low as well as pulling VP and VN, so that Nsu cannot fight the VP pull-up.
* On release SU rises through the stack and the reference starts as it does after a supply ramp.
XNpd_inv PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XPpd_inv PD_B PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XPpd_vp VP PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, tens of uA against the 10 uA that Nc2 sinks, gate follows VDD when off
XNpd_vn VN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 40 uA against Pm1's 10 uA, L = 1 because a faster pull kicks NR below VSS through Nm2's gate
XPpd_cut SUP0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, negligible in series with the stack's 40 um of length
XNpd_su SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, holds only leakage once the stack is cut


.ends jarcap_bias
