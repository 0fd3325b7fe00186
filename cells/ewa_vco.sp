* ewa_vco: NMOS cross-coupled LC VCO core, tank nodes tp/tn go to the off-core inductor
.subckt ewa_vco tp tn vtune vbg1 vbg2 ibias vdd vss

* cross-coupled pair
* 72/0.15 in 8 fingers: gm*Rp/2 above 2 at the hot crossings of supply and temperature,
* where Rp is lowest
XMP tp tn tail vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XMN tn tp tail vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* tail mirror, 1:30 from 100 uA
* L = 0.5 for output resistance and lower flicker noise
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=127.4 ps=135.8

* varactor sub-banks
* Three banks with staggered gate biases (vss, 3/8 and 5/8 of vdd) overlap their C-V steps,
* which keeps the in-band Kvco near 0.4 GHz/V at every corner.
* Fingers are 5/0.15: the step sits about 0.1 V lower in vtune than at L = 0.25, which the
* slow corner needs because its C-V starts near 0.75 V even with the gate on vss.
* Each bank has its own MIM to varactor ratio on purpose. A larger MIM lets the tank swing
* the gate further, which spreads that bank's step over more of the tuning range.
* Separate fingers (m) on purpose: the model with one many-finger device shows a false
* loss (Q near 4) when depleted.
* Every gate feed is 1.2 kohm, 4 to 6 ns against its gate node.

* bank A, gates on vss
* MIM close to the varactor's inverted capacitance keeps the gate swing small, because with
* vtune at the supply this bank's oxide sees 1.98 V DC at fast and peaks near 2.15 V
XVAP vtune gap vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=212 mult=212
XVAN vtune gan vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=212 mult=212
XCAP1 tp gap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAP2 tp gap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAN1 tn gan sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAN2 tn gan sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRAP gap vss vss sky130_fd_pr__res_high_po_1p41 l=4
XRAN gan vss vss sky130_fd_pr__res_high_po_1p41 l=4

* bank B, gates on vbg1
* the largest MIM ratio, so the widest step, across the middle of the band
XVBP vtune gbp vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=216 mult=216
XVBN vtune gbn vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=216 mult=216
XCBP1 tp gbp sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XCBP2 tp gbp sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XCBP3 tp gbp sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XCBN1 tn gbn sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XCBN2 tn gbn sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XCBN3 tn gbn sky130_fd_pr__cap_mim_m3_1 w=25.25 l=25.25
XRBP gbp vbg1 vss sky130_fd_pr__res_high_po_1p41 l=4
XRBN gbn vbg1 vss sky130_fd_pr__res_high_po_1p41 l=4

* bank C, gates on vbg2
XVCP vtune gcp vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=132 mult=132
XVCN vtune gcn vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=132 mult=132
XCCP1 tp gcp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCCP2 tp gcp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCCN1 tn gcn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XCCN2 tn gcn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
XRCP gcp vbg2 vss sky130_fd_pr__res_high_po_1p41 l=4
XRCN gcn vbg2 vss sky130_fd_pr__res_high_po_1p41 l=4

* fixed tank capacitance
* Sets the top of the band. 13 x 13 um rather than 20 x 20 um, because the drawn core adds
* about 0.4 pF to each tank node (ewa_vco_wiring holds it for benches of a lone VCO).
XCFP tp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCFN tn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
.ends ewa_vco
