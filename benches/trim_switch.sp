vb_trim_switch alone at codes 0, 13 and 31

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* CASCODE LINE
* Each switch has its own NC from a diode sized as XNC in the cascode bias at
* the branch current, so a switch that loads NC shows up on its own lines. An
* unloaded diode gives the target level.
iref VDD NCREF 21.4n
xref NCREF NCREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CODES
* Every bit toggles at 100 us into the code under test, so each line must
* both charge to NC and discharge to VSS. The loads are the cascode gates of
* the output mirror, 25 fF a bit unit and 40 fF of wire.

inc0 VDD NC0 21.4n
xnc0 NC0 NC0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt0_4 T0_4 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt0_3 T0_3 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt0_2 T0_2 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt0_1 T0_1 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt0_0 T0_0 0 pwl(0 {vdd} 100u {vdd} 101u 0)
Xcode0 VDD VSS NC0 T0_4 T0_3 T0_2 T0_1 T0_0 CG0_4 CG0_3 CG0_2 CG0_1 CG0_0 vb_trim_switch
cl0_4 CG0_4 VSS 840f
cl0_3 CG0_3 VSS 440f
cl0_2 CG0_2 VSS 240f
cl0_1 CG0_1 VSS 140f
cl0_0 CG0_0 VSS 90f

inc13 VDD NC13 21.4n
xnc13 NC13 NC13 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt13_4 T13_4 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt13_3 T13_3 0 pwl(0 0 100u 0 101u {vdd})
vt13_2 T13_2 0 pwl(0 0 100u 0 101u {vdd})
vt13_1 T13_1 0 pwl(0 {vdd} 100u {vdd} 101u 0)
vt13_0 T13_0 0 pwl(0 0 100u 0 101u {vdd})
Xcode13 VDD VSS NC13 T13_4 T13_3 T13_2 T13_1 T13_0 CG13_4 CG13_3 CG13_2 CG13_1 CG13_0 vb_trim_switch
cl13_4 CG13_4 VSS 840f
cl13_3 CG13_3 VSS 440f
cl13_2 CG13_2 VSS 240f
cl13_1 CG13_1 VSS 140f
cl13_0 CG13_0 VSS 90f

inc31 VDD NC31 21.4n
xnc31 NC31 NC31 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
vt31_4 T31_4 0 pwl(0 0 100u 0 101u {vdd})
vt31_3 T31_3 0 pwl(0 0 100u 0 101u {vdd})
vt31_2 T31_2 0 pwl(0 0 100u 0 101u {vdd})
vt31_1 T31_1 0 pwl(0 0 100u 0 101u {vdd})
vt31_0 T31_0 0 pwl(0 0 100u 0 101u {vdd})
Xcode31 VDD VSS NC31 T31_4 T31_3 T31_2 T31_1 T31_0 CG31_4 CG31_3 CG31_2 CG31_1 CG31_0 vb_trim_switch
cl31_4 CG31_4 VSS 840f
cl31_3 CG31_3 VSS 440f
cl31_2 CG31_2 VSS 240f
cl31_1 CG31_1 VSS 140f
cl31_0 CG31_0 VSS 90f

.options method=gear

.control
set num_threads=1
save v(ncref) v(cg0_4) v(cg0_3) v(cg0_2) v(cg0_1) v(cg0_0) v(cg13_4) v(cg13_3) v(cg13_2) v(cg13_1) v(cg13_0) v(cg31_4) v(cg31_3) v(cg31_2) v(cg31_1) v(cg31_0)
tran 1u 1m

* ERRORS AGAINST TARGET
* A set bit must pass NC, a clear bit must hold its line at VSS.
meas tran nc avg v(ncref) from=0.9m to=1m
meas tran cg0_4 avg v(cg0_4) from=0.9m to=1m
meas tran cg0_3 avg v(cg0_3) from=0.9m to=1m
meas tran cg0_2 avg v(cg0_2) from=0.9m to=1m
meas tran cg0_1 avg v(cg0_1) from=0.9m to=1m
meas tran cg0_0 avg v(cg0_0) from=0.9m to=1m
meas tran cg13_4 avg v(cg13_4) from=0.9m to=1m
meas tran cg13_3 avg v(cg13_3) from=0.9m to=1m
meas tran cg13_2 avg v(cg13_2) from=0.9m to=1m
meas tran cg13_1 avg v(cg13_1) from=0.9m to=1m
meas tran cg13_0 avg v(cg13_0) from=0.9m to=1m
meas tran cg31_4 avg v(cg31_4) from=0.9m to=1m
meas tran cg31_3 avg v(cg31_3) from=0.9m to=1m
meas tran cg31_2 avg v(cg31_2) from=0.9m to=1m
meas tran cg31_1 avg v(cg31_1) from=0.9m to=1m
meas tran cg31_0 avg v(cg31_0) from=0.9m to=1m
let error = vector(15)
let error[0] = cg0_4
let error[1] = cg0_3
let error[2] = cg0_2
let error[3] = cg0_1
let error[4] = cg0_0
let error[5] = cg13_4
let error[6] = cg13_3 - nc
let error[7] = cg13_2 - nc
let error[8] = cg13_1
let error[9] = cg13_0 - nc
let error[10] = cg31_4 - nc
let error[11] = cg31_3 - nc
let error[12] = cg31_2 - nc
let error[13] = cg31_1 - nc
let error[14] = cg31_0 - nc
let cg_error_mv = vecmax(abs(error)) * 1e3
let nc_mv = nc * 1e3
echo "cg_error_mv = $&cg_error_mv"
echo "nc_mv = $&nc_mv"
.endc
.end
