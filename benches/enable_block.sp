vb_enable alone, armed and running

* SUPPLIES
* The running copy has a supply of its own, so that its current is the
* detector's and the logic's.
vsup VDD 0 {vdd}
vsupr VDDR 0 {vdd}
vss VSS 0 0

* ARMED
* EN falls at 10 us, and OFF is held low as vb_startup holds it while armed.
* PG and PC each sink the start-up kick, which a reset by the detector runs
* against the switches because the pull-up keeps its supply. kick comes from
* the corner table: the kick of the extracted vb_startup with PG and PC at VDD,
* rounded up, switched on at 20 us once the switches hold, because before EN
* falls nothing holds PG and PC against an ideal sink. With PG and PC at VDD every pfet branch is off, so the N nets and
* the output lines each take only 1 nA from VDD, a leakage-level current.
vena ENA 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rena ENA EN_A 1k
voffa OFF_A 0 0
Xarmed VDD VSS EN_A PG_A PC_A N1_A NR_A NG_A IIN_A NC_A ARM_A OFF_A vb_enable
ipg PG_A VSS pwl(0 0 20u 0 21u {kick})
ipc PC_A VSS pwl(0 0 20u 0 21u {kick})
in1 VDD N1_A 1n
inr VDD NR_A 1n
ing VDD NG_A 1n
iiin VDD IIN_A 1n
inc VDD NC_A 1n

* RUNNING
* Each switched net is held at its level in the running macro (tt), so that
* its source carries the leakage of its switch. EN rises at 10 us and OFF at
* 20 us, as the latch releases once the kick has started the core; while OFF
* is low the timer charges TB, which lets the reset end.
venr ENR 0 pwl(0 0 10u 0 10.001u {vdd})
renr ENR EN_R 1k
voffr OFF_R 0 pwl(0 0 20u 0 20.001u {vdd})
Xrunning VDDR VSS EN_R PG_R PC_R N1_R NR_R NG_R IIN_R NC_R ARM_R OFF_R vb_enable
vpg PG_R 0 {vdd - 0.95}
vpc PC_R 0 {vdd - 1.12}
vn1 N1_R 0 0.54
vnr NR_R 0 0.73
vng NG_R 0 0.82
viin IIN_R 0 0.37
vnc NC_R 0 0.52

.options method=gear

.control
set num_threads=1
save v(vdd) v(pg_a) v(pc_a) v(n1_a) v(nr_a) v(ng_a) v(iin_a) v(nc_a) v(arm_a)
+ i(vsupr) i(vpg) i(vpc) i(vn1) i(vnr) i(vng) i(viin) i(vnc)
tran 1u 1m

* ARMED LEVELS
* Distance of each switched net from its rail, and of ARM from VDD.
meas tran supply avg v(vdd) from=0.9m to=1m
meas tran pg avg v(pg_a) from=0.9m to=1m
meas tran pc avg v(pc_a) from=0.9m to=1m
meas tran n1 avg v(n1_a) from=0.9m to=1m
meas tran nr avg v(nr_a) from=0.9m to=1m
meas tran ng avg v(ng_a) from=0.9m to=1m
meas tran iin avg v(iin_a) from=0.9m to=1m
meas tran nc avg v(nc_a) from=0.9m to=1m
meas tran arm avg v(arm_a) from=0.9m to=1m
let distance = vector(8)
let distance[0] = supply - pg
let distance[1] = supply - pc
let distance[2] = n1
let distance[3] = nr
let distance[4] = ng
let distance[5] = iin
let distance[6] = nc
let distance[7] = supply - arm
let armed_mv = vecmax(abs(distance)) * 1e3
echo "armed_mv = $&armed_mv"

* RUNNING LEAKAGE
meas tran leak_pg avg i(vpg) from=0.9m to=1m
meas tran leak_pc avg i(vpc) from=0.9m to=1m
meas tran leak_n1 avg i(vn1) from=0.9m to=1m
meas tran leak_nr avg i(vnr) from=0.9m to=1m
meas tran leak_ng avg i(vng) from=0.9m to=1m
meas tran leak_iin avg i(viin) from=0.9m to=1m
meas tran leak_nc avg i(vnc) from=0.9m to=1m
let leak = vector(7)
let leak[0] = leak_pg
let leak[1] = leak_pc
let leak[2] = leak_n1
let leak[3] = leak_nr
let leak[4] = leak_ng
let leak[5] = leak_iin
let leak[6] = leak_nc
let leak_pa = vecmax(abs(leak)) * 1e12
echo "leak_pa = $&leak_pa"

* DETECTOR SUPPLY
meas tran running_supply avg i(vsupr) from=0.9m to=1m
let trigger_na = -running_supply * 1e9
echo "trigger_na = $&trigger_na"
.endc
.end
