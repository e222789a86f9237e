* ROUTES BETWEEN THE LEAVES
* The macro's instance list with a load on every net between leaves, for the
* benches that simulate the leaves' own extractions. Each value is the net's
* capacitance in the extraction of the drawn top less what the leaves' own
* extractions hold on it, as benches/route_caps.py prints it after signoff
* extract signoff/virga_bias_top.toml on the layout of commit c3bb67b, and it
* printed the same values on the layout with seven kick diodes. PG and
* PC keep their route coupling to VDD on a capacitor to VDD, where it helps
* supply rejection. D2 and PG are one net in the top, and the loop bench opens
* the loop at the core's D2 port, so the whole route is on PG.
.subckt virga_bias_routed VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2
XOPEN VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2
+ PC N1 NR NG NC IIN CG4 CG3 CG2 CG1 CG0 ARM OFF virga_bias_open
CPG  PG  VSS 30.8f
CPGV PG  VDD 3.9f
CD2  D2  VSS 0.0f
CPC  PC  VSS 31.6f
CPCV PC  VDD 0.9f
CN1  N1  VSS 22.2f
CNR  NR  VSS 24.4f
CNG  NG  VSS 24.1f
CIIN IIN VSS 31.6f
CNC  NC  VSS 40.9f
CCG4 CG4 VSS 11.4f
CCG3 CG3 VSS 12.0f
CCG2 CG2 VSS 11.3f
CCG1 CG1 VSS 11.0f
CCG0 CG0 VSS 11.7f
CARM ARM VSS 9.9f
COFF OFF VSS 16.4f
COA  IOUTA VSS 3.1f
COB  IOUTB VSS 3.3f
.ends virga_bias_routed
