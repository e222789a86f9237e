.subckt vb_startup VDD VSS PG PC NR NG

* PULL-UP
* Gate on NG, the highest core node, so the pull-up runs at full strength only
* while the core is off. Once NG is up it carries about 1 nA at tt and 15 nA at
* ff, 70 C, 1.98 V.
XU0 u1 NG VDD VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ ten long pfets in series
XU1 u2 NG u1  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU2 u3 NG u2  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU3 u4 NG u3  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU4 u5 NG u4  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU5 u6 NG u5  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU6 u7 NG u6  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU7 u8 NG u7  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU8 u9 NG u8  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08
XU9 S  NG u9  VDD sky130_fd_pr__pfet_01v8 w=0.75 l=14 ad=0.218 as=0.218 pd=2.08 ps=2.08

* SENSE
* A weak device on NR, the slowest core node, holds the kick until NR is close
* to its final value. A strong sense device released the kick early and left a
* slow tail of about 100 us.
XS S NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak, long

* KICK
* PC must come down with PG, otherwise the cascodes stay off and block the kick.
XKG PG S VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ some uA while S is high
XKC PC S VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ equal to XKG

.ends vb_startup
