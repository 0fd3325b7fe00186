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

* varactor bank 1, gates biased from vbg1
* 1.2 kohm gate feed: the gate node settles in about 6 ns after a supply or tuning step,
* for under 15% extra tank loss. A megohm feed would leave the gates off bias for microseconds.
* L = 0.25 keeps channel Q near 45; 300 fingers of 5 um give about 3.1 pF inverted
* Separate fingers (m) on purpose: the model with one nf=464 device shows a false loss (Q near 4) when depleted
XV1P vtune g1p vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=300 mult=300
XV1N vtune g1n vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=300 mult=300
XC1PA tp g1p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC1PB tp g1p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC1NA tn g1n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC1NB tn g1n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XR1P g1p vbg1 vss sky130_fd_pr__res_high_po_1p41 l=4
XR1N g1n vbg1 vss sky130_fd_pr__res_high_po_1p41 l=4

* varactor bank 2, gates biased from vbg2
XV2P vtune g2p vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=300 mult=300
XV2N vtune g2n vtune vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=300 mult=300
XC2PA tp g2p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC2PB tp g2p sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC2NA tn g2n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XC2NB tn g2n sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XR2P g2p vbg2 vss sky130_fd_pr__res_high_po_1p41 l=4
XR2N g2n vbg2 vss sky130_fd_pr__res_high_po_1p41 l=4

* fixed tank capacitance
* Sets the top of the band. 12 x 12 um leaves room for the 0.4 pF that the drawn core adds
* to each tank node, which the 19 x 19 um of the schematic alone could not absorb.
XCFP tp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCFN tn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends ewa_vco
