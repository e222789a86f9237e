* VIRGA_BIAS TOP LEVEL

* OPEN LOOP VIEW
* Every block and the estimated wire loads. The core loop is open between the
* M2 ladder drain D2 and the mirror diode PG so that the loop bench can break it.
.subckt virga_bias_open VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PG D2
XCORE VDD VSS D2 N1 NR NG vb_core
XPM   VDD PG PC N1 NR NG NC IIN vb_pmirror
XCB   VDD VSS PC NC vb_cascode_bias
XSU   VDD VSS PG PC NR NG vb_startup
XOM   VSS IIN NC CG4 CG3 CG2 CG1 CG0 IOUTA IOUTB vb_output_mirror
XTS   VDD VSS NC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CG4 CG3 CG2 CG1 CG0 vb_trim_switch

* ROUTES BETWEEN BLOCKS
* Every leaf is drawn, and its extraction carries the wiring inside it. These
* loads stand for the routes between the leaves until the top is drawn: about
* 0.1 fF/um of metal2, 200 um for the nets that reach three or four leaves and
* 50 to 100 um for the others.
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
COA  IOUTA VSS 10f
COB  IOUTB VSS 10f
.ends virga_bias_open

* MACRO
.subckt virga_bias VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XOPEN VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PG PG virga_bias_open
.ends virga_bias
