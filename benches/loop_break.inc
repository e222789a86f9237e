* CORE LOOP BREAK
* The hold node follows the diode node at DC through lhold and is grounded for
* AC by chold, so the operating point stays closed while the returned current
* flows into a fixed voltage. At 1 Hz the 1e9 H and 1 F keep the error under
* 0.1% against the MOhm of the diode node. The test current is 1 A, so
* i(vsense) is the return ratio itself.
.subckt loop_break DIODE DRAIN VSS
vsense DRAIN HOLD 0
lhold HOLD DIODE 1e9
chold HOLD VSS 1
itest VSS DIODE dc 0 ac 1
.ends loop_break
