virga_bias core loop return ratio
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc
.include benches/loop_break.inc

* SUPPLY
* A DC supply, because the AC operating point would take a ramp at its 0 V start.
vss VSS 0 0
vsup VDDS 0 {vdd}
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

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG D2 virga_bias_routed
Xbreak PG D2 VSS loop_break

* OUTPUT LOADS
vma LA IOUTA 0
vmb LB IOUTB 0
XLA LA VDD VSS next_stage
XLB LB VDD VSS next_stage

.control
set num_threads=1

* OPERATING POINT
* Taken from a transient of 0.6 ms from power-on, as the macro starts, because
* the DC solution is not unique while the start-up latch and the reset of
* vb_enable can hold either state. The check below still rejects an operating
* point where the core has not started.
optran 0 0 0 1u 0.6m 0
op
let vsg_pg = v(vdd) - v(pg)
let ia_op = i(vma) * 1e9
let ib_op = i(vmb) * 1e9
echo "loop_vsg_pg = $&vsg_pg"
echo "loop_ia_op_na = $&ia_op"
echo "loop_ib_op_na = $&ib_op"
if vsg_pg > 0.3 & ia_op > 50 & ia_op < 200 & ib_op > 50 & ib_op < 200
  set loop_started
end
.endc
.include benches/loop_measure.inc
.end
