* Two leaves, one net of the instance list joined to another in the top
.subckt virga_bias_open VDD VSS OUT G D
XA VDD VSS G D leaf_a
XB VDD G OUT leaf_b
.ends virga_bias_open

.subckt virga_bias VDD VSS OUT
XOPEN VDD VSS OUT G G virga_bias_open
.ends virga_bias
