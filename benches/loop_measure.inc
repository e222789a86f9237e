* RETURN RATIO
* Needs the break instance Xbreak between the nodes PG and D2, and the variable
* loop_started set by the deck once it has accepted the operating point. The
* current run gives the admittance of the diode side and the sum of the drain
* side's admittance and the returning transconductance, the voltage run splits
* that sum, so the return ratio of the returning branch holds for a drain side
* of any impedance. A positive return ratio is positive feedback, where a test
* current into the diode node comes back as less current sunk by the returning
* branch.
.control
alter @v.xbreak.vsense[acmag] = 0
alter @i.xbreak.itest[acmag] = 1
ac dec 20 1 100meg
let node_i = v(pg)
let drain_i = -i(v.xbreak.vsense)
set plot_current = $curplot

alter @v.xbreak.vsense[acmag] = 1
alter @i.xbreak.itest[acmag] = 0
ac dec 20 1 100meg
let node_v = v(pg)
let drain_v = -i(v.xbreak.vsense)
let node_i = {$plot_current}.node_i
let drain_i = {$plot_current}.drain_i

let drain_sum = drain_i / node_i
let diode_side = (1 - drain_i) / node_i
let drain_side = drain_v - drain_sum * node_v
let returning = drain_sum - drain_side
let loop_return = -returning / (diode_side + drain_side)
let loop_peak = vecmax(mag(loop_return))
let return_dc = real(loop_return[0])
if $?loop_started
  echo "gain = $&loop_peak"
  echo "return_dc = $&return_dc"
else
  echo "gain = 99"
end
.endc
