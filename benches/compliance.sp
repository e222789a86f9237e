virga_bias output compliance from 0.3 to 1.3 V
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY
vss VSS 0 0
vsup VDDS 0 pwl(0 0 10u {vdd})
rsup1 VDDS VDD1 10
rsup2 VDDS VDD2 10

* TRIM CODE 13
vt4 T4 0 0
vt3 T3 0 {vdd}
vt2 T2 0 {vdd}
vt1 T1 0 0
vt0 T0 0 {vdd}
rt4_1 T4 TRIM4_1 1k
rt3_1 T3 TRIM3_1 1k
rt2_1 T2 TRIM2_1 1k
rt1_1 T1 TRIM1_1 1k
rt0_1 T0 TRIM0_1 1k
rt4_2 T4 TRIM4_2 1k
rt3_2 T3 TRIM3_2 1k
rt2_2 T2 TRIM2_2 1k
rt1_2 T1 TRIM1_2 1k
rt0_2 T0 TRIM0_2 1k

* ENABLE
* Tied to the supply through 1 kOhm, as logic of the same domain would be.
ren1 VDDS EN1 1k
ren2 VDDS EN2 1k

* FORCED OUTPUTS
* Macro 1 has output A forced and macro 2 output B, each with its other
* output on its next stage. The force holds 0.3 V through start-up and then
* climbs to 1.3 V in 0.1 V steps of 60 us. A ramp would not do, because the
* pin and cascode gate capacitance add about 0.15 nA at 1 V/ms.
vforce FORCE 0 pwl(0 0.3 400u 0.3
+ 401u 0.4 460u 0.4 461u 0.5 520u 0.5
+ 521u 0.6 580u 0.6 581u 0.7 640u 0.7
+ 641u 0.8 700u 0.8 701u 0.9 760u 0.9
+ 761u 1.0 820u 1.0 821u 1.1 880u 1.1
+ 881u 1.2 940u 1.2 941u 1.3 1000u 1.3)

* MACRO 1, OUTPUT A FORCED
Xdut1 VDD1 VSS IOUTA1 IOUTB1 TRIM4_1 TRIM3_1 TRIM2_1 TRIM1_1 TRIM0_1 EN1 PG1 PG1 virga_bias_routed
vma1 FORCE IOUTA1 0 $ ammeter, positive when the pin sinks
vmb1 LB1 IOUTB1 0
XLB1 LB1 VDD1 VSS next_stage

* MACRO 2, OUTPUT B FORCED
Xdut2 VDD2 VSS IOUTA2 IOUTB2 TRIM4_2 TRIM3_2 TRIM2_2 TRIM1_2 TRIM0_2 EN2 PG2 PG2 virga_bias_routed
vma2 LA2 IOUTA2 0
XLA2 LA2 VDD2 VSS next_stage
vmb2 FORCE IOUTB2 0

* Gear integration, because the trapezoidal rule rings point to point on the
* pin capacitors and puts several percent of error on the ammeter current.
.options method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(force) i(vma1) i(vmb2)
* uic: every supply starts at 0 V with the macro off, so the run starts from
* zero node voltages, the forced pin at its first level, instead of an
* operating point found by gmin stepping, which cost about 14 s a run.
tran 1u 1m uic
wrdata compliance.txt v(force) i(vma1) i(vmb2)
.endc
.end
