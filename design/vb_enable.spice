.subckt vb_enable VDD VSS EN PG PC N1 NR NG IIN NC ARM

* EN BUFFER
XPI ARM  EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input
XNI ARM  EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPB ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNB ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* PFET BRANCHES OFF
XPG PG ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage
XPC PC ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* CORE AND OUTPUT LINES TO VSS
XN1 N1  ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage
XNR NR  ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG NG  ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XII IIN ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNC NC  ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

.ends vb_enable
