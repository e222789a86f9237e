vb_cascode_bias alone at the branch current

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* NC BRANCH
* An ideal source stands in for the single NC unit of the pfet mirror.
inc VDD NC 21.4n

Xdut VDD VSS PC NC vb_cascode_bias

* MIRROR UNIT
* One diode unit of the pfet mirror at its unit current reads the V_SD that PC
* leaves its mirror device.
xpd PD PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcd PG PC PD VDD sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipg PG VSS 21.4n

.options method=gear

.control
set num_threads=1
save v(vdd) v(pc) v(nc) v(pd)
tran 1u 2m

* SETTLED VALUES
meas tran v_dd avg v(vdd) from=1.9m to=2m
meas tran v_pc avg v(pc) from=1.9m to=2m
meas tran v_nc avg v(nc) from=1.9m to=2m
meas tran v_pd avg v(pd) from=1.9m to=2m
let mirror_vsd_mv = (v_dd - v_pd) * 1e3
let pc_drop_mv = (v_dd - v_pc) * 1e3
let nc_mv = v_nc * 1e3
echo "mirror_vsd_mv = $&mirror_vsd_mv"
echo "pc_drop_mv = $&pc_drop_mv"
echo "nc_mv = $&nc_mv"
.endc
.end
