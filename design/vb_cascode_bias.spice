.subckt vb_cascode_bias VDD VSS PC NC

* NFET CASCODE GATE
XNC  NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, NC about 0.5 V at 21.4 nA

* PFET CASCODE GATE
* The sink copies the NC diode, and four long pfets in series drop PC far enough
* below VDD to leave the mirror devices 0.15 V of V_SD at ss, 0 C, 1.62 V.
XNS  PC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XNC
XPC0 pc1 PC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four in series, weak diode
XPC1 pc2 PC pc1 VDD sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 pc3 PC pc2 VDD sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC3 PC  PC pc3 VDD sky130_fd_pr__pfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vb_cascode_bias
