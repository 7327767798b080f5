* Jarcap op-amp

.subckt jarcap_opamp VDD VSS INP INN OUT IBIAS PD

* Input low-pass
XRf INP INPF VSS sky130_fd_pr__res_high_po w=0.69 l=94.87  ; about 45 kOhm at tt, 0.69 um for a short serpentine, as the filter needs no matching
XCf INPF VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; about 1 pF

* Bias diode and load mirror
XPd IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; unit PMOS, Vdsat near 0.12 V at 10 uA
* Ten load units give 100 uA with Vdsat under 0.15 V; ten rather than twelve keep the op-amp within 200 uA at ff_hot
XPl1 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl2 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl3 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl4 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl5 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl6 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl7 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl8 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl9 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPl10 OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Tail
* Stack two L = 1 devices for each tail unit rather than one longer device. The stack keeps the diode's L, so the
* ratio holds at every corner, and it halves the tail current's supply ripple that the pair couples onto INN.
* Each unit is an upper and a lower half, 10 uA a unit
XPt1a TAILM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt1b TAIL IBIAS TAILM VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt2a TAILM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt2b TAIL IBIAS TAILM VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt3a TAILM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt3b TAIL IBIAS TAILM VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt4a TAILM IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPt4b TAIL IBIAS TAILM VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Input pair with source degeneration, body on TAIL
* The degeneration sets gm near 9 times the drain current over 1 V, so the slew rate keeps up with the
* bandwidth while the wide pair stays in weak inversion for headroom at 0.3 V input.
XRsa TAIL SA VSS sky130_fd_pr__res_high_po w=1.41 l=10.32  ; about 2.65 kOhm, 1.41 um so that the pair's resistors lose no matching area
XRsb TAIL SB VSS sky130_fd_pr__res_high_po w=1.41 l=10.32  ; about 2.65 kOhm, 1.41 um so that the pair's resistors lose no matching area
* Eight W = 20 um fingers a side, wide for a low Vsg at ss_cold
XPa1 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa2 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa3 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa4 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa5 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa6 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa7 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPa8 D1 INN SA TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb1 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb2 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb3 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb4 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb5 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb6 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb7 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPb8 N1 INPF SB TAIL sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* First-stage mirror
XNa D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; long mirror for first-stage gain
XNb N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=3 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; long mirror for first-stage gain

* Second stage
* Six fingers, L = 1 for gain near the rails
XN6_1 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6_2 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6_3 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6_4 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6_5 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN6_6 OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Compensation
XRz N1 NZ VSS sky130_fd_pr__res_high_po w=1.41 l=17.37  ; about 4.3 kOhm, zero placed for the 7 pF reset load
XCc NZ OUT sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3  ; about 1.3 pF, bottom plate on OUT

* Power-down
* IBIAS at VDD turns off the diode, the loads and the tail, and N1 at VSS turns off the second stage.
XNpd_inv PD_B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XPpd_inv PD_B PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XPpd_ibias IBIAS PD_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size for little load on IBIAS, still above the bias's 10 uA sink until the bias stops
XNpd_n1 N1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum size, well under 1 fF on N1, still far above the first stage's 20 uA


.ends jarcap_opamp
