* RETURN RATIO
* Needs the break instance Xbreak, and the variable loop_started set by the deck
* once it has accepted the operating point. A positive return ratio is positive
* feedback, where a test current into the diode node comes back as less current
* sunk by the returning branch.
.control
ac dec 20 1 100meg
let loop_return = i(v.xbreak.vsense)
let loop_peak = vecmax(mag(loop_return))
let return_dc = real(loop_return[0])
if $?loop_started
  echo "gain = $&loop_peak"
  echo "return_dc = $&return_dc"
else
  echo "gain = 99"
end
.endc
