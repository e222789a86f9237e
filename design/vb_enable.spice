.subckt vb_enable VDD VSS EN PG PC N1 NR NG IIN NC ARM OFF

* EN BUFFER
* ARM is high while EN is low. It opens the supply of the start-up pull-up and
* holds the latch armed. ENI is EN buffered.
XPA ARM EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input
XNA ARM EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPE ENI ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNE ENI ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* COLLAPSE DETECTOR
* A cascoded and a plain copy of the mirror current. While the core runs PC
* sits 150 to 190 mV below PG, the cascoded copy wins against 2/3 of the plain
* copy and DET stays high. The weak cascode starves once PC comes within about
* 35 mV of PG, as it does after a supply dip, and then DET falls and FIRE
* rises.
XQP q   PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=12 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about a quarter of a mirror unit
XQC DET PC q   VDD sky130_fd_pr__pfet_01v8 w=0.9 l=14 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ weaker than a mirror cascode, starves first
XUP u   PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=12 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the same, no cascode
XUD0 u  u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three diode units
XUD1 u  u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUD2 u  u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM0 DET u VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 2/3 of the plain copy
XUM1 DET u VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPD FIRE DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gates, DET moves on a fraction of a nanoampere
XND FIRE DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
* A falls when FIRE has risen while TB is low, and RST then holds DET low, so A
* stays low until the timer has charged TB. RST is high while EN is low or A is
* low. It pulls the core nets, IIN and NC to VSS and arms the start-up latch
* through OFF. The start-up pull-up keeps its supply through a reset by the
* detector, so the kick is ready when the reset ends. At power-on DET starts at
* VSS, so every cold start begins with a reset of a few microseconds.
XPF0 A  FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nand of FIRE and TBB
XPF1 A  TBB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNF0 A  FIRE f1  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNF1 f1 TBB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPR0 RST ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nand of ENI and A
XPR1 RST A   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNR0 RST ENI rs  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNR1 rs  A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPB RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNB RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XOA OFF  RST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ arms the start-up latch, as XOD does while EN is low
XDL DET  RST  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small drain on DET

* RESET TIMER
* RST charges TB over a few microseconds, which ends a reset. Only a copy of
* the running core discharges it again, about 100 us after the core has
* started, so the detector stays out of the start that a reset begins. TB sits
* at VSS in operation and stays there through a supply interruption.
XTC0 TB  RSTB tb1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five in series, weak
XTC1 tb1 RSTB tb2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC2 tb2 RSTB tb3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC3 tb3 RSTB tb4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC4 tb4 RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTD  TB  NC   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about the NC diode's current, small load on NC
XCT  VSS TB   VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ timing gate capacitor, about 1.4 pF
XPT  TBB TB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNT  TBB TB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* PFET BRANCHES OFF
XPG PG RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds PG against the kick, 200 nA at ff
XPC PC RSTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CORE AND OUTPUT LINES TO VSS
XN1 N1 RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage
XNR NR RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG NG RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* IIN and NC fall over microseconds. A fast fall of the output cascode gates
* drags the sources of about a hundred cascodes down, and the pins sink the
* charge that restores them.
XII  IIN RST VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XNC0 NC  RST nc1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, weaker
XNC1 nc1 RST nc2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2 nc2 RST VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vb_enable
