.subckt virga_bias_routed VDD VSS OUT G D
XOPEN VDD VSS OUT G D virga_bias_open
CG  G   VSS 1f
CGV G   VDD 1f
CD  D   VSS 1f
CO  OUT VSS 1f
.ends virga_bias_routed
