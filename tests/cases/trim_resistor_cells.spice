* RESISTOR STAND-INS FOR THE LEAVES OF VIRGA_BIAS
* Output A sinks 0.9 V / (100 kOhm + 4.4 MOhm) = 200.0 nA from the tester and
* output B 0.9 V / (100 kOhm + 9.9 MOhm) = 90.0 nA. The other nodes only need a
* DC path.

.subckt vb_core VDD VSS D2 N1 NR NG
RD2 D2 VSS 1e6
RN1 N1 VSS 1e6
RNR NR VSS 1e6
RNG NG VSS 1e6
.ends vb_core

.subckt vb_pmirror VDD PG PC N1 NR NG NC IIN
RPG VDD PG 1e6
.ends vb_pmirror

.subckt vb_cascode_bias VDD VSS PC NC
RPC PC VSS 1e6
RNC NC VSS 1e6
.ends vb_cascode_bias

.subckt vb_startup VDD VSS PG PC NR NG ARM OFF
RLEAK VDD VSS 1e6
.ends vb_startup

.subckt vb_output_mirror VSS IIN NC CG4 CG3 CG2 CG1 CG0 IOUTA IOUTB
RLOADA IOUTA VSS 4.4e6
RLOADB IOUTB VSS 9.9e6
RIIN IIN VSS 1e6
RCG4 CG4 VSS 1e6
RCG3 CG3 VSS 1e6
RCG2 CG2 VSS 1e6
RCG1 CG1 VSS 1e6
RCG0 CG0 VSS 1e6
.ends vb_output_mirror

.subckt vb_trim_switch VDD VSS NC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CG4 CG3 CG2 CG1 CG0
RTRIM4 TRIM4 VSS 1e6
RTRIM3 TRIM3 VSS 1e6
RTRIM2 TRIM2 VSS 1e6
RTRIM1 TRIM1 VSS 1e6
RTRIM0 TRIM0 VSS 1e6
.ends vb_trim_switch

.subckt vb_enable VDD VSS EN PG PC N1 NR NG IIN NC ARM OFF
REN EN VSS 1e6
RARM ARM VSS 1e6
ROFF OFF VSS 1e6
.ends vb_enable
