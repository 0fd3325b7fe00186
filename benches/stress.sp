* eiswave stress bench: peak oxide and drain-source voltages of one VCO on its loads, tuning at 0 V and at the supply
.param vtf=0

* supply and reference
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg
XBIAS vdd 0 iref ivco ivcos1 ivcos2 ivcos3 ibuf ibufs1 ibufs2 ibufs3 irep vbg1 vbg2 ewa_bias
XREP vdd 0 irep 0 vcg vcg vcgf ewa_replica
VT vts 0 {vtf*vdd}
RT vts vtune 300

* spare bias outputs into their usual diode loads
XMS1 ivcos1 ivcos1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 ivcos2 ivcos2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 ivcos3 ivcos3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 ibufs1 ibufs1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 ibufs2 ibufs2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 ibufs3 ibufs3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCO under test, an inner one as in the startup bench: one coupler with both sides on
* its own tank carries the capacitance of its two couplers without their loss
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

* Oscillation is started by a 100 uA, 0.2 ns kick into tp, because ngspice devices make
* no noise in transient.
IK 0 tp pulse(0 100u 1n 0.1n 0.1n 0.2n 1)

.save v(tp) v(tn) v(xvco.tail) v(ivco) v(vtune) v(vdd) v(outp) v(outn) v(ibuf) v(vcg) v(vcgf)
+ v(xvco.gap) v(xvco.gan) v(xvco.gbp) v(xvco.gbn) v(xvco.gcp) v(xvco.gcn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# stress bench: ewa_vco with ewa_inductor, ewa_buffer, ewa_coupler, ewa_bias, ewa_replica, ewa_varloss and ewa_vco_wiring"

* both tuning ends, 60 ns each
foreach tf 0 1
  alterparam vtf=$tf
  reset
  tran 5p 60n 0 10p
  let tp = v(tp)
  let tn = v(tn)
  let tail = v(xvco.tail)
  let ivco = v(ivco)
  let vtune = v(vtune)
  let vdd = v(vdd)
  let outp = v(outp)
  let outn = v(outn)
  let ibuf = v(ibuf)
  let vcg = v(vcg)
  let vcgf = v(vcgf)
  let gap = v(xvco.gap)
  let gan = v(xvco.gan)
  let gbp = v(xvco.gbp)
  let gbn = v(xvco.gbn)
  let gcp = v(xvco.gcp)
  let gcn = v(xvco.gcn)
  wrdata stress_$tf tp tn tail ivco vtune vdd outp outn ibuf vcg vcgf gap gan gbp gbn gcp gcn
end
.endc
.end
