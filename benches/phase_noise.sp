* eiswave phase_noise bench: Leeson estimate of one VCO from .noise, AC and transient
.param vtune=1.2 acm=0 aca=0

* supply and reference
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref ivco ivcos3 ivcos1 ivcos2 ibuf ibufs2 ibufa ibufs irep vbg1 vbg2 ewa_bias
XREP vdd 0 irep 0 vcg vcg vcgf ewa_replica
VT vts 0 {vtune}
RT vts vtune 300

* spare bias outputs into their usual diode loads
XMS1 ivcos1 ivcos1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 ivcos2 ivcos2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 ivcos3 ivcos3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 ibufs2 ibufs2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 ibufs ibufs 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO under test, biased for .noise and running in the transients
* An inner one: one coupler with both sides on its own tank carries the capacitance of its
* two couplers without their loss at zero phase.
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
IAC tn tp dc 0 ac {acm}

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
IACA an ap dc 0 ac {aca}

* gate-feed resistor alone, for its value at this corner
VRG rg 0 1
XRG rg 0 0 sky130_fd_pr__res_high_po_1p41 l=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# phase_noise bench: ewa_vco with ewa_inductor, ewa_buffer, ewa_coupler, ewa_bias, ewa_replica and ewa_varloss"

* gate-feed value and bias noise at 1 MHz
op
let rgate = 1/(-i(vrg))
echo "# gate feed resistor: $&rgate ohm"
noise v(vbg1) iac lin 1 1meg 1meg
let vbgnoise = onoise_spectrum
echo "# vbg1 noise: $&vbgnoise V/rtHz"
noise v(vbg2) iac lin 1 1meg 1meg
let vbgnoise = onoise_spectrum
echo "# vbg2 noise: $&vbgnoise V/rtHz"

* tuning points across the band at every corner, 50 mV apart for the slope
set points = ( 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 )
echo "# tuning points: $points"
foreach vt $points
  alterparam vtune=$vt

  * loaded tank, tail off
  alterparam acm=0
  alterparam aca=1
  reset
  ac lin 701 1.6g 3.0g
  let ydiff = 1/(v(ap)-v(an))
  let yre = real(ydiff)
  let yim = imag(ydiff)
  wrdata pn_tank_$vt yre yim

  * running core: resonance, net conductance and port noise there
  alterparam aca=0
  alterparam acm=1
  reset
  ac lin 701 1.6g 3.0g
  let ydiff = 1/(v(tp)-v(tn))
  let yim = imag(ydiff)
  let yre = real(ydiff)
  meas ac fcore when yim=0 rise=1
  meas ac gcore find yre when yim=0 rise=1
  echo "# point $vt core conductance: $&gcore S"
  noise v(tp,tn) iac lin 1 $&fcore $&fcore
  let tanknoise = onoise_spectrum
  echo "# point $vt core noise: $&tanknoise V/rtHz"

  * frequency and amplitude
  alterparam acm=0
  reset
  tran 5p 40n 0 10p
  let tank = v(tp)-v(tn)
  wrdata pn_tran_$vt tank
end
.endc
.end
