virga_bias output isolation, one pin stepped while the other is held
.include design/virga_bias.spice
.include benches/routes.inc

* One macro for each order, each on its own supply: XB has pin B stepped and
* pin A held, XA has pin A stepped and pin B held. The step comes once the
* macro has settled, 0.5 V up from the held level in 100 ns through 10 kOhm.
.param step_at=800u edge=100n held=0.9 swing=0.5
vss VSS 0 0

* ORDER B
vsupb VDDSB 0 pwl(0 0 10u {vdd})
rsupb VDDSB VDDB 10
rb4 VSS B4 1k
rb3 VDDSB B3 1k
rb2 VDDSB B2 1k
rb1 VSS B1 1k
rb0 VDDSB B0 1k
renb VDDSB ENB 1k
XB VDDB VSS IOUTAB IOUTBB B4 B3 B2 B1 B0 ENB PGB PGB virga_bias_routed
vholda HOLDA 0 {held}
vma HOLDA IOUTAB 0 $ ammeter, positive when the pin sinks
vstepb STEPB 0 pwl(0 {held} {step_at} {held} {step_at + edge} {held + swing})
XRB STEPB IOUTBB VSS sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kOhm at tt

* ORDER A
vsupa VDDSA 0 pwl(0 0 10u {vdd})
rsupa VDDSA VDDA 10
ra4 VSS A4 1k
ra3 VDDSA A3 1k
ra2 VDDSA A2 1k
ra1 VSS A1 1k
ra0 VDDSA A0 1k
rena VDDSA ENA 1k
XA VDDA VSS IOUTAA IOUTBA A4 A3 A2 A1 A0 ENA PGA PGA virga_bias_routed
vholdb HOLDB 0 {held}
vmb HOLDB IOUTBA 0 $ ammeter, positive when the pin sinks
vstepa STEPA 0 pwl(0 {held} {step_at} {held} {step_at + edge} {held + swing})
XRA STEPA IOUTAA VSS sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kOhm at tt

* Gear integration, because the trapezoidal rule rings on the pin capacitors.
* reltol of 1e-4, because the figure integrates the held current's deviation
* over 100 us and 1e-3 leaves 0.1 nA of numerical noise on 100 nA, several fC.
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(stepb) i(vma) v(stepa) i(vmb)
* uic: every supply starts at 0 V with the macro off, so the run starts from
* zero node voltages, the held pin at its first level, instead of an
* operating point found by gmin stepping, which cost about 14 s a run.
tran 10n 920u 0 0.2u uic
wrdata isolation.txt v(stepb) i(vma) v(stepa) i(vmb)
.endc
.end
