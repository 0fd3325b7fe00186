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
* A 3:2:3 divider of 300 ohm units from vdd puts vbg1 at 3/8 and vbg2 at 5/8 of the supply,
* so the sub-bank steps follow the supply. 2.25 mA keeps both taps near 200 ohm, about
* 2.1 and 2.4 nV/rtHz at 85 C. Above vbg1 the divider has two branches: A holds vbg2, and B
* has its own 5/8 node, s1, which moves with vbg1 alone, so the power-up sink can sense vbg1
* at the level of vbg2.

* branch A, two units a position
XRA1A vdd va1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA1B vdd va1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA2A va1 va2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA2B va1 va2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA3A va2 vbg2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA3B va2 vbg2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA4A vbg2 va4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA4B vbg2 va4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA5A va4 vbg1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRA5B va4 vbg1 vss sky130_fd_pr__res_high_po_5p73 l=4

* branch B, one unit a position
XRB1 vdd vb1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB2 vb1 vb2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB3 vb2 s1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB4 s1 vb4 vss sky130_fd_pr__res_high_po_5p73 l=4
XRB5 vb4 vbg1 vss sky130_fd_pr__res_high_po_5p73 l=4

* lower part, three units a position
XRL1A vbg1 vl1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL1B vbg1 vl1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL1C vbg1 vl1 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL2A vl1 vl2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL2B vl1 vl2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL2C vl1 vl2 vss sky130_fd_pr__res_high_po_5p73 l=4
XRL3A vl2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRL3B vl2 vss vss sky130_fd_pr__res_high_po_5p73 l=4
XRL3C vl2 vss vss sky130_fd_pr__res_high_po_5p73 l=4

* power-up sinks on vbg1 and vbg2
* The supply ramp lifts every varactor gate through its MIMs, and the charge comes back
* through the gate feeds into the taps, about 30 pC a tap. The divider alone takes about
* 100 ns to recover. So while hold is high, 30 to 50 ns after a fast ramp, an OTA drives
* an nfet sink on each tap until the tap sits on a quiet copy of the divider. Then the
* OTAs and sinks are off and carry no current, and they add no noise.

* ramp detector
* 58 ns time constant: pulse reaches about 1.6 V on a 10 ns ramp but only 0.1 V on a 1 us
* ramp, where the divider is fast enough alone
XCDET1 vdd pulse sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDET2 vdd pulse sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRDET pulse vss vss sky130_fd_pr__res_high_po_0p35 l=15
* minimum inverters, hold stays high until pulse decays to about half of vdd
XPINV1 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV1 pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPINV2 hold pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV2 hold pulseb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPINV3 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNINV3 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference, 5/8 of vdd from 5 kohm units, 45 uA
* The 130 ohm unit at the bottom lifts ref by 0.2 % to cancel the OTAs' systematic offset
* at typical, which would otherwise hold the taps 1 to 4 mV low.
XRR1 vdd vr1 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR2 vr1 vr2 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR3 vr2 ref vss sky130_fd_pr__res_high_po_0p35 l=4
XRR4 ref vr4 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR5 vr4 vr5 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR6 vr5 vr6 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR7 vr6 vr7 vss sky130_fd_pr__res_high_po_0p35 l=4
XRR8 vr7 vr8 vss sky130_fd_pr__res_high_po_0p35 l=4
XRRT vr8 vss vss sky130_fd_pr__res_high_po_5p73 l=1

* vbg2 sink
* lvt devices, because at slow and 1.62 V a standard pfet diode needs 1.35 V and would
* leave the pair in triode. 16/1 pair in weak inversion for a low systematic offset;
* 4/1 mirrors keep their poles above the loop crossover.
XN2A d2a vbg2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN2B d2b ref t2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail switched by hold
XN2T t2 hold t2r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2T t2r vss vss sky130_fd_pr__res_high_po_0p35 l=6
XP2A d2a d2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B d2b d2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2O o2 d2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2M m2 d2b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2M m2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2O o2 m2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10/0.15 sinks about 4 mA at full drive. A larger sink empties the tap faster than the
* OTA can turn it off, and the tap undershoots by hundreds of mV.
XN2S vbg2 o2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN2R o2 holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Miller capacitor of about 0.1 pF across the sink. It brings the crossover down from near
* 0.5 GHz, among the mirror poles, to 150 MHz or less. Without it the tap oscillates while
* the sink carries about 1 mA.
XC2M o2 vbg2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vbg1 sink, sensing vbg1 through s1
XN1A d1a s1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1B d1b ref t1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XN1T t1 hold t1r vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1T t1r vss vss sky130_fd_pr__res_high_po_0p35 l=6
XP1A d1a d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B d1b d1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1O o1 d1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1M m1 d1b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1M m1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1O o1 m1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1S vbg1 o1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XN1R o1 holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1M o1 vbg1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ewa_bias
