virga_bias start-up from 10 us and 1 ms supply ramps
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY
.param ramp=10u
vss VSS 0 0
vsup VDDS 0 pwl(0 0 {ramp} {vdd})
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
* vntol of 10 uV, because below about 0.6 V of supply the M2 cascode makes
* Newton crawl, and the slow ramp at ff took four minutes. Every node that sets
* the current sits above 50 mV, where reltol already allows more than that.
.options method=gear vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* START-UP BLOCK STATE
* Read through the nets OFF and S, which are labelled in the drawing and keep
* their names in its extraction. OFF within 50 mV of VDD and S within 50 mV of
* VSS leave the pull-up and the kick at leakage.

* FAST RAMP
save v(vdds) v(vdd) i(vma) i(vmb) v(xdut.off) v(xdut.xopen.xsu.s)
* uic: every supply starts at 0 V, so the operating point is all zeros, and
* finding it by gmin stepping cost about 14 s a run.
tran 1u 1.06m uic
let off_drop = v(vdd) - v(xdut.off)
let kick = v(xdut.xopen.xsu.s)
wrdata startup_fast.txt v(vdds) i(vma) i(vmb) off_drop kick

* SLOW RAMP
alterparam ramp=1m
reset
save v(vdds) v(vdd) i(vma) i(vmb) v(xdut.off) v(xdut.xopen.xsu.s)
tran 1u 2.05m uic
let off_drop = v(vdd) - v(xdut.off)
let kick = v(xdut.xopen.xsu.s)
wrdata startup_slow.txt v(vdds) i(vma) i(vmb) off_drop kick
.endc
.end
