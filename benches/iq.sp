virga_bias quiescent supply current
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLIES
* The next stages have a supply of their own, so that the macro's pin carries
* only the macro's current.
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd})
rsup VDDS VDD 10
vload VDDLS 0 pwl(0 0 10u {vdd})
rload VDDLS VDDL 10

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
XLA LA VDDL VSS next_stage
XLB LB VDDL VSS next_stage

* Gear integration, because the trapezoidal rule rings point to point on the
* pin capacitors and puts several percent of error on the ammeter current.
.options method=gear

.control
set num_threads=1
save i(vsup) i(vma) i(vmb)
* uic: every supply starts at 0 V, so the operating point is all zeros, and
* finding it by gmin stepping cost about 14 s a run.
tran 1u 1.11m uic

* READ 1 MS AFTER THE RAMP
meas tran idd_mean avg i(vsup) from=1.01m to=1.11m
meas tran ia_mean avg i(vma) from=1.01m to=1.11m
meas tran ib_mean avg i(vmb) from=1.01m to=1.11m
let idd_na = -idd_mean * 1e9

* A core that never started draws next to nothing, so it must not pass.
if ia_mean < 50n | ia_mean > 200n | ib_mean < 50n | ib_mean > 200n
  let idd_na = 1e6
end
echo "idd_na = $&idd_na"
.endc
.end
