* ewa_vco: NMOS cross-coupled LC VCO core, tank nodes tp/tn go to the off-core inductor
.subckt ewa_vco tp tn vtune vbg1 vbg2 ibias vdd vss

* cross-coupled pair
* 56/0.15 in 8 fingers: gm*Rp/2 about 2.5 at slow and cold at the bottom of the tuning range,
* where Rp is lowest
XMP tp tn tail vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
XMN tn tp tail vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* tail mirror, 1:30 from 100 uA
* L = 0.5 for output resistance and lower flicker noise
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=30 ad=17.4 as=18.56 pd=127.4 ps=135.8

* varactor sub-banks
* Three banks staggered by gate bias: bank A on vss, bank B on vbg1 (0.38 vdd), bank C on
* vbg2 (0.61 vdd). Their C-V steps overlap, which keeps Kvco between 0.3 and 0.45 GHz/V
* across the band at every corner.
* L = 0.15, not 0.25: the transition sits about 0.1 V lower in vtune, which the slow corner
* needs because its C-V only starts near 0.75 V even with the gate on vss, and channel Q is
* near 70 instead of 26.
* The MIM to varactor ratio differs per bank on purpose. A large MIM lets the tank swing the
* gate further, which smears that bank's step over more of the tuning range.
* Separate fingers (m) on purpose: the model with one many-finger device shows a false loss
* (Q near 4) when depleted.
* Every gate feed is 1.2 kohm, which settles the gate nodes in 4 to 6 ns.

* bank A, gates to vss
* small MIM against the varactor keeps the gate swing, and so the oxide peak with vtune at
* the supply, near that of the first-cut banks
XVAP vtune gap vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=212 mult=212
XVAN vtune gan vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=212 mult=212
XCAP1 tp gap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAP2 tp gap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAN1 tn gan sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCAN2 tn gan sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRAP gap vss vss sky130_fd_pr__res_high_po_1p41 l=4
XRAN gan vss vss sky130_fd_pr__res_high_po_1p41 l=4

* bank B, gates on vbg1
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
