.subckt vb_startup VDD VSS PG PC NR NG

* PULL-UP
* Gate on NG, the highest core node, so the pull-up runs at full strength only
* while the core is off and drops to a few nA once NG is up.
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
* to its final value.
XS S NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near NR = 0.6 V

* KICK
* PC must come down with PG, otherwise the cascodes stay off and block the kick.
XKG PG S VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ some uA while S is high
XKC PC S VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=1.5 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ equal to XKG

.ends vb_startup
