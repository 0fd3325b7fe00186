* tiny, extracted by Magic
.subckt tiny tp g vt vdd
X0 vt g vt vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 m=4 mult=2
.ends tiny
