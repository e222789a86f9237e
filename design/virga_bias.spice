* VIRGA_BIAS TOP LEVEL

* INSTANCE LIST
* Every leaf, with every net between leaves on a port, so that a bench-side
* wrapper can load the routes. The core loop is open between the M2 ladder
* drain D2 and the mirror diode PG so that the loop bench can break it.
.subckt virga_bias_open VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2
+ PC N1 NR NG NC IIN CG4 CG3 CG2 CG1 CG0 ARM OFF
XCORE VDD VSS D2 N1 NR NG vb_core
XPM   VDD PG PC N1 NR NG NC IIN vb_pmirror
XCB   VDD VSS PC NC vb_cascode_bias
XSU   VDD VSS PG PC NR NG ARM OFF vb_startup
XOM   VSS IIN NC CG4 CG3 CG2 CG1 CG0 IOUTA IOUTB vb_output_mirror
XTS   VDD VSS NC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CG4 CG3 CG2 CG1 CG0 vb_trim_switch
XEN   VDD VSS EN PG PC N1 NR NG IIN NC ARM OFF vb_enable
.ends virga_bias_open

* MACRO
.subckt virga_bias VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN
XOPEN VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG
+ PC N1 NR NG NC IIN CG4 CG3 CG2 CG1 CG0 ARM OFF virga_bias_open
.ends virga_bias
