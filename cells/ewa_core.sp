* ewa_core schematic: four VCOs in a chain of triode pfet couplers
.subckt ewa_core t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vbg1 vbg2
+ ib1 ib2 ib3 ib4 vcg vcgf vdd vss

* oscillators; VCO 2 and 3 share the inner tuning input
XV1 t1p t1n vtune1 vbg1 vbg2 ib1 vdd vss ewa_vco
XV2 t2p t2n vtune_in vbg1 vbg2 ib2 vdd vss ewa_vco
XV3 t3p t3n vtune_in vbg1 vbg2 ib3 vdd vss ewa_vco
XV4 t4p t4n vtune4 vbg1 vbg2 ib4 vdd vss ewa_vco

* couplers, like side to like side
XK12 t1p t1n t2p t2n vcg vcgf vdd ewa_coupler
XK23 t2p t2n t3p t3n vcg vcgf vdd ewa_coupler
XK34 t3p t3n t4p t4n vcg vcgf vdd ewa_coupler

* end dummies
* Half-width segments with both terminals on the end tank give VCO 1 and VCO 4 the same
* junction and gate capacitance that a second coupler gives the inner VCOs, without its loss.
XD1CP t1p vcg t1p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1CN t1n vcg t1n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD1FP t1p vcgf t1p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1FN t1n vcgf t1n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD4CP t4p vcg t4p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4CN t4n vcg t4n vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XD4FP t4p vcgf t4p vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD4FN t4n vcgf t4n vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ewa_core
