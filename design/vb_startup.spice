.subckt vb_startup VDD VSS PG PC NR NG ARM OFF

* ARMED STATE
* ARM high opens the supply of the pull-up and its clamp and holds OFF at VSS,
* so the kick fires when ARM falls. The series device carries the pull-up
* current in every start, so it is sized as a closed switch.
XE  VU  ARM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 50 mV at 600 nA, ss, 0 C
XOD OFF ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ off in operation, long for low leakage

* PULL-UP
* While the kick runs the gate sits two diode drops below VDD, so the current
* stays near 500 to 600 nA from ss to ff instead of following (VDD - V_TH)
* squared. Once OFF is at VDD the pull-up only leaks.
XU S OFF VU VDD sky130_fd_pr__pfet_01v8 w=0.75 l=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ one device, small gate load on OFF
XCP c1 c1 VU VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, pfet diode
XCN c1 c1 OFF VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, nfet diode

* KICK NODE
* Seven diodes share the pull-up current and each kick device copies one of
* them, so the kick on PG and PC stays near 80 nA at every corner. A kick of
* microamperes ran every pfet copy fully on and put 9 uA on the pins. With
* eight the macro took 101 us to recover at ff and 1.62 V.
XN0 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the kick mirror
XN1 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN3 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN4 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN5 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN6 S S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KICK
* PC must come down with PG, otherwise the cascodes stay off and block the kick.
XKG PG S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit
XKC PC S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit

* SENSE
* Four units in series on NR, the slowest core node, take the pull-up current
* away from the diodes as NR passes its final value and trim the overshoot. A
* stronger sense let go below the final value and left a slow tail.
XS0 S  NR s1  VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit as the diodes
XS1 s1 NR s2  VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 s2 NR s3  VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3 s3 NR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RELEASE LATCH
* OFF is held low by one diode unit while the kick runs and lifted by half a
* mirror unit. The copy wins once the core current has grown well past the
* kick, or as soon as the sense has drained S, and then OFF snaps to VDD, which
* turns the pull-up off and leaves S at VSS.
* The copy passes through a cascode on PC, as every branch of the mirror does.
* After a supply interruption of a few microseconds PC can return near VDD with
* PG near 0.2 V, and an uncascoded copy read that dead core as running and
* kept the kick off for good.
XM  copy PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a mirror unit
XMC OFF  PC copy VDD sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a mirror cascode
XD  OFF  S  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one diode unit

* POWER-ON STATE
* The pull-up gate couples OFF towards VDD on a fast ramp, and with OFF high and
* the core off the latch held its off state for more than 1 ms. While the core
* is off PC is near VDD and NR lower, so this device holds OFF at NR. In
* operation PC - NR is at most 0.22 V (ff) and it only leaks.
* After a supply dip the core can creep at a few percent with PC still high
* and NR near 0.55 V. A 0.75/10 device then left OFF 0.15 V above NR against
* the copy, the kick never fired, and the core took 0.75 ms to creep back (ss,
* dip to 0.3 V).
XI OFF PC NR VSS sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the clamp diode

.ends vb_startup
