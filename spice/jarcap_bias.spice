* Jarcap bias reference

.subckt jarcap_bias VDD VSS IBIAS

* PMOS mirror
XPm1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same unit as the op-amp mirrors
XPm2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; same unit as the op-amp mirrors

* NMOS pair and resistor
XNm1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; unit NMOS, moderate inversion at 10 uA
XNm2_1 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one of 4 units that set the multiplier
XNm2_2 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one of 4 units that set the multiplier
XNm2_3 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one of 4 units that set the multiplier
XNm2_4 VP VN NR VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; one of 4 units that set the multiplier
XR NR VSS VSS sky130_fd_pr__res_high_po w=1 l=15  ; sets the current

* Off-state shunt on VN
* Without this shunt, leakage alone starts the reference at ff hot during a slow supply ramp.
* The 1 MOhm holds the off state, so only the start-up branch can turn the reference on.
XRh VN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1000  ; about 1 MOhm, 0.6 uA when on

* Output sink
XNo IBIAS VN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; copy of Nm1 for a 1:1 output

* Start-up
* SU rises with VDD while VN is low, and Nsu then pulls VP down. Once the reference runs, Nsk holds SU near VSS.
XPsu1 SUP1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long stack keeps the pull-up under 0.5 uA
XPsu2 SUP2 VSS SUP1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long stack keeps the pull-up under 0.5 uA
XPsu3 SUP3 VSS SUP2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long stack keeps the pull-up under 0.5 uA
XPsu4 SUP4 VSS SUP3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long stack keeps the pull-up under 0.5 uA
XPsu5 SU VSS SUP4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long stack keeps the pull-up under 0.5 uA
XNsk SU VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small, so the start-up stays on until the reference is well up
XNsu VP SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; start-up device

* Estimated wire loads
Cw_vn VN VSS 10f  ; estimated wire load
Cw_vp VP VSS 10f  ; estimated wire load
Cw_nr NR VSS 5f  ; estimated wire load
Cw_su SU VSS 5f  ; estimated wire load
Cw_ibias IBIAS VSS 5f  ; estimated wire load

.ends jarcap_bias
