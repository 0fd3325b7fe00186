* ewa_coupler: triode pfet link between like tank nodes of two neighbouring VCOs
.subckt ewa_coupler ap an bp bn vcg vcgf vdd

* coarse segments, always on vcg
* 10/0.15, about 1 kohm with both ends at vdd (tt). The tank swings 0.33 V a side and the
* channel stays on over the whole cycle, about 0.9 kohm there. One finger keeps both
* tanks' junctions equal.
XMCP ap vcg bp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCN an vcg bn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fine segments, gate at vdd in coarse mode
* 16/0.15 at the same overdrive: slope ratio about 10/26 by geometry
XMFP ap vcgf bp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMFN an vcgf bn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends ewa_coupler
