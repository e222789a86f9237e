* THRESHOLD-CANCELLING MOS RESISTOR CORE

* LADDER UNIT
* One element of every pair: ten series devices of equal length. Ratios between
* M1 and M2 and between M6 and M7 come from whole ladders in parallel, because
* nf fingers gave a ratio that moved with corner (8.4 at tt, 8.7 at ss).
.subckt vb_core_ladder D G S VSS
XL0 D  G n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W bin 3-5, L bin 0.5-1
XL1 n1 G n2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 n2 G n3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 n3 G n4 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL4 n4 G n5 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL5 n5 G n6 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL6 n6 G n7 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL7 n7 G n8 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL8 n8 G n9 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL9 n9 G S  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends vb_core_ladder

* RESISTOR UNIT
* MR and MR' are each one such chain, so they match device for device.
.subckt vb_core_resistor D G S VSS
XR0 D  G n1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W bin 1-3 for ute near -2, W/L sets I_C
XR1 n1 G n2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR2 n2 G n3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR3 n3 G n4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR4 n4 G n5 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR5 n5 G n6 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR6 n6 G n7 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR7 n7 G n8 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR8 n8 G n9 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
XR9 n9 G S  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=13.7 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends vb_core_resistor

.subckt vb_core VDD VSS D2 N1 NR NG

* M1 AND M2
* Gate-coupled pair, bulks at VSS: V(NX) = U_T ln(K2/K1) with K2/K1 = 8.
XM1   N1 N1 VSS VSS vb_core_ladder $ one ladder, diode fed by the mirror
XM2_0 DC N1 NX  VSS vb_core_ladder $ eight ladders
XM2_1 DC N1 NX  VSS vb_core_ladder
XM2_2 DC N1 NX  VSS vb_core_ladder
XM2_3 DC N1 NX  VSS vb_core_ladder
XM2_4 DC N1 NX  VSS vb_core_ladder
XM2_5 DC N1 NX  VSS vb_core_ladder
XM2_6 DC N1 NX  VSS vb_core_ladder
XM2_7 DC N1 NX  VSS vb_core_ladder

* M2 CASCODE
* Without it the M2 ladder sees the whole swing of PG with the supply, and its
* output conductance moved the core current by 2.2 %/V.
XC2 D2 NG DC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the ladders, gate on NG

* MR AND MR'
XMR  NX NG VSS VSS vb_core_resistor $ triode, V_DS = V(NX)
XMRP NR NR VSS VSS vb_core_resistor $ replica, diode fed by the mirror

* M6 AND M7
* Shared source NZ: V(NG) - V(NR) = eta U_T ln(K6/K7) with K6/K7 = 8.
XM6_0 VDD NR NZ VSS vb_core_ladder $ eight ladders, follower from VDD
XM6_1 VDD NR NZ VSS vb_core_ladder
XM6_2 VDD NR NZ VSS vb_core_ladder
XM6_3 VDD NR NZ VSS vb_core_ladder
XM6_4 VDD NR NZ VSS vb_core_ladder
XM6_5 VDD NR NZ VSS vb_core_ladder
XM6_6 VDD NR NZ VSS vb_core_ladder
XM6_7 VDD NR NZ VSS vb_core_ladder
XM7   NG NG NZ VSS vb_core_ladder $ one ladder, diode on the MR gate

* TAIL
* Twice the M1 current out of NZ, so M6 carries what M7 leaves. NZ sits near
* 0.25 V, enough for a plain sink in weak inversion but not for a cascode.
XT_0 NZ N1 VSS VSS vb_core_ladder
XT_1 NZ N1 VSS VSS vb_core_ladder

.ends vb_core
