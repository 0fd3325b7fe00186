* eiswave vco_mismatch bench: two VCOs on one bias block at the typical steering centre
.param iscale=1

* supply and reference; iscale moves every mirrored current, the tails among them
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref {50u*iscale}
RREF vdd iref 1meg
XBIAS vdd 0 iref ivco1 ivco2 ivcos1 ivcos2 ibuf1 ibuf2 ibufs1 ibufs2 irep vbg1 vbg2 ewa_bias
XREP vdd 0 irep 0 vcg vcg vcgf ewa_replica

* steering centre: 2.44 GHz at typical, 300 ohm sources
VT vts 0 1.27
RT1 vts vtune1 300
RT2 vts vtune2 300

* spare bias outputs into their usual diode loads
XMS1 ivcos1 ivcos1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 ivcos2 ivcos2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 ibufs1 ibufs1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 ibufs2 ibufs2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* two inner VCOs, each with its own tail output, buffer and loads
* One coupler with both sides on its own tank carries the capacitance of two couplers.
XVCO1 ap an vtune1 vbg1 vbg2 ivco1 vdd 0 ewa_vco
XK1 ap an ap an vcg vcgf vdd ewa_coupler
XL1 ap an vdd ewa_inductor
XB1 ap an aoutp aoutn ibuf1 vdd 0 ewa_buffer
XLOSS1 ap an ewa_varloss
* capacitance of the drawn VCO, then the tank lines outside the core
XWIRE1 ap an xvco1.gap xvco1.gan xvco1.gbp xvco1.gbn xvco1.gcp xvco1.gcn xvco1.tail vtune1 vdd 0 ewa_vco_wiring
CWAP ap 0 40f
CWAN an 0 40f
XCLAP aoutp 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCLAN aoutn 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

XVCO2 bp bn vtune2 vbg1 vbg2 ivco2 vdd 0 ewa_vco
XK2 bp bn bp bn vcg vcgf vdd ewa_coupler
XL2 bp bn vdd ewa_inductor
XB2 bp bn boutp boutn ibuf2 vdd 0 ewa_buffer
XLOSS2 bp bn ewa_varloss
* capacitance of the drawn VCO, then the tank lines outside the core
XWIRE2 bp bn xvco2.gap xvco2.gan xvco2.gbp xvco2.gbn xvco2.gcp xvco2.gcn xvco2.tail vtune2 vdd 0 ewa_vco_wiring
CWBP bp 0 40f
CWBN bn 0 40f
XCLBP boutp 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCLBN boutn 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* start-up kicks
IKA 0 ap pulse(0 100u 1.0n 0.1n 0.1n 0.2n 1)
IKB 0 bp pulse(0 100u 1.7n 0.1n 0.1n 0.2n 1)

.save v(ap) v(an) v(bp) v(bn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# vco_mismatch bench: ewa_vco, ewa_coupler, ewa_inductor, ewa_buffer, ewa_bias, ewa_replica, ewa_varloss and ewa_vco_wiring"

* nominal tails, then 5 % more and 5 % less
alterparam iscale=1
reset
tran 5p 60n 0 10p
let tanka = v(ap)-v(an)
let tankb = v(bp)-v(bn)
wrdata mm_nominal.txt tanka tankb

alterparam iscale=1.05
reset
tran 5p 60n 0 10p
let tanka = v(ap)-v(an)
let tankb = v(bp)-v(bn)
wrdata mm_up.txt tanka tankb

alterparam iscale=0.95
reset
tran 5p 60n 0 10p
let tanka = v(ap)-v(an)
let tankb = v(bp)-v(bn)
wrdata mm_down.txt tanka tankb
.endc
.end
