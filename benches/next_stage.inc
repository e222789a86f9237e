* NEXT STAGE LOAD ON ONE OUTPUT PIN
.subckt next_stage PIN SUP VSS
Cwire PIN VSS 0.5p
XRS PIN GP VSS sky130_fd_pr__res_high_po w=0.35 l=9.08 $ 10 kOhm at tt
XPD GP GP SUP SUP sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
