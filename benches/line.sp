virga_bias line sensitivity from 1.62 to 1.98 V
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY STEPS
* Start-up at the corner's own supply, then 1.8 V, 1.62 V and 1.98 V, with
* 50 us edges and 400 us to settle at each level.
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd} 300u {vdd} 350u 1.8 750u 1.8 800u 1.62 1200u 1.62 1250u 1.98 1650u 1.98)
rsup VDDS VDD 10

* TRIM CODE 13
* The high bits are tied to the supply source, as a strapped pin would be, so
* that they follow each step.
vt4 T4 0 0
vt1 T1 0 0
rt4 T4 TRIM4 1k
rt3 VDDS TRIM3 1k
rt2 VDDS TRIM2 1k
rt1 T1 TRIM1 1k
rt0 VDDS TRIM0 1k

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
save i(vma) i(vmb)
* uic: every supply starts at 0 V, so the operating point is all zeros, and
* finding it by gmin stepping cost about 14 s a run.
tran 1u 1.65m uic

* READ THE LAST 100 US OF EACH LEVEL
meas tran ia_nominal avg i(vma) from=650u to=750u
meas tran ib_nominal avg i(vmb) from=650u to=750u
meas tran ia_low avg i(vma) from=1100u to=1200u
meas tran ib_low avg i(vmb) from=1100u to=1200u
meas tran ia_high avg i(vma) from=1550u to=1650u
meas tran ib_high avg i(vmb) from=1550u to=1650u

* SPREAD PER VOLT
compose line_a values $&ia_low $&ia_nominal $&ia_high
compose line_b values $&ib_low $&ib_nominal $&ib_high
let spread_a = (vecmax(line_a) - vecmin(line_a)) / ia_nominal * 100 / 0.36
let spread_b = (vecmax(line_b) - vecmin(line_b)) / ib_nominal * 100 / 0.36
let pct_per_v = max(spread_a, spread_b)
if vecmin(line_a) < 10n | vecmin(line_b) < 10n
  let pct_per_v = 999
end
echo "pct_per_v = $&pct_per_v"
.endc
.end
