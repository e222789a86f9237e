* virga_bias, extracted
.subckt virga_bias VDD VSS OUT
X0 g g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 OUT g VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 g VSS 40f
C1 g VDD 9f
C2 g OUT 1.5f
C3 OUT VSS 2.5f
C4 g xa_n1 0.7f
.ends
