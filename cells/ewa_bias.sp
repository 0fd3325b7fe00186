* ewa_bias: mirror bank from iref and the varactor gate biases
.subckt ewa_bias vdd vss iref ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vbg1 vbg2

* nfet reference
* 20/1 unit per 50 uA sits at vdsat near 0.11 V at slow, cold, which the cascode stack needs
* under vpg (only 0.32 V at slow, 1.62 V, -40 C)
XNREF nref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* four units, 200 uA into the pfet reference
XNMIR nmir iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascodes at l = 0.5 for a low vgs, with one on the reference too so both units see the same vds
XNREFC iref vnc nref vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNMIRC vpg vnc nmir vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Gives iref a path while vnc is still low during power-up. Without it an ideal bench
* source drives iref far above the supply and the transient stalls. Minimum width keeps
* its subthreshold leakage out of the ratio once vnc is up.
XNCLAMP iref iref nref vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nfet cascode bias
* vnc is fed from vdd through about 20 kohm, not from the pfet bank, so the bank has no
* zero-current state. The resistor sets how soon vnc is up after the ramp (RC near 10 ns).
* The 2/2.2 diode at about 37 uA puts vnc near 1.07 V. That gives the mirror units more
* vds, and the outputs move less with the supply than at 0.97 V.
XRNB vdd vnc vss sky130_fd_pr__res_high_po_0p35 l=20
XNCB vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascode bias
* 100 uA into a 6.4/1 diode, the density of the old 0.8/1 unit at 12.5 uA, so vpc keeps
* the output units 0.1 V above vdsat at slow, 1.62 V. The eightfold current lets vpc
* return from the start-up kick in a few ns.
XNPCB vpc iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPCB vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38

* pfet reference, 10 uA per unit
* 8/1 is the smallest unit that keeps output-to-output sigma near 0.6 %. The reference has
* 20 units at 200 uA against 89 other units on vpg, which gives vpg a small-signal time
* constant near 3 ns. The 4/0.35 cascode units have a lower vth than the mirror units,
* which widens the mirror units' vds.
XPREF vpgs vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPREFC vpg vpc vpgs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick
* The supply ramp lifts vpg and vpc to near vdd through the bank's gate capacitance, and
* the reference alone takes about 40 ns to pull them down. While bankup is low,
* bankkick pulls vpg down and vpc to vss. bankup rises once a four-unit copy of the bank
* carries more than a 5 uA sink from iref, an eighth of its final current, and then every
* kick device is off. An early release leaves the last 10 % to the reference, which is
* faster than recovering from the overshoot of a late one.
XPUP bankup vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNUP bankup iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds bankup low against the copy's drain junction while vdd ramps
XCUP bankup vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* minimum inverter drives bankkick
XPKI bankkick bankup vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI bankkick bankup vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2/0.5 in triode, about 0.5 mA from vpg at the end of the ramp
XNKG vpg bankkick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNKC vpc bankkick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCO tail references, 100 uA each
* Every output is its own pair of instances built from the 10 uA unit, with m and mult
* equal so that the mismatch model sees the whole area. To give the inner VCOs a
* different tail, change m and mult on both devices of ivco2 and ivco3 together.
XPV1 sv1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPV1C ivco1 vpc sv1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV2 sv2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPV2C ivco2 vpc sv2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV3 sv3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPV3C ivco3 vpc sv3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV4 sv4 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPV4C ivco4 vpc sv4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer references, 100 uA each
XPB1 sb1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB1C ibuf1 vpc sb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 sb2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2C ibuf2 vpc sb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB3 sb3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB3C ibuf3 vpc sb3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB4 sb4 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB4C ibuf4 vpc sb4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica reference, 50 uA
XPR sr vpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRC irep vpc sr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* varactor gate biases
* vbg1 and vbg2 still hang on a pfet diode and resistor string to vss, now at about 1 mA.
* At that current the string alone gives 2.0 nV/rtHz on vbg1 and 1.0 nV/rtHz on vbg2 at
* 1 MHz (slow, 85 C), and a sink under the diode would only add its own noise. Tracking is
* unchanged, with vbg1 moving about 0.6 V and vbg2 about 0.1 V per volt of vdd.
* six 26/1 units at the density of the old 28/1 at 180 uA
XPG vbg1 vbg1 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=1 nf=1 m=6 mult=6 ad=7.54 as=7.54 pd=52.58 ps=52.58
* one 300 ohm unit over six in parallel puts vbg2 at one seventh of vbg1
* The six are separate instances because ngspice does not pass m down into the kit resistor.
XRA vbg1 vbg2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB1 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRB2 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRB3 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRB4 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRB5 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRB6 vbg2 vss vss sky130_fd_pr__res_high_po_5p73 l=4

* power-up sink on vbg1
* The supply ramp lifts every varactor gate through its MIMs, and the charge comes back
* through the gate resistors into vbg1 and vbg2. With the diode cut off the string sinks
* it through only 350 ohm, which took about 200 ns. So for 20 to 40 ns after the ramp a
* flipped voltage follower holds vbg1 on a scaled copy of the string, and then every
* device below is switched off and carries no current.

* ramp detector
* 45 ns time constant, so pulse reaches 1.5 to 1.7 V on a 10 ns ramp but stays under
* 0.1 V on a 1 us ramp, where the string is fast enough alone
XCDET1 vdd pulse sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDET2 vdd pulse sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRDET pulse vss vss sky130_fd_pr__res_high_po_0p35 l=11
* minimum inverters, hold stays high until pulse decays to about half of vdd
XPINV1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV1 pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPINV2 hold pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV2 hold pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPINV3 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV3 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* copy of the string
* one diode unit, a sixth of XPG, with its own gate on copy
XPCOPY copy copy vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
* 3/4 copy feeds the level shift
XPSHIFT shift copy vdd vdd sky130_fd_pr__pfet_01v8 w=19.5 l=1 nf=1 ad=5.655 as=5.655 pd=39.58 ps=39.58
* vbg1 plus one vgs for the follower
XNSHIFT shift shift copy vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* The shift current lands on copy too, so four string units stand in for the seven that
* XPCOPY alone would need, and copy sits at the vbg1 operating point.
XRC1 copy copy1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRC2 copy1 copy2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRC3 copy2 copy3 vss sky130_fd_pr__res_high_po_5p73 l=4
XRC4 copy3 copyb vss sky130_fd_pr__res_high_po_5p73 l=4
* about 1 % of the copy string while on
XNCOPY copyb hold vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* holds copy at vdd when idle, which turns off the three pfets gated by it
XPCOPYOFF copy hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower
* 25 rather than 26 um makes up for its higher drain voltage
XPSRC sink copy vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 4/3 of XNSHIFT at 4/3 of its current, source on vbg1
XNFOL sink shift vbg1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* takes the gate charge, 7 to 9 mA at the end of the ramp
XNSINK vbg1 sink vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The sink and shift nodes are pulled down one inverter after the copy is turned off. Pulled
* down first, the shift node would cut XNFOL while XPSRC still runs, and the sink would
* dip vbg1. Long devices keep the reverse current through XNFOL small while shift falls.
XNSINKOFF sink holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNSHIFTOFF shift holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ewa_bias
