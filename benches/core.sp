vb_core alone at the design branch current

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* BRANCH CURRENTS
* Ideal sources stand in for the pfet mirror and feed each diode node at the
* design branch current.
in1 VDD N1 42.9n
inr VDD NR 42.9n
ing VDD NG 42.9n

* M2 BRANCH
* D2 is held at the level of the mirror diode PG in the macro, whose V_SG is
* 0.87 to 1.01 V from ff to ss.
vpg PG 0 {vdd - 0.95}
vm2 PG D2 0 $ ammeter, positive into D2

Xdut VDD VSS D2 N1 NR NG vb_core

.options method=gear

.control
set num_threads=1
save i(vm2) v(n1) v(nr) v(ng) v(xdut.nx)
tran 1u 1m

* SETTLED VALUES
meas tran i_m2 avg i(vm2) from=0.9m to=1m
meas tran v_nx avg v(xdut.nx) from=0.9m to=1m
meas tran v_ng avg v(ng) from=0.9m to=1m
meas tran v_nr avg v(nr) from=0.9m to=1m
let branch_ratio = i_m2 / 42.9e-9
let core_vds_mv = v_nx * 1e3
let core_shift_mv = (v_ng - v_nr) * 1e3
echo "branch_ratio = $&branch_ratio"
echo "core_vds_mv = $&core_vds_mv"
echo "core_shift_mv = $&core_shift_mv"
.endc
.end
