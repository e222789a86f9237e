.subckt vb_trim_switch VDD VSS NC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CG4 CG3 CG2 CG1 CG0

* BIT 4
XPI4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNI4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNP4 CG4 TRIM4 NC VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pass to NC, narrow and long for low off leakage
XND4 CG4 TRIMB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-down, same small size as the pass device

* BIT 3
XPI3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNI3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNP3 CG3 TRIM3 NC VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pass to NC, narrow and long for low off leakage
XND3 CG3 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-down, same small size as the pass device

* BIT 2
XPI2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNI2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNP2 CG2 TRIM2 NC VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pass to NC, narrow and long for low off leakage
XND2 CG2 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-down, same small size as the pass device

* BIT 1
XPI1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNI1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNP1 CG1 TRIM1 NC VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pass to NC, narrow and long for low off leakage
XND1 CG1 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-down, same small size as the pass device

* BIT 0
XPI0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNI0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ long inverter, static input, low leakage
XNP0 CG0 TRIM0 NC VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pass to NC, narrow and long for low off leakage
XND0 CG0 TRIMB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ pull-down, same small size as the pass device

.ends vb_trim_switch
