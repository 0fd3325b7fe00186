* tiny, extracted by Magic
.subckt tiny tp g vt vdd
X0 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.25
X1 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.2.5
Cw0 tp vdd 1.5e-14
.ends tiny
