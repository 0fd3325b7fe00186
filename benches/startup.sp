* eiswave startup bench: small-signal margin and oscillation of one VCO on its loads
.param vtf=1 vd=0

* supply and reference
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref ivco ivcod ivcos1 ivcos2 ibuf ibufd ibufa ibufs irep vbg1 vbg2 ewa_bias
XREP vdd 0 irep 0 vcg vcg vcgf ewa_replica
VT vts 0 {vtf*vdd}
RT vts vtune 300

* spare bias outputs into their usual diode loads
XMS1 ivcos1 ivcos1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 ivcos2 ivcos2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 ibufs ibufs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO under test, an inner one: one coupler with both sides on its own tank carries
* the capacitance of its two couplers without their loss at zero phase
XVCO tp tn vtune vbg1 vbg2 ivco vdd 0 ewa_vco
XK tp tn tp tn vcg vcgf vdd ewa_coupler
XL tp tn vdd ewa_inductor
XB tp tn outp outn ibuf vdd 0 ewa_buffer
XLOSS tp tn ewa_varloss
* capacitance of the drawn VCO, then the tank lines outside the core
XWIRE tp tn xvco.gap xvco.gan xvco.gbp xvco.gbn xvco.gcp xvco.gcn xvco.tail vtune vdd 0 ewa_vco_wiring
CWP tp 0 40f
CWN tn 0 40f
XCLP outp 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCLN outn 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
IK 0 tp pulse(0 100u 1n 0.1n 0.1n 0.2n 1)

* copy with its tank port held by sources, for the pair's DC conductance
XVCOD dp dn vtune vbg1 vbg2 ivcod vdd 0 ewa_vco
XKD dp dn dp dn vcg vcgf vdd ewa_coupler
XBD dp dn doutp doutn ibufd vdd 0 ewa_buffer
VDP dp 0 {vdd+vd/2}
VDN dn 0 {vdd-vd/2}

* copy with its tail off, for the loaded tank's conductance
XVCOA ap an vtune vbg1 vbg2 0 vdd 0 ewa_vco
XKA ap an ap an vcg vcgf vdd ewa_coupler
XLA ap an vdd ewa_inductor
XBA ap an aoutp aoutn ibufa vdd 0 ewa_buffer
XLOSSA ap an ewa_varloss
* capacitance of the drawn VCO, then the tank lines outside the core
XWIREA ap an xvcoa.gap xvcoa.gan xvcoa.gbp xvcoa.gbn xvcoa.gcp xvcoa.gcn xvcoa.tail vtune vdd 0 ewa_vco_wiring
CWAP ap 0 40f
CWAN an 0 40f
XCLAP aoutp 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCLAN aoutn 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
IAC an ap dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# startup bench: ewa_vco with ewa_inductor, ewa_buffer, ewa_coupler, ewa_bias, ewa_replica and ewa_varloss"

* pair conductance from a 10 mV DC step
alterparam vd=0.005
reset
op
let port = (-i(vdp) + i(vdn))/2
set ipos = "$&port"
alterparam vd=-0.005
reset
op
let port = (-i(vdp) + i(vdn))/2
set ineg = "$&port"
let gport = ($ipos - $ineg)/0.01
echo "# port conductance: $&gport S"

* loaded tank at each tuning end and mid
foreach tf 0 0.5 1
  alterparam vtf=$tf
  alterparam vd=0
  reset
  ac lin 1401 1.6g 3.0g
  let ydiff = 1/(v(ap)-v(an))
  let yre = real(ydiff)
  let yim = imag(ydiff)
  wrdata ac_$tf yre yim
end

* oscillation at the supply end of the tuning range
alterparam vtf=1
alterparam vd=0
reset
tran 5p 120n 0 10p
let outd = v(outp)-v(outn)
let tank = v(tp)-v(tn)
wrdata startup.txt outd tank
.endc
.end
