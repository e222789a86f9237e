virga_bias power-down through EN and restart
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
* up is the level that EN follows during the supply ramp: vdd for a macro that
* runs before EN falls, 0 for one held off from power-on. Edges of 1 ns.
.param up=1 fall=0.6m rise=0.602m
vens ENS 0 pwl(0 0 10u {up * vdd} {fall} {up * vdd} {fall + 1n} 0 {rise} 0 {rise + 1n} {vdd})
ren ENS EN 1k

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* OUTPUT LOADS
vma LA IOUTA 0 $ ammeter, positive when the pin sinks
vmb LB IOUTB 0
XLA LA VDDL VSS next_stage
XLB LB VDDL VSS next_stage

* Gear and vntol as in the startup bench, for the same reasons.
.options method=gear vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
setplot const

* CASES
* EN low for 2 us and for 1 ms from a settled macro, then EN held low through
* the supply ramp and raised 1 ms after it. Every record runs 1.06 ms past the
* rise. Names match the post script.
compose ups values 1 1 0
compose falls values 0.6m 0.6m 0.6m
compose rises values 0.602m 1.6m 1.01m
set names = ( low_2u low_1m ramp )

let k = 0
foreach name $names
  setplot const
  let up_now = ups[k]
  let fall_now = falls[k]
  let rise_now = rises[k]
  let stop = rise_now + 1.06m
  alterparam up = $&up_now
  alterparam fall = $&fall_now
  alterparam rise = $&rise_now
  reset
  save v(ens) v(vdds) i(vsup) i(vma) i(vmb)
  * uic: every supply starts at 0 V, so the operating point is all zeros, and
  * finding it by gmin stepping cost about 14 s a run.
  tran 1u $&stop uic
  set record = "enable_$name"
  wrdata {$record}.txt v(ens) v(vdds) i(vsup) i(vma) i(vmb)
  setplot const
  let k = k + 1
end
.endc
.end
