* leaf_a, extracted
.subckt leaf_a VDD VSS G D
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
C0 G VSS 10f
C1 G VDD 4e-15
C2 D VSS 3f
C3 G D 1f
C4 D n1 0.5f
.ends
