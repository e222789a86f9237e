virga_bias output current against a small signal on the supply
.include design/virga_bias.spice
.include benches/routes.inc
.include benches/next_stage.inc

* SUPPLY
* A DC supply with 1 V of AC on it, because the AC operating point would take a
* ramp at its 0 V start.
vss VSS 0 0
vsup VDDS 0 dc {vdd} ac 1
rsup VDDS VDD 10

* TRIM CODE 13
* The high bits and EN come from the supply source through 1 kOhm, so they
* follow it as logic of the same domain would.
rt4 VSS TRIM4 1k
rt3 VDDS TRIM3 1k
rt2 VDDS TRIM2 1k
rt1 VSS TRIM1 1k
rt0 VDDS TRIM0 1k
ren VDDS EN 1k

Xdut VDD VSS IOUTA IOUTB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 EN PG PG virga_bias_routed

* PIN TERMINATIONS
* Each pin reaches, through its ammeter, either the 0.9 V source or its next
* stage. hold_a and hold_b pick one by turning a 1 Ohm link into 1 TOhm. One
* macro at a time, because at ss the operating point of three in one deck
* fails and the transient that replaces it leaves them stuck.
* Links of 1 mOhm beside 1 TOhm left the operating point with pin B held at ff
* 7 and 15 % low on the two pins; 1 Ohm drops 0.1 uV at 100 nA.
.param hold_a=1 hold_b=0 held=0.9
vhold HOLD 0 {held}
vma PA IOUTA 0 $ ammeter, positive when the pin sinks
vmb PB IOUTB 0
rholda PA HOLD {1 + (1 - hold_a) * 1e12}
rholdb PB HOLD {1 + (1 - hold_b) * 1e12}
rloada PA LA {1 + hold_a * 1e12}
rloadb PB LB {1 + hold_b * 1e12}
XLA LA VDD VSS next_stage
XLB LB VDD VSS next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=8

* OPERATING POINT
* Every case takes it from a transient of 0.6 ms from power-on, as the macro
* starts, because the DC solution is not unique while the start-up latch and
* the reset of vb_enable can hold either state. A reset clears the setting, so
* each case gives it again.

* Each case checks its operating point, since a self-biased core can rest at
* zero current, and its figures count only when the macro has started. The
* control language cannot build a variable's name, so the cases are written out.

* PIN A HELD
alterparam hold_a=1
alterparam hold_b=0
reset
optran 0 0 0 1u 0.6m 0
op
let vsg_pg = v(vdd) - v(pg)
let ia_op = i(vma) * 1e9
let ib_op = i(vmb) * 1e9
echo "held_a_vsg_pg = $&vsg_pg"
echo "held_a_ia_op_na = $&ia_op"
echo "held_a_ib_op_na = $&ib_op"
if vsg_pg > 0.3 & ia_op > 50 & ia_op < 200 & ib_op > 50 & ib_op < 200
  set started_held_a
end
ac dec 20 10 10meg
let a = mag(i(vma)) * 1e9
let b = mag(i(vmb)) * 1e9
set plot_held_a = $curplot

* PIN B HELD
alterparam hold_a=0
alterparam hold_b=1
reset
optran 0 0 0 1u 0.6m 0
op
let vsg_pg = v(vdd) - v(pg)
let ia_op = i(vma) * 1e9
let ib_op = i(vmb) * 1e9
echo "held_b_vsg_pg = $&vsg_pg"
echo "held_b_ia_op_na = $&ia_op"
echo "held_b_ib_op_na = $&ib_op"
if vsg_pg > 0.3 & ia_op > 50 & ia_op < 200 & ib_op > 50 & ib_op < 200
  set started_held_b
end
ac dec 20 10 10meg
let a = mag(i(vma)) * 1e9
let b = mag(i(vmb)) * 1e9
set plot_held_b = $curplot

* BOTH PINS ON THEIR NEXT STAGES
alterparam hold_a=0
alterparam hold_b=0
reset
optran 0 0 0 1u 0.6m 0
op
let vsg_pg = v(vdd) - v(pg)
let ia_op = i(vma) * 1e9
let ib_op = i(vmb) * 1e9
echo "loaded_vsg_pg = $&vsg_pg"
echo "loaded_ia_op_na = $&ia_op"
echo "loaded_ib_op_na = $&ib_op"
if vsg_pg > 0.3 & ia_op > 50 & ia_op < 200 & ib_op > 50 & ib_op < 200
  set started_loaded
end
ac dec 20 10 10meg
let a = mag(i(vma)) * 1e9
let b = mag(i(vmb)) * 1e9
set plot_loaded = $curplot

* CURVES IN NA/V
let held_a = {$plot_held_a}.a
let held_b = {$plot_held_b}.b
let loaded_a = {$plot_loaded}.a
let loaded_b = {$plot_loaded}.b
wrdata supply_rejection.txt held_a held_b loaded_a loaded_b

* FIGURES IN NA/V
* Points 40, 80 and 100 of the sweep lie at 1 kHz, 100 kHz and 1 MHz; each is
* checked against its frequency, and a case whose macro has not started is
* printed as a failing 1e6.
let f1k = real(frequency[40])
let f100k = real(frequency[80])
let f1meg = real(frequency[100])
if abs(f1k / 1e3 - 1) < 1e-6 & abs(f100k / 1e5 - 1) < 1e-6 & abs(f1meg / 1e6 - 1) < 1e-6
  set on_grid
end

let at_1k = 1e6
let at_100k = 1e6
let at_1meg = 1e6
if $?started_held_a & $?on_grid
  let at_1k = held_a[40]
  let at_100k = held_a[80]
  let at_1meg = held_a[100]
end
echo "held_a_1k = $&at_1k"
echo "held_a_100k = $&at_100k"
echo "held_a_1meg = $&at_1meg"

let at_1k = 1e6
let at_100k = 1e6
let at_1meg = 1e6
if $?started_held_b & $?on_grid
  let at_1k = held_b[40]
  let at_100k = held_b[80]
  let at_1meg = held_b[100]
end
echo "held_b_1k = $&at_1k"
echo "held_b_100k = $&at_100k"
echo "held_b_1meg = $&at_1meg"

let at_1k = 1e6
let at_100k = 1e6
let at_1meg = 1e6
if $?started_loaded & $?on_grid
  let at_1k = loaded_a[40]
  let at_100k = loaded_a[80]
  let at_1meg = loaded_a[100]
end
echo "loaded_a_1k = $&at_1k"
echo "loaded_a_100k = $&at_100k"
echo "loaded_a_1meg = $&at_1meg"

let at_1k = 1e6
let at_100k = 1e6
let at_1meg = 1e6
if $?started_loaded & $?on_grid
  let at_1k = loaded_b[40]
  let at_100k = loaded_b[80]
  let at_1meg = loaded_b[100]
end
echo "loaded_b_1k = $&at_1k"
echo "loaded_b_100k = $&at_100k"
echo "loaded_b_1meg = $&at_1meg"
.endc
.end
