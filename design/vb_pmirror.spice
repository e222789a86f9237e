.subckt vb_pmirror VDD PG PC N1 NR NG NC IIN

* UNITS
* One unit is a mirror device and its own cascode and carries 21.4 nA. Every
* branch of the core takes two units. PC leaves each mirror device 0.15 to 0.19 V
* of V_SD from ss to ff.

* DIODE BRANCH
XPD0 pd0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion, long L for output resistance
XCD0 PG PC pd0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shorter than the mirror device for a lower V_SG
XPD1 pd1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD1 PG PC pd1 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE BRANCHES
XPN1_0 pn1_0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units into the M1 diode
XCN1_0 N1 PC pn1_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN1_1 pn1_1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCN1_1 N1 PC pn1_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNR_0 pnr_0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units into the MR' diode
XCNR_0 NR PC pnr_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNR_1 pnr_1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNR_1 NR PC pnr_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNG_0 png_0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units into the M7 diode
XCNG_0 NG PC png_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNG_1 png_1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCNG_1 NG PC png_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT MIRROR INPUT
* Four units, 85.7 nA for 36 output units, so the output gate line charges at
* twice the rate of two units and start-up stays short with large output units.
XPIIN_0 piin_0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units into IIN
XCIIN_0 IIN PC piin_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIIN_1 piin_1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIIN_1 IIN PC piin_1 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIIN_2 piin_2 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIIN_2 IIN PC piin_2 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIIN_3 piin_3 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIIN_3 IIN PC piin_3 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
XPNC_0 pnc_0 PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, half the branch current
XCNC_0 NC PC pnc_0 VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends vb_pmirror
