* tiny, extracted by Magic
.subckt tiny tp g vt vb vdd vss
X0 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=4.35 ps=31.74 w=5 l=0.25
X1 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.25
X2 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.25
X3 vt g vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.25
X4 vt g2 vt vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=0.25
X5 tp g sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X6 tp g sky130_fd_pr__cap_mim_m3_1 l=26 w=26
X7 g vb vss sky130_fd_pr__res_high_po_1p41 l=4
X8 tail tp tn vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7 l=0.15
X9 tn tp tail vss sky130_fd_pr__nfet_01v8 ad=1.155 pd=7.33 as=1.155 ps=7.33 w=7
+ l=0.15
Cw0 tp vss 1.5e-14
Cw1 g vt 0.1p
Cw2 tp g 2.2f
Rtie0 vdd vdd_ 1m
.ends tiny
