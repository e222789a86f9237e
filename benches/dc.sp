virga_bias output currents at code 13
.include design/virga_bias.spice
.include benches/routes.inc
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
* Tied to the supply through 1 kOhm, as logic of the same domain would be.
ren VDDS EN 1k

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* OUTPUT LOADS
vma LA IOUTA 0 $ ammeter, positive when the pin sinks
vmb LB IOUTB 0
XLA LA VDD VSS next_stage
XLB LB VDD VSS next_stage

* Gear integration, because the trapezoidal rule rings point to point on the
* pin capacitors and puts several percent of error on the ammeter current.
.options method=gear

.control
set num_threads=1
save i(vma) i(vmb) v(xdut.xopen.xcore.nx) v(xdut.nr) v(xdut.ng)
* uic: every supply starts at 0 V, so the operating point is all zeros, and
* finding it by gmin stepping cost about 14 s a run.
tran 1u 2.06m uic

* READ 2 MS AFTER THE RAMP
meas tran ia_mean avg i(vma) from=1.96m to=2.06m
meas tran ib_mean avg i(vmb) from=1.96m to=2.06m
let ia_na = ia_mean * 1e9
let ib_na = ib_mean * 1e9
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"

* CORE NODES FOR THE HAND EVALUATION
meas tran vds_r avg v(xdut.xopen.xcore.nx) from=1.96m to=2.06m
meas tran gate_r avg v(xdut.ng) from=1.96m to=2.06m
meas tran gate_rp avg v(xdut.nr) from=1.96m to=2.06m
let core_vds_mv = vds_r * 1e3
let core_shift_mv = (gate_r - gate_rp) * 1e3
let core_nr_mv = gate_rp * 1e3
echo "core_vds_mv = $&core_vds_mv"
echo "core_shift_mv = $&core_shift_mv"
echo "core_nr_mv = $&core_nr_mv"
.endc
.end
