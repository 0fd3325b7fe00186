* tiny: ports for the merge tests
.subckt tiny tp vt vdd
+ vss
XV1 vt g vt vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=2 mult=2
XC1 tp g sky130_fd_pr__cap_mim_m3_1 w=26 l=26
.ends tiny
