* ewa_top: four-output coupled-VCO LO array with bias, replica and output followers
.subckt ewa_top vdd vss iref vtune1 vtune_in vtune4 range
+ out1p out1n out2p out2n out3p out3n out4p out4n

* core and off-core inductors
XCORE t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vbg1 vbg2
+ ivco1 ivco2 ivco3 ivco4 vcg vcgf vdd vss ewa_core
XL1 t1p t1n vdd ewa_inductor
XL2 t2p t2n vdd ewa_inductor
XL3 t3p t3n vdd ewa_inductor
XL4 t4p t4n vdd ewa_inductor

* output followers
XB1 t1p t1n out1p out1n ibuf1 vdd vss ewa_buffer
XB2 t2p t2n out2p out2n ibuf2 vdd vss ewa_buffer
XB3 t3p t3n out3p out3n ibuf3 vdd vss ewa_buffer
XB4 t4p t4n out4p out4n ibuf4 vdd vss ewa_buffer

* bias and coupler gate control
* The OTA output (amp) is joined to vcg here; the replica bench breaks the loop at this point.
XBIAS vdd vss iref ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vbg1 vbg2 ewa_bias
XREP vdd vss irep range vcg vcg vcgf ewa_replica

* estimated varactor loss, one element across each tank
XLOSS1 t1p t1n ewa_varloss
XLOSS2 t2p t2n ewa_varloss
XLOSS3 t3p t3n ewa_varloss
XLOSS4 t4p t4n ewa_varloss

* estimated wiring outside the drawn core
* tank lines from the core's edge to the inductor ports and followers, gate lines from the
* replica to the core, follower outputs
CW1P t1p vss 40f
CW1N t1n vss 40f
CW2P t2p vss 40f
CW2N t2n vss 40f
CW3P t3p vss 40f
CW3N t3n vss 40f
CW4P t4p vss 40f
CW4N t4n vss 40f
CWG vcg vss 50f
CWF vcgf vss 50f
CWO1P out1p vss 20f
CWO1N out1n vss 20f
CWO2P out2p vss 20f
CWO2N out2n vss 20f
CWO3P out3p vss 20f
CWO3N out3n vss 20f
CWO4P out4p vss 20f
CWO4N out4n vss 20f
.ends ewa_top
