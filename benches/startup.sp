virga_bias start-up from 10 us and 1 ms supply ramps
.include design/virga_bias.spice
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

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 virga_bias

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

* vb_startup stays schematic, so the start-up branch is read from its own
* devices. It draws from VDD through the pull-up XU, the clamp XCP and the latch
* copy XM only, and the sum of their channel currents is saved as branch.

* FAST RAMP
save v(vdds) i(vma) i(vmb) @m.xdut.xopen.xsu.xu.msky130_fd_pr__pfet_01v8[id] @m.xdut.xopen.xsu.xcp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xopen.xsu.xm.msky130_fd_pr__pfet_01v8[id]
tran 1u 1.06m
let branch = @m.xdut.xopen.xsu.xu.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xopen.xsu.xcp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xopen.xsu.xm.msky130_fd_pr__pfet_01v8[id]
wrdata startup_fast.txt v(vdds) i(vma) i(vmb) branch

* SLOW RAMP
alterparam ramp=1m
reset
save v(vdds) i(vma) i(vmb) @m.xdut.xopen.xsu.xu.msky130_fd_pr__pfet_01v8[id] @m.xdut.xopen.xsu.xcp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xopen.xsu.xm.msky130_fd_pr__pfet_01v8[id]
tran 1u 2.05m
let branch = @m.xdut.xopen.xsu.xu.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xopen.xsu.xcp.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xopen.xsu.xm.msky130_fd_pr__pfet_01v8[id]
wrdata startup_slow.txt v(vdds) i(vma) i(vmb) branch
.endc
.end
