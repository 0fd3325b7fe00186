* eiswave bias start-up bench: mirror bank and replica from a 10 ns supply ramp, on their real loads
.include cells/ewa_core.sp

* supply, reference and tuning ramp up together in 10 ns, as in the array bench
VDD vdds 0 pwl(0 0 10n {vdd})
RDD vdds vdd 0.2
IREF vdd iref pwl(0 0 10n 50u)
RREF vdd iref 1meg
VT vts 0 pwl(0 0 10n 1.1)
RT1 vts vtune1 300
RTI vts vtune_in 300
RT4 vts vtune4 300
VRG rgs 0 0
RRG rgs range 300

* The blocks are placed as in ewa_top, with an ammeter in every bias output.
XBIAS vdd 0 iref ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vbg1 vbg2 ewa_bias
VAV1 ivco1 ib1 0
VAV2 ivco2 ib2 0
VAV3 ivco3 ib3 0
VAV4 ivco4 ib4 0
VAB1 ibuf1 ibb1 0
VAB2 ibuf2 ibb2 0
VAB3 ibuf3 ibb3 0
VAB4 ibuf4 ibb4 0
VAR irep ibr 0

XREP vdd 0 ibr range vcg vcg vcgf ewa_replica
XCORE t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vbg1 vbg2
+ ib1 ib2 ib3 ib4 vcg vcgf vdd 0 ewa_core

* inductor halves at DC, so that the tanks cannot ring or start
RL1P t1p vdd 1.92
RL1N t1n vdd 1.92
RL2P t2p vdd 1.92
RL2N t2n vdd 1.92
RL3P t3p vdd 1.92
RL3N t3n vdd 1.92
RL4P t4p vdd 1.92
RL4N t4n vdd 1.92
XB1 t1p t1n out1p out1n ibb1 vdd 0 ewa_buffer
XB2 t2p t2n out2p out2n ibb2 vdd 0 ewa_buffer
XB3 t3p t3n out3p out3n ibb3 vdd 0 ewa_buffer
XB4 t4p t4n out4p out4n ibb4 vdd 0 ewa_buffer

* estimated wiring, as in ewa_top
CW1P t1p 0 40f
CW1N t1n 0 40f
CW2P t2p 0 40f
CW2N t2n 0 40f
CW3P t3p 0 40f
CW3N t3n 0 40f
CW4P t4p 0 40f
CW4N t4n 0 40f
CWG vcg 0 50f
CWF vcgf 0 50f
CWO1P out1p 0 20f
CWO1N out1n 0 20f
CWO2P out2p 0 20f
CWO2N out2n 0 20f
CWO3P out3p 0 20f
CWO3N out3n 0 20f
CWO4P out4p 0 20f
CWO4N out4n 0 20f

* mixer switch gates, 150 fF a side
XCL1P out1p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL1N out1n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL2P out2p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL2N out2n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL3P out3p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL3N out3n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL4P out4p 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCL4N out4n 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66

.save i(vav1) i(vav2) i(vav3) i(vav4) i(vab1) i(vab2) i(vab3) i(vab4) i(var) v(vcg) v(vbg1) v(vbg2) i(vdd)
+ v(xbias.bankkick) v(xrep.kick)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "# bias start-up bench: ewa_bias and ewa_replica from a 10 ns ramp, loaded by the core, the inductors' DC resistance and the followers"
tran 20p 200n 0 100p
let ivco1 = i(vav1)
let ivco2 = i(vav2)
let ivco3 = i(vav3)
let ivco4 = i(vav4)
let ibuf1 = i(vab1)
let ibuf2 = i(vab2)
let ibuf3 = i(vab3)
let ibuf4 = i(vab4)
let irep = i(var)
let vcg = v(vcg)
let vbg1 = v(vbg1)
let vbg2 = v(vbg2)
let supply = -i(vdd)
let bankkick = v(xbias.bankkick)
let repkick = v(xrep.kick)
wrdata bias_startup.txt ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vcg vbg1 vbg2 supply bankkick repkick
.endc
.end
