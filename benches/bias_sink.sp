* eiswave bias sink bench: loop gain of the power-up sinks on vbg1 and vbg2 while hold is high, on their real loads
.include cells/ewa_core.sp

* sink current of each tap at the operating point, in uA
.param iua=1000

* supply, reference and tuning at their final values, as at the end of the bias_startup ramp
VDD vdds 0 {vdd}
RDD vdds vdd 0.2
IREF vdd iref 50u
RREF vdd iref 1meg
VT vts 0 1.1
RT1 vts vtune1 300
RTI vts vtune_in 300
RT4 vts vtune4 300
VRG rgs 0 0
RRG rgs range 300

* The blocks are placed as in ewa_top and as in the bias_startup bench.
XBIAS vdd 0 iref ib1 ib2 ib3 ib4 ibb1 ibb2 ibb3 ibb4 ibr vbg1 vbg2 ewa_bias
XREP vdd 0 ibr range vcg vcg vcgf ewa_replica
XCORE t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vbg1 vbg2
+ ib1 ib2 ib3 ib4 vcg vcgf vdd 0 ewa_core

* inductor halves at DC, as in the bias_startup bench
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

* hold held high
* The sinks only act while hold is high and charge comes back from the varactor gates. We
* force the ramp detector's node to vdd, as right after a fast ramp, and the cell's own
* inverters then drive hold high and holdb low.
VPULSE xbias.pulse 0 {vdd}

* returning charge
* Each tap takes iua, which only its sink can carry without moving the tap by iua times
* 200 ohm. The op_ figures show each tap within a few mV of ref (s1 stands for vbg1), so
* the operating point is the regulation point with the sink conducting. The sinks peak
* near 4.5 mA in the bias_startup transient, fully on with the OTAs at their rail, so the
* sweep stops at 3 mA.
IS1 0 vbg1 dc {iua*1e-6} ac 0
IS2 0 vbg2 dc {iua*1e-6} ac 0

* loop breaks at the sink gates
* T = Zopen / Zclosed - 1 at each tap (Blackman's impedance formula), with Zopen read while
* a 1 F bench capacitor holds that sink's gate at AC ground. A capacitor leaves the DC
* operating point alone, and shorting the tap stops the loop, so the formula has no other
* term. The other loop stays closed.
CB1 xbias.o1 0 1e-18
CB2 xbias.o2 0 1e-18

* load steps at 1 mA
* 100 uA more into vbg1 at 10 ns and into vbg2 at 110 ns. Both are zero at DC and in AC.
IT1 0 vbg1 pwl(0 0 10n 0 10.1n 100u)
IT2 0 vbg2 pwl(0 0 110n 0 110.1n 100u)

.control
set num_threads=1
echo "# bias sink bench: schematic ewa_bias on the core's varactor gate feeds, the sink loops on with hold high"

let pm1_worst = 1000
let pm2_worst = 1000
let fc1_worst = 0
let fc2_worst = 0
let op1_worst = 0
let op2_worst = 0
let nop = 0

* one operating point per sink current, in uA, which ends each of its figure names
foreach ia 30 100 300 1000 2000 3000
  alterparam iua=$ia
  reset
  op
  let err1 = 1000*(v(xbias.s1)-v(xbias.ref))
  let err2 = 1000*(v(vbg2)-v(xbias.ref))
  let gate1 = v(xbias.o1)
  let gate2 = v(xbias.o2)
  let hold_v = v(xbias.hold)
  let holdb_v = v(xbias.holdb)
  echo "op_s1_minus_ref_mv_$ia = $&err1"
  echo "op_vbg2_minus_ref_mv_$ia = $&err2"
  echo "op_gate1_v_$ia = $&gate1"
  echo "op_gate2_v_$ia = $&gate2"
  echo "op_hold_v_$ia = $&hold_v"
  echo "op_holdb_v_$ia = $&holdb_v"

  * loop 1, closed and then with its sink gate at AC ground
  alter @is1[acmag]=1
  alter @is2[acmag]=0
  ac dec 20 1k 10G
  set pc1 = $curplot
  alter @cb1[capacitance]=1
  ac dec 20 1k 10G
  set po1 = $curplot
  alter @cb1[capacitance]=1e-18
  * loop 2
  alter @is1[acmag]=0
  alter @is2[acmag]=1
  ac dec 20 1k 10G
  set pc2 = $curplot
  alter @cb2[capacitance]=1
  ac dec 20 1k 10G
  set po2 = $curplot
  alter @cb2[capacitance]=1e-18
  alter @is2[acmag]=0

  let t1 = {$po1}.vbg1/{$pc1}.vbg1 - 1
  let t2 = {$po2}.vbg2/{$pc2}.vbg2 - 1
  let mag1 = abs(t1)
  let mag2 = abs(t2)
  let ph1 = cph(t1)*180/pi
  let ph2 = cph(t2)*180/pi
  let dc1_db = 20*log10(mag1[0])
  let dc2_db = 20*log10(mag2[0])
  echo "loop1_dc_gain_db_$ia = $&dc1_db"
  echo "loop2_dc_gain_db_$ia = $&dc2_db"

  * margin at the first and the last unity crossing, where the loop is negative
  foreach n 1 2
    if $n = 1
      let mag = mag1
      let ph = ph1
      let re0 = real(t1[0])
    else
      let mag = mag2
      let ph = ph2
      let re0 = real(t2[0])
    end
    let magmin = vecmin(mag)
    let magmax = vecmax(mag)
    if (mag[0] > 1) & (magmin < 1) & (re0 > 0)
      meas ac cross_first_hz when mag=1 fall=1
      meas ac phase_first_deg find ph when mag=1 fall=1
      meas ac cross_last_hz when mag=1 fall=last
      meas ac phase_last_deg find ph when mag=1 fall=last
      let pm = 180 + phase_first_deg
      let fc = cross_first_hz
      if phase_last_deg < phase_first_deg
        let pm = 180 + phase_last_deg
        let fc = cross_last_hz
      end
      let fc_mhz = fc/1e6
      if $n = 1
        echo "loop1_pm_deg_$ia = $&pm"
        echo "loop1_crossover_mhz_$ia = $&fc_mhz"
        if pm < pm1_worst
          let pm1_worst = pm
          let fc1_worst = fc_mhz
          let op1_worst = $ia
        end
      else
        echo "loop2_pm_deg_$ia = $&pm"
        echo "loop2_crossover_mhz_$ia = $&fc_mhz"
        if pm < pm2_worst
          let pm2_worst = pm
          let fc2_worst = fc_mhz
          let op2_worst = $ia
        end
      end
    else
      if (magmax < 1) & (re0 > 0)
        echo "loop $n at $ia uA: loop gain below unity at every frequency (largest $&magmax), no crossover"
      else
        echo "loop $n at $ia uA: loop gain not measured (dc $&mag[0], real part $&re0)"
        let nop = nop + 1
      end
    end
  end
end

* worst margins, only when every loop gain was read
if (nop = 0) & (pm1_worst < 999)
  echo "pm1_deg = $&pm1_worst"
  echo "crossover1_mhz = $&fc1_worst"
  echo "worst1_ua = $&op1_worst"
end
if (nop = 0) & (pm2_worst < 999)
  echo "pm2_deg = $&pm2_worst"
  echo "crossover2_mhz = $&fc2_worst"
  echo "worst2_ua = $&op2_worst"
end

* step response at 1 mA
alterparam iua=1000
reset
tran 10p 210n 0 20p
* Ringing is how far a tap swings back past its new value after the peak, and what is left
* is its peak-to-peak 70 to 90 ns after the step, both in percent of the peak's excursion.
meas tran v1_end avg v(vbg1) from=90n to=100n
meas tran v1_peak max v(vbg1) from=10n to=100n
let v1_near = v1_end + 0.9*(v1_peak - v1_end)
meas tran t1_peak when v(vbg1)=$&v1_near rise=1 from=10n
meas tran v1_low min v(vbg1) from=$&t1_peak to=100n
meas tran v1_pp pp v(vbg1) from=80n to=100n
meas tran v2_end avg v(vbg2) from=190n to=200n
meas tran v2_peak max v(vbg2) from=110n to=200n
let v2_near = v2_end + 0.9*(v2_peak - v2_end)
meas tran t2_peak when v(vbg2)=$&v2_near rise=1 from=110n
meas tran v2_low min v(vbg2) from=$&t2_peak to=200n
meas tran v2_pp pp v(vbg2) from=180n to=200n
let ring1_pct = 100*(v1_end - v1_low)/(v1_peak - v1_end)
let ring2_pct = 100*(v2_end - v2_low)/(v2_peak - v2_end)
let left1_pct = 100*v1_pp/(v1_peak - v1_end)
let left2_pct = 100*v2_pp/(v2_peak - v2_end)
echo "step1_ring_pct = $&ring1_pct"
echo "step2_ring_pct = $&ring2_pct"
echo "step1_left_pct = $&left1_pct"
echo "step2_left_pct = $&left2_pct"
.endc
.end
