vb_output_mirror alone at code 13

* SUPPLY
vsup VDD 0 {vdd}
vss VSS 0 0

* INPUT AND CASCODE BIAS
* Ideal sources stand in for the pfet mirror: four units into IIN and one into
* the cascode diode, which is sized as XNC in vb_cascode_bias.
iin VDD IIN 85.7n
inc VDD NC 21.4n
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRIM CODE 13
* Bits 3, 2 and 0 on NC, bits 4 and 1 on VSS, as the trim switch sets them.
vcg4 CG4 0 0
vcg3 CG3 NC 0
vcg2 CG2 NC 0
vcg1 CG1 0 0
vcg0 CG0 NC 0

* OUTPUTS
* Held at 0.9 V, near the operating point of the next stage.
voa IOUTA 0 0.9
vob IOUTB 0 0.9

Xdut VSS IIN NC CG4 CG3 CG2 CG1 CG0 IOUTA IOUTB vb_output_mirror

.options method=gear

.control
set num_threads=1
save i(voa) i(vob) v(iin) v(nc)
tran 1u 1m

* SETTLED VALUES
meas tran ia avg i(voa) from=0.9m to=1m
meas tran ib avg i(vob) from=0.9m to=1m
meas tran v_iin avg v(iin) from=0.9m to=1m
meas tran v_nc avg v(nc) from=0.9m to=1m

* Ratio to the ideal 42/36 of the input current. The output further from it
* is the figure.
let ratio_a = -ia / 85.7e-9 * 36 / 42
let ratio_b = -ib / 85.7e-9 * 36 / 42
let copy_worst = ratio_a
if abs(ratio_b - 1) > abs(ratio_a - 1)
  let copy_worst = ratio_b
end
let ia_na = -ia * 1e9
let ib_na = -ib * 1e9
let iin_mv = v_iin * 1e3
let nc_mv = v_nc * 1e3
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "copy_worst = $&copy_worst"
echo "iin_mv = $&iin_mv"
echo "nc_mv = $&nc_mv"
.endc
.end
