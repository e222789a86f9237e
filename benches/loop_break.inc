* CORE LOOP BREAK
* A series voltage source from the drain node to the diode node and a current
* source into the diode node. The return ratio measurement gives each of them
* an AC magnitude in one of its two AC runs. Neither carries DC, so the
* operating point is the closed loop's own.
.subckt loop_break DIODE DRAIN VSS
vsense DRAIN DIODE dc 0 ac 0
itest VSS DIODE dc 0 ac 0
.ends loop_break
