.subckt vb_enable VDD VSS EN PG PC N1 NR NG IIN NC ARM OFF

* EN BUFFER
XPA ENB EN  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input
XNA ENB EN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPE ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNE ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* COLLAPSE DETECTOR
* A cascoded and a plain copy of the mirror current. While the core runs PC
* leaves the cascode its headroom, the cascoded copy wins against half the
* plain copy and DET stays high. After a supply dip PC sits near or above PG,
* the cascoded copy starves, DET falls and FIRE rises.
XQP q   PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.3 of a mirror unit, small load on PG
XQC DET PC q   VDD sky130_fd_pr__pfet_01v8 w=0.9 l=14 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ weaker than a mirror cascode, starves first
XUP u   PG VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=6 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ the same, no cascode
XUD0 u  u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two diode units
XUD1 u  u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUM DET u  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, half the plain copy
XPD FIRE DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gates, DET moves on a fraction of a nanoampere
XND FIRE DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS1 FB FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two more stages sharpen the edge
XNS1 FB FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPS2 FS FB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNS2 FS FB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RESET
* G rises when FIRE rises while the start-up latch is released (OFF high) and
* TB is low, or when TB falls while FIRE is still high. Its edge, coupled onto
* SET, sets the reset latch, which holds itself through ARM until the timer
* has charged TB. A reset needs an edge, so in a DC solution ARM follows EN
* alone and the loop and supply rejection benches find the running macro.
* While the start-up latch is armed the kick is starting the core and the
* detector is ignored. ARM is high while EN is low or the latch is set. It
* pulls the core nets, IIN and NC to VSS, and in vb_startup it opens the supply
* of the pull-up and pulls OFF to VSS, so the kick fires when the reset ends.
XPG0 GB FS   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nand of FS, TBB and OFFS
XPG1 GB TBB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPG2 GB OFFS VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG0 GB FS   g1  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG1 g1 TBB  g2  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG2 g2 OFFS VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPGI G  GB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNGI G  GB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XCE  G  SET SET VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ edge coupling, about 0.14 pF in inversion
XSD  SET VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ SET falls again in about 0.1 us
XPF0 A  TBB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ not of (SET or ARM) and TBB
XPF1 A  SET  fp  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPF2 fp ARM  VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNF0 A  SET  fs  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNF1 A  ARM  fs  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNF2 fs TBB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPO OFFB OFF  VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ OFF sits two diode drops below VDD while armed
XNO OFFB OFF  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.75 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPP OFFS OFFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNP OFFS OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPR0 ARM ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nand of ENI and A
XPR1 ARM A   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNR0 ARM ENI rs  VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNR1 rs  A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* RESET TIMER
* TB charges over a few microseconds while the start-up latch is armed, which
* ends a reset once XI has armed the latch and keeps the detector out of every
* start. Only a copy of the running core discharges it again, about 100 us
* after the latch has released. TB sits at VSS in operation and stays there
* through a supply interruption.
XTC0 TB  OFFS tb1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ five in series, weak
XTC1 tb1 OFFS tb2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC2 tb2 OFFS tb3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC3 tb3 OFFS tb4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTC4 tb4 OFFS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTD  TB  NC   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about the NC diode's current, small load on NC
XCT  VSS TB   VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ timing gate capacitor, about 1.4 pF
XPT  TBB TB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNT  TBB TB   VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* PFET BRANCHES OFF
* Only while EN is low. Held by a reset too, they made the DC solution of the
* loop and supply rejection benches fail in every ngspice homotopy; in a reset
* PG and PC rise on their own diodes once the core nets are at VSS.
XPG PG ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage
XPC PC ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* CORE AND OUTPUT LINES TO VSS
XN1 N1 ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage
XNR NR ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNG NG ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* IIN and NC fall over microseconds. A fast fall of the output cascode gates
* drags the sources of about a hundred cascodes down, and the pins sink the
* charge that restores them.
XII  IIN ARM VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XNC0 NC  ARM nc1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series, weaker
XNC1 nc1 ARM nc2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC2 nc2 ARM VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends vb_enable
