virga_bias recovery from supply interruptions and dips
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY
* Settled for 0.6 ms after a 10 us ramp, then down to level in 1 us, held there,
* and back to vdd in 10 us.
.param level=0 hold=2u
.param settle=0.6m fall=1u rise=10u
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd} {settle} {vdd} {settle + fall} {level} {settle + fall + hold} {level} {settle + fall + hold + rise} {vdd})
rsup VDDS VDD 10

* TRIM CODE 13 AND ENABLE
* From the supply source through 1 kOhm, as logic of the same domain would
* drive them, so they fall with the supply. A pin held at {vdd} through the
* interruption would keep the switch gates on, a kinder case.
vt4 T4 0 0
vt1 T1 0 0
rt4 T4 TRIM4 1k
rt3 VDDS TRIM3 1k
rt2 VDDS TRIM2 1k
rt1 T1 TRIM1 1k
rt0 VDDS TRIM0 1k
ren VDDS EN 1k

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* OUTPUT LOADS
vma LA IOUTA 0 $ ammeter, positive when the pin sinks
vmb LB IOUTB 0
XLA LA VDD VSS next_stage
XLB LB VDD VSS next_stage

* Gear and vntol as in the startup bench, for the same reasons.
.options method=gear vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
setplot const

* CASES
* One run a case, each from a settled macro. Names match the post script.
compose levels values 0 0 0 0 0 0.3 0.6 1.0 1.3
compose holds values 0.5u 2u 10u 50u 200u 100u 100u 100u 100u
set names = ( off_0u5 off_2u off_10u off_50u off_200u dip_0v3 dip_0v6 dip_1v0 dip_1v3 )

let k = 0
foreach name $names
  setplot const
  let level_now = levels[k]
  let hold_now = holds[k]
  let stop = 0.6m + 1u + hold_now + 10u + 1.06m
  alterparam level = $&level_now
  alterparam hold = $&hold_now
  reset
  save v(vdds) i(vma) i(vmb)
  * uic: every supply starts at 0 V, so the operating point is all zeros, and
  * finding it by gmin stepping cost about 14 s a run.
  tran 1u $&stop uic
  set record = "interrupt_$name"
  wrdata {$record}.txt v(vdds) i(vma) i(vmb)
  setplot const
  let k = k + 1
end
.endc
.end
