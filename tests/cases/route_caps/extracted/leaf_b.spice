* leaf_b, extracted, without a ground of its own
.subckt leaf_b VDD G
+ OUT
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
C0 G untied_substrate 5f
C1 OUT untied_substrate 2f
C2 G OUT 1f
C3 G VDD 2f
.ends
