* ewa_replica: coarse-segment replica loop that sets the coupler gate line
.subckt ewa_replica vdd vss ibias range amp vcg vcgf

* Wide devices will be drawn as fingers. Their junction areas here are those of one strip, an upper bound.

* bias mirror from ibias
* 10/1 diode takes the 50 uA at about 0.2 V overdrive
XMND ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5/1 floor of about 22 uA keeps the OTA biased if the sensor below is off
XMNBP vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The pfet cascode diode is fed from vbcn, not from ibias, so the folded cascode is biased
* as soon as vbp is, even while the bank has not delivered ibias yet.
XMNBC vbcp vbcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50/2 diode at 44 to 67 uA, the sources' density, for a vbp time constant near 8 ns
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 20/2 copy of 18 to 27 uA feeds the nfet cascode diode, which also sets the tail
XMPBN vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gate biases
* 1/2 pfet diode keeps vbcp low, so at least 0.3 V stays across the sources
XMPCB vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 nfet diode leaves 0.13 to 0.2 V across the mirror, so amp reaches below 0.3 V
XMNCB vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tail is mirrored from the pfet bias rather than from ibias. It cannot drain the
* folding nodes at power-up before the pfet sources conduct.
* 6.5/1 tail of 63 to 94 uA, 3.5 times the current in vbcn
XMNT tail vbcn vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58

* replica and reference legs
* exactly one coarse segment, source on vdd, gate on the line it sets
XMREP vm vcg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 16/6 sinks of about 21 uA, so 21 mV across 1.0 kohm keeps the segment in deep triode
* The sinks are long and at high overdrive because their mismatch enters Rc directly.
XMNSM vm ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNSR vr ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=6 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1.41 x 3.13 um res_high_po is 1.00 kohm at typical; the wide body keeps the ends small
XRREF vdd vr vss sky130_fd_pr__res_high_po_1p41 l=3.13

* folded-cascode OTA, vm on the mirror side so that amp rises with vm
* Offset against the 21 mV leg drop sets the areas below.
* 160/1 inputs at 32 to 47 uA, with the pfet sources the largest offset terms
XM1 f1 vm tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XM2 f2 vr tail vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 50/2 sources at the pfet diode current leave 11 to 20 uA for each folded branch
XMP1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMP2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 12/0.5 cascodes, short to keep the folding pole high
XMPC1 x vbcp f1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPC2 amp vbcp f2 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 8/0.5 nfet cascodes, low saturation voltage for the 0.3 V output floor
XMNC1 x vbcn s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNC2 amp vbcn s2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 14/1.4 wide-swing mirror. Its gate settles by itself within the start-up, so it needs no
* pre-charge, and its pole sits well above the crossover.
XMN3 s1 x vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN4 s2 x vss vss sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 12 x 12 um MIM, about 0.3 pF, puts the crossover at 15 to 28 MHz in coarse mode
XCC amp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* OTA bias tracking
* The loop gain goes as k Rref^2 of the segment, so with a fixed bias the crossover spreads
* by 2.4 over corners. We draw most of the OTA current from a degenerated copy of the segment,
* which goes as 1/(k Rref^2), and the spread drops to 1.6. At power-up vcg is low and this
* path runs the OTA hot.
* about 40 kohm of the same poly, so the sensor current tracks Rref
XRSEN vdd nsd vss sky130_fd_pr__res_high_po_0p35 l=40
* same length as the segment, gate on the line, 4 to 9 uA
XMSEN ns vcg nsd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sensor diode
XMSD ns ns vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8.75/1 adds 4.4 times the sensor current to the pfet diode
XMSC vbp ns vss vss sky130_fd_pr__nfet_01v8 w=8.75 l=1 nf=1 ad=2.5375 as=2.5375 pd=19.08 ps=19.08

* start-up kick
* While rdy is low, kick pulls vbp and vbcp down and a pull-up charges ibias, because the
* bias currents alone need about 100 ns to slew these gates. ibias carries 2 pF of sink
* gates, which the bank's 50 uA would take 30 ns to charge, so the legs then conduct and
* the loop regulates before the bank is up. Once a copy of the pfet diode current beats
* the sink, rdy rises and kick sits at 0 V.
* 4/2 copy of the pfet diode
XMRP rdy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/6 sink of about 1 uA, a quarter of the copy's final current
XMRN rdy ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds rdy low while vdd ramps and ibias is still down
XCR rdy vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* minimum inverter drives kick
XMKIP kick rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKIN kick rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.15 pulls vbp down within a few ns
XMK vbp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull on vbcp
XMKC vbcp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.15 charges ibias within the ramp, and the diode holds it near its operating point
XMKB ibias rdy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range decode
* minimum inverter, static input
XMINVN rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMINVP rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vcgf to vcg in fine mode; 1 and 2 um keep the gate pole far above the loop crossover
XMTFN vcgf range vcg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTFP vcgf rangeb vcg vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vcgf to vdd in coarse mode, holds the fine segments off
XMTCN vcgf rangeb vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCP vcgf range vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ewa_replica
