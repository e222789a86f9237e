vb_pmirror alone at the design diode current

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* DIODE AND CASCODE GATE
* The diode branch sinks the core current, PC sits at its level in the macro.
ipg PG VSS 42.9n
vpc PC 0 {vdd - pc_drop}

* BRANCH OUTPUTS
* Each output is held at its level in the macro at tt through an ammeter,
* positive out of the mirror.
vn1 N1 HN1 0
vnr NR HNR 0
vng NG HNG 0
vnc NC HNC 0
viin IIN HIIN 0
vhn1 HN1 0 0.54
vhnr HNR 0 0.73
vhng HNG 0 0.81
vhnc HNC 0 0.52
vhiin HIIN 0 0.37

Xdut VDD PG PC N1 NR NG NC IIN vb_pmirror

.options method=gear

.control
set num_threads=1
save i(vn1) i(vnr) i(vng) i(vnc) i(viin)
tran 1u 2m

* COPY RATIOS
* Each branch over its share of the diode current, one unit being 21.45 nA.
meas tran i_n1 avg i(vn1) from=1.9m to=2m
meas tran i_nr avg i(vnr) from=1.9m to=2m
meas tran i_ng avg i(vng) from=1.9m to=2m
meas tran i_nc avg i(vnc) from=1.9m to=2m
meas tran i_iin avg i(viin) from=1.9m to=2m
let unit = 42.9e-9 / 2
let error = vector(5)
let error[0] = i_n1 / (2 * unit) - 1
let error[1] = i_nr / (2 * unit) - 1
let error[2] = i_ng / (2 * unit) - 1
let error[3] = i_nc / unit - 1
let error[4] = i_iin / (4 * unit) - 1
let copy_error_pct = vecmax(abs(error)) * 100
let n1_pct = error[0] * 100
let nr_pct = error[1] * 100
let ng_pct = error[2] * 100
let nc_pct = error[3] * 100
let iin_pct = error[4] * 100
echo "copy_error_pct = $&copy_error_pct"
echo "n1_pct = $&n1_pct"
echo "nr_pct = $&nr_pct"
echo "ng_pct = $&ng_pct"
echo "nc_pct = $&nc_pct"
echo "iin_pct = $&iin_pct"
.endc
.end
