vb_startup alone, released and kicking

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* MIRROR AND CORE NODES
* Released: PG, PC and NR at the levels that the started macro leaves (PG 0.85
* to 1.01 V and PC 1.12 to 1.16 V below VDD, NR 0.73 to 0.76 V, tt and ss).
* Kick: the core at zero, PG and PC at VDD and NR at VSS.
.param kick=0
vpg PG 0 {vdd - 0.95 * (1 - kick)}
vpc PC 0 {vdd - 1.14 * (1 - kick)}
vnr NR 0 {0.74 * (1 - kick)}
vng NG 0 0.6 $ no device on NG
varm ARM 0 0 $ enabled, as vb_enable leaves it with EN high

Xdut VDD VSS PG PC NR NG ARM OFF vb_startup

* OFF starts at VDD, as the release leaves it. From zero the latch arms and
* reads the kick state instead.
.ic v(off)={vdd}
.options method=gear

.control
set num_threads=1

* RELEASED
save v(vdd) i(vsup) v(off) v(xdut.s)
tran 1u 1m
meas tran supply avg i(vsup) from=0.9m to=1m
meas tran supply_level avg v(vdd) from=0.9m to=1m
meas tran off_level avg v(off) from=0.9m to=1m
meas tran kick_level avg v(xdut.s) from=0.9m to=1m
let branch_na = -supply * 1e9
let off_drop_v = supply_level - off_level
let kick_v = kick_level
echo "branch_na = $&branch_na"
echo "off_drop_v = $&off_drop_v"
echo "kick_v = $&kick_v"

* KICK
* The pull-up current passes the series switch XE, whose drop is read on VU.
alterparam kick=1
reset
save v(vdd) v(xdut.vu) i(vpg) i(vpc)
tran 1u 1m
meas tran kick_pg avg i(vpg) from=0.9m to=1m
meas tran kick_pc avg i(vpc) from=0.9m to=1m
meas tran kick_supply avg v(vdd) from=0.9m to=1m
meas tran kick_vu avg v(xdut.vu) from=0.9m to=1m
let kick_pg_na = -kick_pg * 1e9
let kick_pc_na = -kick_pc * 1e9
let series_drop_mv = (kick_supply - kick_vu) * 1e3
echo "kick_pg_na = $&kick_pg_na"
echo "kick_pc_na = $&kick_pc_na"
echo "series_drop_mv = $&series_drop_mv"
.endc
.end
