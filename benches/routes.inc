* ROUTES BETWEEN THE LEAVES
* The macro's instance list with a load on every net between leaves, for the
* benches that simulate the leaves' own extractions. Estimates: about
* 0.1 fF/um of metal2, 200 um for the nets that reach three or four leaves and
* 50 to 100 um for the others.
.subckt virga_bias_routed VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2
XOPEN VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2
+ PC N1 NR NG NC IIN CG4 CG3 CG2 CG1 CG0 ARM OFF virga_bias_open
CPG  PG  VSS 20f
CD2  D2  VSS 5f
CPC  PC  VSS 20f
CN1  N1  VSS 10f
CNR  NR  VSS 10f
CNG  NG  VSS 10f
CIIN IIN VSS 10f
CNC  NC  VSS 20f
CCG4 CG4 VSS 5f
CCG3 CG3 VSS 5f
CCG2 CG2 VSS 5f
CCG1 CG1 VSS 5f
CCG0 CG0 VSS 5f
CARM ARM VSS 20f
COFF OFF VSS 10f
COA  IOUTA VSS 10f
COB  IOUTB VSS 10f
.ends virga_bias_routed
