virga_bias output currents at code 13, drawn macro
.include benches/next_stage.inc

* SUPPLY
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd})
rsup VDDS VDD 10

* TRIM CODE 13
vt4 T4 0 0
vt3 T3 0 {vdd}
vt2 T2 0 {vdd}
vt1 T1 0 0
vt0 T0 0 {vdd}
rt4 T4 TRIM4 1k
rt3 T3 TRIM3 1k
rt2 T2 TRIM2 1k
rt1 T1 TRIM1 1k
rt0 T0 TRIM0 1k

* ENABLE
ren VDDS EN 1k

* The cell list gives virga_bias as the flat extraction of the top, so only
* its pins can be probed.
Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN virga_bias

* OUTPUT LOADS
vma LA IOUTA 0 $ ammeter, positive when the pin sinks
vmb LB IOUTB 0
XLA LA VDD VSS next_stage
XLB LB VDD VSS next_stage

* Gear integration, since the trapezoidal rule rings on the pin capacitors.
.options method=gear

.control
set num_threads=1
save i(vma) i(vmb)
tran 1u 2.06m

* READ 2 MS AFTER THE RAMP
meas tran ia_mean avg i(vma) from=1.96m to=2.06m
meas tran ib_mean avg i(vmb) from=1.96m to=2.06m
let ia_na = ia_mean * 1e9
let ib_na = ib_mean * 1e9
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
.endc
.end
