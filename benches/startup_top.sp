virga_bias start-up from a 10 us supply ramp, drawn macro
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

* Gear integration, since the trapezoidal rule rings on the pin capacitors, and
* vntol of 10 uV, because Newton crawls below about 0.6 V of supply.
.options method=gear vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(vdds) i(vma) i(vmb)
tran 1u 1.06m
wrdata startup_fast.txt v(vdds) i(vma) i(vmb)
.endc
.end
