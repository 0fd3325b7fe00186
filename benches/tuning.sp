* eiswave tuning bench: free-running range of the four VCOs with couplers off
.include cells/ewa_core.sp
* Listed cells displace these copies; the drawn core's own configuration lists none of them.
.include cells/ewa_bias.sp
.include cells/ewa_buffer.sp
.include cells/ewa_inductor.sp
.include cells/ewa_varloss.sp
.param vtf=0

* supply and reference
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg

* all tuning inputs together, 300 ohm source, at vtf*vdd
VT vts 0 {vtf*vdd}
RT1 vts vtune1 300
RTI vts vtune_in 300
RT4 vts vtune4 300

* couplers held off
VCG vcg 0 {vdd}
VCGF vcgf 0 {vdd}

XBIAS vdd 0 iref ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vbg1 vbg2 ewa_bias
XCORE t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vbg1 vbg2
+ ivco1 ivco2 ivco3 ivco4 vcg vcgf vdd 0 ewa_core
XL1 t1p t1n vdd ewa_inductor
XL2 t2p t2n vdd ewa_inductor
XL3 t3p t3n vdd ewa_inductor
XL4 t4p t4n vdd ewa_inductor
XB1 t1p t1n out1p out1n ibuf1 vdd 0 ewa_buffer
XB2 t2p t2n out2p out2n ibuf2 vdd 0 ewa_buffer
XB3 t3p t3n out3p out3n ibuf3 vdd 0 ewa_buffer
XB4 t4p t4n out4p out4n ibuf4 vdd 0 ewa_buffer

* replica load on irep
XMREP irep irep 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated varactor loss, wiring and mixer loads, as in the full IP
XLOSS1 t1p t1n ewa_varloss
XLOSS2 t2p t2n ewa_varloss
XLOSS3 t3p t3n ewa_varloss
XLOSS4 t4p t4n ewa_varloss
CW1P t1p 0 40f
CW1N t1n 0 40f
CW2P t2p 0 40f
CW2N t2n 0 40f
CW3P t3p 0 40f
CW3N t3n 0 40f
CW4P t4p 0 40f
CW4N t4n 0 40f
XCL1P out1p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL1N out1n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL2P out2p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL2N out2n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL3P out3p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL3N out3n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL4P out4p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL4N out4n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

* start-up kicks, 100 uA for 0.2 ns at fixed times
IK1 0 t1p pulse(0 100u 1.0n 0.1n 0.1n 0.2n 1)
IK2 0 t2p pulse(0 100u 1.7n 0.1n 0.1n 0.2n 1)
IK3 0 t3p pulse(0 100u 2.3n 0.1n 0.1n 0.2n 1)
IK4 0 t4p pulse(0 100u 2.9n 0.1n 0.1n 0.2n 1)

.save v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n) v(t4p) v(t4n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# tuning bench: ewa_core, ewa_inductor, ewa_buffer, ewa_bias and ewa_varloss, couplers off"

* tuning input at 0 V
tran 5p 60n 0 10p
let tank1 = v(t1p)-v(t1n)
let tank2 = v(t2p)-v(t2n)
let tank3 = v(t3p)-v(t3n)
let tank4 = v(t4p)-v(t4n)
wrdata tune_zero.txt tank1 tank2 tank3 tank4

* tuning input at the supply
alterparam vtf=1
reset
tran 5p 60n 0 10p
let tank1 = v(t1p)-v(t1n)
let tank2 = v(t2p)-v(t2n)
let tank3 = v(t3p)-v(t3n)
let tank4 = v(t4p)-v(t4n)
wrdata tune_supply.txt tank1 tank2 tank3 tank4

.endc
.end
