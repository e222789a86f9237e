virga_bias output currents over all 32 trim codes
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd})
rsup VDDS VDD 10

* TRIM COUNTER
* The code counts up from 0 once the macro has started, one code per slot,
* so code n is applied from settle + n*slot and the run ends at settle + 32*slot.
* A slot of 120 us leaves the 15 to 16 carry within 0.01 nA when its last 20 us
* are read, where 80 us still left 0.03 nA.
.param settle=400u slot=120u
vt0 T0 0 pulse(0 {vdd} {settle + 1*slot} 1n 1n {1*slot - 1n} {2*slot})
vt1 T1 0 pulse(0 {vdd} {settle + 2*slot} 1n 1n {2*slot - 1n} {4*slot})
vt2 T2 0 pulse(0 {vdd} {settle + 4*slot} 1n 1n {4*slot - 1n} {8*slot})
vt3 T3 0 pulse(0 {vdd} {settle + 8*slot} 1n 1n {8*slot - 1n} {16*slot})
vt4 T4 0 pulse(0 {vdd} {settle + 16*slot} 1n 1n {16*slot - 1n} {32*slot})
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
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(t0) v(t1) v(t2) v(t3) v(t4) i(vma) i(vmb)
* uic: every supply starts at 0 V, so the operating point is all zeros, and
* finding it by gmin stepping cost about 14 s a run.
tran 1u 4.24m uic
wrdata trimdac.txt v(t0) v(t1) v(t2) v(t3) v(t4) i(vma) i(vmb)
.endc
.end
