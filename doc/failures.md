# Design failures

Each entry is a failure met while designing, with its cause and the fix. Every figure is an ngspice result with the kit's models, from the schematic unless the entry says the extracted core; the entries of the drawn core, the layout and the later bench fixes name their runs. Where a bench is named, the figure is from that sign-off bench; the others come from one-off scratch decks run while designing, which are not kept.

## VCO and tank

**Varactor bank with nf = 464 lost the tank's Q.** A single 2320/0.25 um pfet_01v8 with nf = 464 showed a branch Q near 4 when depleted, and the tank Rp at vtune = 0 fell to about 220 ohm. The same area as 464 separate 5/0.25 fingers (m with mult) gives Q above 120. The kit model treats the many-finger device badly in depletion, so the banks are now written as repeated fingers.

**Tuning range sat too high.** The first tank tuned 2.28 to 3.18 GHz at typical, because the series MIM and varactor gave too little fixed capacitance. A fixed 19 x 19 um MIM per side and a smaller varactor bank (300 fingers, 2 x 26 x 26 um MIM per bank and side) brought the free-running range to 2.09 to 2.74 GHz at typical, 2.02 to 2.66 GHz at slow and 2.17 to 2.82 GHz at fast (tuning bench).

**Varactor gate feed too slow.** The plan's 1 Mohm feed leaves the varactor gates off bias for microseconds after a supply or tuning step. We use 1.2 kohm (res_high_po 1.41 x 4 um), which settles the gate node in about 6 ns and costs under 15% of tank loss. Its FM noise is larger, and the phase-noise bench shows it.

**Start-up margin only 2.02 at slow.** With a 40/0.15 pair on a 2.6 mA tail the margin met its limit with nothing to spare at the bottom of the tuning range (2.02 GHz at slow), where the loaded tank falls to about 326 ohm (startup bench). The pair went to 56/0.15 and the tail to 3.0 mA (1:30), which gives 2.46.

**Startup bench read the tank as twice as lossy as it is.** The first bench took the loaded-tank conductance as the running core's AC conductance plus the DC negative conductance. The pair's negative conductance at 2.6 GHz is smaller than at DC, so G came out near 4 mS. The bench now measures the tank on a copy of the VCO with its tail off.

**Start-up margin under 2 at the hot crossings.** Heat lowers the 56/0.15 pair's gm and the tank's Rp together, so gm Rp / 2 fell to 1.873 to 1.953 at the three hot crossings (startup bench, schematic VCO, make crossings of commit 7c1210f). The pair is now 72/0.15, which gives 2.069 to 2.185 there (make crossings of commit 3771b47) and keeps the swing, and so the model's agreement, where it was (design review, row 31).

**Bank A's gate oxide above its rating at fast.** Bank A's gate feeds go to vss while its source and drain follow the tuning input. With the tuning input at the supply the oxide holds the whole supply plus the gate swing that the tank couples through the MIM, 2.147 V peak at fast and 2.151 V at fast, -40 C, against the 1.98 V rating (stress bench on the schematic VCO with ewa_vco_wiring, `signoff sim signoff/eiswave.toml stress --corner fast --at temp=85` and `--at temp=-40` of commit d01d4e1). Every other device class peaks at 1.54 V or less. With the gate on vss the DC part alone is the supply, so no MIM size can meet the rating, and the fix has to be a gate bias. Three were tried, and each moved bank A's C-V step up into the receiver band:

| attempt | change | stress peak | what it cost |
|---|---|---|---|
| G1 | gate feeds on vbg0, the divider's 1/8 tap (0.25 V at fast) | 1.900 / 1.904 V | peak Kvco at slow, 85 C from 0.400 to 0.527 GHz/V, phase_noise -112.63 dBc/Hz, f_low at ss with low passives 2.3652 GHz, and model_agreement 7.92 deg at tt (`signoff sim` of commit f2a8902, whose model bench still compared from 37 degrees) |
| G2 | G1 with bank A's MIMs at 22.5 um to win f_low back | 1.902 / 1.906 V | phase_noise -112.59 dBc/Hz at a peak Kvco of 0.530 GHz/V, f_low at ss with low passives 2.3580 GHz; in the whole sign-off the model lost lock at +-22.70 MHz, where the core held, and read 6.41 deg on the step before, so model_agreement failed (`.ci/run` on a clean clone of commit 4d22b8e) |
| G3 | G2 with vbg0 at the 1/4 tap | 1.655 / 1.659 V | phase_noise -111.25 dBc/Hz against at most -112, at a peak Kvco of 0.66 GHz/V, and model_agreement 22.0 deg (`signoff sim` of commit 20dba8e with the tap moved) |

The stress peaks are at fast, 85 C and -40 C, with the tuning input at the supply. With G2 the core's coupling rate at tt rose from 29.84 to 30.27 MHz while the model's coupler and tank barely moved (908 to 909 ohm, 2.93 to 2.94 mS), which fits the model's phases running further ahead of the core's, 5.8% at the first step against 4.6%, until its middle link loses lock first. The gate feeds went back to vss, and device_stress stays on the pending list with its figure.

**Bottom of the band above 2.30 GHz at ff, 1.62 V, -40 C.** With the tuning input at the supply, bank B's gates on vbg1 see 5/8 of the supply across the oxide and bank C's gates on vbg2 only 3/8 of it, 0.61 V at 1.62 V. Cold raises the varactor threshold, so bank C and part of bank B are still short of inversion at the top of the tuning range, and the fast corner's low MIM capacitance raises the whole band on top of that. The tuning bench reads 2.3245 GHz there against at most 2.30 (extracted core, `signoff sim signoff/eiswave.toml tuning --corner fast` of commit 8e521a2, and make crossings of commit f531cdf). The crossings run had taken ff cold only at 1.98 V and ff at 1.62 V only hot, so the case was never simulated. It is now the project's row tuning_low_fast_cold. Three attempts changed ewa_bias alone, each in a development copy of commit 8e521a2 with `signoff sim` of the benches named:

| attempt | change | tuning_low_fast_cold | what it cost |
|---|---|---|---|
| A1 | vbg1 at 1/3 and vbg2 at 1/2 of the supply, from a divider of the same 300 ohm units at 3 mA | 2.2821 GHz, met | phase_noise -113.40 dBc/Hz at a peak Kvco of 0.471 GHz/V, spans 54.24 / 57.90 / 52.47 deg and spreads 2.29 / 4.44 / 2.25 deg at tt / slow / fast (nominal runs), lock time 90 / 95 / 90 ns, power 44.77 mW, device stress 2.1495 V, but model_agreement 5.404 deg against at most 5 |
| A2 | behavioural taps at k vdd less the Vsg of a pfet_01v8 5/0.15 diode at 0.5 uA, with k chosen so that both taps keep their values at ss, 1.62 V, 85 C and fall about 0.3 V by -40 C, to see whether taps that follow the varactor threshold keep the other rows before building them | 2.282 GHz on one schematic VCO with ewa_vco_wiring in a scratch deck | model_agreement 5.507 deg; at fast the taps rose 0.25 V, the tuning curve flattened mid-band and the phase bench stopped with 2.400 GHz below its tuned range (2.4173 to 2.5527 GHz); peak Kvco at slow 0.66 GHz/V |
| A3 | vbg1 at 17/50 and vbg2 at 13/25 of the supply, from a divider at 4.1 mA, with a quiet copy of it giving each power-up sink its own reference | 2.2892 GHz, met | phase_noise -113.47 dBc/Hz at 0.458 GHz/V, bias_sink 79.0 / 50.9 deg, bias_startup 29.51 ns at slow, but model_agreement 5.194 deg; phase, array and stress benches not run |

A1 and A3 meet the row and keep phase_noise, and all three lose model_agreement. Its largest difference lies on the core's last locked step, 0.75 of the coupling rate, where the model's middle phase runs ahead of the core's (design review, row 29), and it moves by up to a degree for tens of mV on the taps at tt. With ideal tap sources in place of the divider, twelve tap pairs from 0.28 to 0.375 of the supply on vbg1 and 0.47 to 0.5625 on vbg2 read 4.38 to 6.32 deg, or the model lost lock before the core (five pairs). The four pairs under 5 deg met this row by 0.4 to 10.6 MHz, and A3 builds the one with the widest margin, which read 4.68 deg with ideal taps and 5.19 deg on the divider. The taps stay at 3/8 and 5/8, and the row stands on the pending list with its figure.

## Coupling

**Couplers pull about half as hard as their DC resistance says.** With 0.35 V of common swing on both terminals, a coupler at 0.3 to 0.5 V of overdrive is nearly off at the negative peaks. A 6.4/0.15 segment at 1 kohm DC gave a coupling rate of about 12 MHz against 23 MHz planned. The coarse segment was widened to 10/0.15 (fine 16/0.15), the replica reference set to 1.0 kohm, and the phase bench measures the coupling rate instead of assuming it.

**Steps of 50 and 60 ns never counted as locked.** The slowest mode of the four-VCO chain decays with about 12 ns a neper at typical, and slower near the lock edge, so 50 to 60 ns after a step the four frequencies still differed by 0.1 to 0.4 MHz over the last 20 ns. The span at typical then read 41.6 to 42.9 degrees. Steps are now 100 ns, and the span reads 51.1 degrees (phase bench).

**The LO search missed by 10 to 17 MHz.** The common-tuning staircase has 25 ns steps 0.1 V apart, too coarse and too short to give the LO directly. The trim run now measures the frequency at the found tuning and shifts each LO's curve by the error.

**Spread of 12.6 degrees at slow, at the 2.4835 GHz LO.** The phase bench first detuned the ends by equal and opposite voltages. There the C-V bends sharply, so VCO 4 moved further than VCO 1, and the common shift looked to the chain like an inner offset that the trim at zero detuning cannot see. The bench now detunes the ends by equal and opposite frequencies, read from a cubic fit of the measured tuning curve (phase bench). The spread there fell to 6.4 degrees, which still misses the limit.

**A trim at zero phase left the ends pulling apart at 45 degrees.** The inner input was trimmed once, at zero phase and at 2.400 GHz, and used for both LOs. On the extracted core the error (phi12 - phi34) / 2 then grew with the phase to 1.6 degrees at tt and 2.2 degrees at slow, 2.4835 GHz, by 45 degrees, with the same sign in both senses. That is an inner offset the zero-phase trim cannot see: the end and inner VCOs carry different coupler loading once the couplers pass current. It made most of the spread (5.44 degrees at slow, 3.18 at tt; phase bench on the extracted core, make signoff of commit f08543e). The bench now trims each LO at 0.69 of the coupling rate, 40 to 47 degrees, from the mean of the two senses, and the spread fell to 2.19 at slow and 1.84 at tt (make signoff of commit 0ecc226).

**Lock is lost near 55 degrees, not 90.** We first read this as the couplers saturating, because the voltage across a coupler approaches its overdrive at large phase. The model says otherwise (make span-attempts, results/span_attempts.csv): with a coupler that stays linear at the same DC resistance the model's chain locks only 1.7 degrees further, while a pair with twice the small-signal conductance at the same amplitude locks 13 degrees further. The couplers load each tank by (1 - cos phase) / R, the inner VCOs carry two of them, and as their amplitude falls against the ends the middle phase runs ahead (sin phi23 is about the end-to-inner amplitude ratio times sin phi12) until the middle link loses lock first. A stiffer amplitude costs pair current that the power row does not leave, so the stretch span stays open.

## Bias

**vbg from a mirrored sink was noisy.** The first gate bias hung vbg1 from a pfet diode on a mirrored nfet sink, which gave 30 to 42 nV/rtHz on vbg1 at 1 MHz. Moving the diode onto a res_high_po string brought that to 3.5 to 4.8 nV/rtHz, but vbg2 then tracked the supply only weakly (0.030 V at slow, 1.62 V and 0.068 V at fast, 1.98 V). Both went when the varactors became three sub-banks. ewa_bias now sets the gate biases with a 3:2:3 divider of 300 ohm units from vdd, which puts vbg1 at 3/8 and vbg2 at 5/8 of the supply, so both follow it. The divider carries 2.25 mA to keep both taps near 200 ohm, and their noise is 2.08 and 2.39 nV/rtHz at 1 MHz at the slow corner and 85 C (phase_noise bench on the schematic VCO, make sweep-phase-noise of commit ee931ba).

**Array bench never locked at 24 mV of end detuning.** At the steering centre of that time (1.1 V) the tuning slope was near 1 GHz/V, so 24 mV put the array at 64 degrees, at its lock edge, and the last window was not locked. The bench then detuned by 17 mV, about 34 degrees at typical and 50 at slow. It now finds the common tuning for 2.44 GHz at each corner, probes the coupling and aims two steps at 45 degrees (Design review, row 16).

**vbg took 200 ns to recover from the supply ramp.** The ramp lifts every varactor gate through its MIMs, and about 65 pC came back through the gate feeds into vbg1 and vbg2. The pfet diode of the string bias could not sink it, so the string alone took about 200 ns, and the whole array drifted by 100 MHz meanwhile (array bench, lock time 220 ns at typical). The string was then run at about 1 mA, and a flipped voltage follower held vbg1 on a copy of the string for 20 to 40 ns after a fast ramp and then switched off. vbg settled within 2 mV about 50 ns after the ramp, and the lock time at typical was 145 ns. On the way there, a plain ramp-driven pull-down released at a time that moved with the RC corner, the first follower sensed vbg1 itself and cut off while vbg1 was lifted, and its release put a -60 mV spike on vbg1. The copy string, its own diode and an ordered release fixed each. At slow, 1.62 V, 85 C, which is not a sign-off corner, vbg2 still took 55 ns.

The string, its diode and the follower were replaced together with the 3:2:3 divider of the first entry. While hold is high after a fast ramp, an OTA now drives an nfet power-up sink on each of vbg1 and vbg2 until the tap sits on a quiet copy of the divider, and then the OTAs and sinks are off and carry no current. With the Miller capacitors that made those loops stable (see Model) the taps come within 2 mV of their final value when hold falls, at 47 / 60 / 42 ns at tt / slow / fast (schematic ewa_bias on the extracted core, signoff sim of commit 837022d). The array then locks in 90 / 95 / 90 ns (extracted core, `.ci/run` on a clean clone of commit ecc567e).

**Mirror outputs moved 3.8% over the supply.** The plain nfet mirror's drain follows vdd. An nfet cascode with its own resistor-fed bias brought this to 0.3%, and the reference unit got its own cascode so both units see the same drain voltage.

**Supply ramp stalled the transient.** With the cascoded reference, iref had no path to vss until the cascode bias came up, and the bench source drove iref far above the supply. A minimum-size nfet from iref to the reference unit's drain gives it a path at power-up only.

**Mismatch of the bias outputs was 5.7%.** m = 10 without mult = 10 made the kit's mismatch term use one unit's area. Every repeated device now sets both.

**Bias outputs stayed at zero for 30 ns after the supply ramp.** The ramp lifts vpg and vpc to near vdd, and 100 uA into about 6.5 pF of mirror gates took tens of nanoseconds to pull them down, so the outputs were up only at 65 to 70 ns (bias_startup bench, tt, first-cut cells). A self-releasing kick now pulls vpg and vpc down until a four-unit copy of the bank beats a 5 uA sink, the pfet reference runs at 200 uA and the vpc bias at eight times its old current. Every output is within 2% by 22.6 / 25.9 / 21.8 ns at tt / slow / fast.

**The first kick overshot to 1.6 to 2.4 times the final current.** Its release detector fired about 1 ns late while vpg fell at 0.15 V/ns. Releasing at 12.5% of the copy's final current brings the overshoot to 1.1 to 1.35 times, for about 5 ns.

**vnc came up slowly at slow, and a stiffer feed hurt the supply rejection.** With the larger cascodes vnc had a 45 ns time constant, and a 20 kohm feed into a 4/2.2 diode raised the mirror's supply sensitivity to 0.52% at slow. A 2/2.2 diode on the 20 kohm feed puts vnc near 1.07 V and keeps the sensitivity at 0.37% (slow) against 0.38% before.

## Replica

**Cascode bias diodes too weak, folded branch starved, mirror in triode.** Each cost gain or phase margin at the slow corner and was fixed by resizing the bias diodes and the pfet source ratio.

**OTA offset against a 21 mV leg drop.** The first OTA gave 14% sigma of Rc/Rref. Larger input pair, sources, mirror and sinks bring it to 2.4% at typical.

**vcg took 190 to 260 ns to settle after a supply ramp.** The tail drained the folding nodes before the pfet sources were on, and the loop crossover was only 3 to 9 MHz. The tail is now fed from the pfet bias, most of the OTA current comes from a degenerated copy of the segment so the crossover tracks the corner, and a self-releasing start-up kick pulls the pfet bias down at power-up. vcg now settles within 2% in 24 to 45 ns. For about 5 ns at power-up the block draws up to 1.6 mA.

**The replica released its kick before irep arrived.** Its ready sink is off without ibias, so vbcp floated up and vcg swung by 0.15 V and took 67 to 70 ns to settle at slow. vbcp is now fed from vbcn, and the kick pre-charges ibias, which carries 2 pF of sink gates and had made the leg currents lag irep by 10 ns. The mirror-gate tie then overdrove the mirror and left vcg 29% low at release, so it was removed and the mirror resized to 14/1.4. A slow tail of vbp (17 to 20 ns) went with a 50/2 diode, and a 12 x 12 um compensation MIM raises the crossover from 10.6 to 18.6 MHz to 15 to 28 MHz. vcg is now within 2% by 25.9 / 29.9 / 26.9 ns (bias_startup bench) with 62 to 83 degrees of phase margin (replica bench).

## Buffer

**Input capacitance first read at half its value.** The AC source amplitude was left out of C = Im(I) / (w V). The follower loads each tank side with 12 to 13.5 fF.

## Benches

**The phase bench could not show a span past its last step.** Its staircase stopped at 0.78 of the probed coupling rate, so at slow, 2.4835 GHz, every step was still locked at 47 to 56 degrees and the span was the phase of the last step, not how far the array steers. The staircase now goes on over a coarse grid until its first unlocked step or 60 degrees. Because a run is only worth its steps up to there, the bench drives ngspice's shared library, stops at every step edge and ends the run once a step is unlocked, has reached 60 degrees or, for a mismatch sample, has reached 45 degrees.

**The array bench's search steps failed the 0.1 MHz rule after 100 ns near 45 degrees.** The chain's slowest mode takes 18 to 20 ns a neper there at tt. The search steps only need a steady phase, so they use 0.5 MHz; the lock rule of the lock time is unchanged.

**One aim step landed 2 degrees low at slow.** The sine law from a small-phase probe to 45 degrees does not hold with saturating couplers. A second aim step 10% lower lets the bench interpolate between the two nearest.

**The array bench's LO search lay below the new tuning curve.** The three staggered sub-banks and the smaller fixed MIMs moved 2.44 GHz from near 1.0 V to 1.22 to 1.26 V at the three corners, and to between 1.0 and 1.6 V at the crossings, while the search staircase stopped at 1.2 V. Every array row then failed with no value (sign-off run of commit f08543e). The search now runs from 0.9 V up to the supply, with its probe at 1.3 V.

**The wider pair put 2.44 GHz below the array bench's search at one crossing.** At ff, 1.98 V, 85 C with resistors and capacitors high, the 72/0.15 pair's capacitance lowered the locked array to 2.4361 GHz at 0.9 V, the bottom of the search staircase, and the array bench stopped with no value (make crossings of commit ecc567e). Where the LO lies above the staircase's top frequency, the bench now adds a second staircase from 0.5 to 0.8 V, which never runs at the three corners.

**Side-by-side staircases in every phase run made the sign-off slower.** The nominal phase runs set the sign-off's wall time, so each run was given its four staircases in processes of their own. With the ten samples doing the same, some 32 ngspice processes shared 8 cores, each nominal run got no larger share, and the CPU time grew: a tt run with two samples took 35.5 CPU minutes against 31.7 with the samples one staircase at a time, and CI on a clean clone took 34.6 minutes (commit 9624680). Only the nominal runs now run side by side.

**Real inductors in the bias start-up deck started the tanks from numerical noise near 75 ns.** That deck only judges the bias, so its inductors are their 1.92 ohm DC resistance.

**The upper LO's staircases ran two steps longer.** The phase bench probed the coupling rate at 2.400 GHz only and steered both LOs in shares of it, but the same end detuning gives about 6 degrees less phase at 2.4835 GHz, so every staircase there, a mismatch sample's too, needed five steps instead of three to reach 45 degrees. Each LO now has its own probe, 30.91 and 33.75 MHz at tt with the 120 uA tails of that commit, and both reach 45 degrees at the third step (`signoff sim signoff/eiswave.toml phase --corner tt --samples 0` of commit 1b21fb3, extracted core; 29.83 and 32.62 MHz in the clean-clone run of commit ee931ba). The probe of the upper LO and the steered trims of the two LOs run side by side, so the calibration that every tt sample waits for is shorter too.

**Two staircases at a time and two more cores made the sign-off slower.** The mismatch samples hold a core of the sign-off command's while they wait for the nominal calibration, and the nominal runs were taken to be the long pole, so one run gave the whole-circuit configuration 10 cores of the machine's 8 and ran each nominal run's staircases two at a time. `.ci/run` on a clean clone then took 45.3 minutes and 285 CPU minutes (commit ecc567e), against 37.8 minutes and 231 CPU minutes with 8 cores and four at a time (commit 1b21fb3). Seven samples started together, and 13 ngspice processes on 8 cores ran each 3.7 times slower than one alone. Eight copies of one 20 ns transient of the whole array (the phase bench's steering deck with its extracted core, `ngspice -b` under time(1) in a scratch folder, a one-off timing that no make target repeats), side by side on an idle machine, each took 1.67 times the CPU time of a single copy, so the machine gives less than five cores' worth of ngspice when every core is busy. Both settings went back.

**Three recorders could not run.** sweeps/record_lock.py, record_phase_noise.py and record_tuning.py still imported commit() from record_mismatch.py after commit 385d465 had moved it to eiswave.record, so `make datasheet-data` would have stopped with an ImportError before writing its tables. The tables then in results/ were recorded at commit 6d93c51, before the move. The recorders now call record.git_commit() and share one CSV writer.

**The spread from 12 degrees nearly fills its limit at slow.** Read from about 37 degrees, as the staircase started before, the spread at slow was 2.61 degrees. With the nominal staircase now starting at 0.20 of the coupling rate it reads 4.74 degrees at slow, 2.4835 GHz, on the first step (9.46, 11.39 and 14.19 degrees), against at most 5 (`signoff sim signoff/eiswave.toml phase --corner slow --samples 0`, extracted core, in a development copy of this change with the calibration of 1.7 us). The trim made near 47 degrees leaves (phi12 - phi34) / 2 at -2.4 degrees near 11 degrees there, because the zero-phase trim (+4.5 mV) and the steered one (-2.0 mV) lie 6.5 mV apart at 0.54 deg/mV. A trim at 0.45 of the coupling rate (27 degrees), which splits that error between the two ends of the span, made it worse: 5.12 degrees at slow, 2.4835 GHz, now on the steps past 45 degrees, against 2.92 / 1.91 degrees at fast / tt (same run at the three corners). The trim stays at 0.69.

**Shorter probe steps moved the coupling rate.** A cheaper calibration with 90 and 70 ns in place of 100 and 100 ns in the two probe runs moved the coupling rate at slow from 28.74 to 28.88 MHz, which moves every step of the staircase with it, and the last locked step of the negative sense at 2.400 GHz fell from -57.84 to -53.54 degrees. The probe runs stay at 100 ns. With the probes unchanged, a search of eight levels from 0.8 V (ten from 0.6 V before) and steered-trim steps of 120 and 80 ns (150 and 100 ns before) gave the same figures within 0.03 degrees at tt and slow (span 54.46 / 57.50 against 54.47 / 57.50 degrees, spread 2.747 / 4.721 against 2.772 / 4.74 degrees), and one steered run a LO in place of one a sense gave them within another 0.03 degrees (54.45 / 57.50 and 2.732 / 4.691 degrees), because the two senses' errors differed by at most 0.034 degrees. All are `signoff sim signoff/eiswave.toml phase --corner tt,slow --samples 0` in development copies of this change, extracted core. The calibration simulates 1.06 us of the whole array in place of 1.9 us.
**The stress bench's tables were not written.** The deck first wrote them as `stress_$tf.txt`, and ngspice read `tf.txt` as the name of the variable, so both runs stopped with an error. The tables are now named `stress_$tf`, as in the startup bench.

## Layout and extraction

**Metal and well rules of the first drawing.** Magic's full rules flagged the m1 sheet that joined source and drain across whole varactor rows (met1.3b, wide metal), fingers more than 15 um from an n-tap (LU.3), via4 painted over the MIM subcell, tank pads below the met5 minimum area, and two fixed-capacitor plate strips too close on the axis (met4.2). Per-finger bridges with short links, an n-tap column every 25 fingers, via4 moved into the MIM cell, larger pads and one joined strip cleared each.

**The varactor gate nodes picked up 198 fF to vtune.** Long source and drain straps beside the gate buses coupled each sub-bank side to vtune. Shorter straps and narrower buses bring it to 132 fF, and moving the tank lines 2 um apart cut tp to tn from 36 to 26 fF.

**The drawn core tunes about 240 MHz lower at the top of the band.** The extraction adds about 0.4 pF to each tank node (247 fF to the two varactor gate nodes of its side, 50 to 80 fF to vss, 26 fF between tp and tn) and about 0.35 pF to each varactor gate node. Most of it comes with the devices: about 0.19 fF of poly-to-contact coupling a finger and about 60 fF of plate fringe on every 26 x 26 um MIM. The first-cut schematic had 46 MHz of margin at the top at slow, so the extracted core reads 2.4865 / 2.4213 / 2.5519 GHz at tt / slow / fast against 2.60 (ewa_core configuration, tuning bench). The banks and the fixed capacitance are resized with the layout's capacitance in the budget.

**ext2spice counted the end dummies' diffusion twice.** Left to itself, ext2spice gives a node's whole diffusion area to one device, and where a device has source and drain on one node (the end dummies) it counted that diffusion again, about 11 um2 of extra p junction on each end tank against the layout's 15.08 um2. The end VCOs then ran about 7 MHz low, the inner trim read +7.7 mV against -0.3 mV on the schematic, and the extracted spread at tt read 6.15 degrees. With junctions distributed over the devices (ext2spice -d) the trim reads +0.9 mV and the spread 3.62 degrees (phase bench at tt on a scratch build of the extracted core with 12 x 12 um fixed MIMs).

**Tank straps of neighbouring sub-banks ran closer than the m5 spacing.** With three sub-banks, each bank's MIM columns have their own pitch (22, 25.25 and 25.7 um MIMs), so the m5 straps that rise from a lower bank's MIMs past the banks above ran 1.355 um from theirs, against 1.6 um. DRC of the first three-bank drawing flagged 40 places (KLayout) and 136 (Magic) (signoff run signoff/ewa_core.toml --only drc at commit d2a0b96). The straps all carry the tank node of their side, so each such gap is filled with m5 where both straps run, and DRC is clean in both decks.

## Model

**A .dc sweep of the extracted core took minutes.** The model bench's first tank-port sweep (321 points of differential voltage across all four tanks, core, bias and replica) fell back to dynamic gmin stepping at every point and took 2 minutes 16 seconds, and each coupler sweep a minute (dev run of benches/model.py on the netlist of the sign-off run of commit 0ecc226). The sweeps now run as transient ramps of 400 ns, which take 2 to 4 seconds. The tank port is ramped up and down and the two are averaged, so the tanks' capacitive current cancels; both coupler ramps rise, so it cancels in their difference.

**The second coupler ramp started before vcg had settled.** The fast return of the tank nodes between the two coupler ramps kicked vcg through the couplers' gate capacitance, and the replica loop took some 50 ns to pull it back, so the conductance read -0.59 mS at 1.0 V. The return now takes 40 ns and is followed by a 100 ns wait.

**ngspice stopped on a staircase edge in the model decks.** At the transistor decks' largest step of 16 ps the model array stopped at 220 ns with 'timestep too small' (2e-23 s left to the breakpoint), with and without couplers, and with the inductors written either as internal current nodes or as voltage contributions. At 10 ps and 5 ps it ran. The model decks use 5 ps, which costs seconds.

**Three ways of driving the model against the core.** The model bench compares the adjacent phases of the extracted core and of the model at tt, 2.400 GHz, on the phase bench's staircase of end detuning (dev runs on the sign-off netlist of commit 0ecc226, both senses, the core's staircases the same in all three):

| drive of the model | C(vt) fit | largest phase difference |
|---|---|---|
| the core's tuning voltages, inner input untrimmed | 5 nearest levels, least squares | 3.78 deg |
| ends set by the model's own C(vt) to exactly the nominal detunings about its inner VCOs | 5 nearest levels | 7.60 deg |
| the core's tuning voltages, inner trim included | cubic through the 4 nearest levels | 4.81 deg |

The first figure was partly luck: the least-squares C(vt) put the model's inner VCOs about 1 MHz off the ends' mean, which happened to cancel the model's own middle-phase excess. The second takes the fit error out, and the model then runs 3 to 8 degrees ahead of the core and loses lock one step earlier. The bench keeps the third, which gives the model exactly the inputs the core gets: 4.82 degrees in the sign-off command's run. In every case the model's middle phase (phi23) runs ahead of the core's by up to 5 degrees near the lock edge, while the end-to-inner amplitude ratio agrees (1.052 in the model, 1.053 in the core at 45 degrees).

**Text records of the noise runs were too large.** The first model noise run wrote 282 MB of wrdata table for each of its two 6.2 us records, because every 10 ps trrandom step is a breakpoint and the run took 2 ps steps. The noise source now holds each value for 20 ps (sinc^2 at 2.44 GHz is 0.992, which sets its sigma), the record is 4.2 us and it is written in ngspice's binary form (42 MB); the bench takes about a minute.

**The model bench made its own calibration.** The phase bench's calibration key hashed the cells file whole, and each bench's cells open with a comment naming the bench, so in the clean-clone run of commit 684fba9 the model bench spent about 5 CPU minutes calibrating again. The key now leaves out comment lines, and the model bench also reads the phase bench's two first-LO staircases, which run on exactly its voltages.

**The power-up sinks oscillated.** Each sink's OTA drove only the sink's gate, so the loops crossed over at 340 to 540 MHz among the mirror poles, with phase margins of -9.6 to 19 degrees (bias_sink bench, commit 53b1a0f), and a load step grew into a sustained oscillation. bias_startup never showed it because its row does not look at vbg1 or vbg2. A 0.1 pF MIM from each tap to its sink gate gives 50 to 76 degrees (commit 837022d).

**Fast steps read the lock edge short.** In the sweep bench the phase bench's 1 ns tuning steps threw the model out of lock about 5% below the edge that slow steps find, and the core once lost lock after a 1 ns step to 22.87 MHz where ramped steps held 22.18 MHz. A bisection that jumps onto each detuning did the same (21.68 against 22.87 MHz). The sweep ramps every step over 50 ns and finds the edge with a fine staircase. The phase bench still uses 1 ns steps, so its span may read somewhat short.

**The locked tuning curve did not lock in 50 ns steps.** Above 1.3 V the four outputs still differed by 0.1 to 0.2 MHz after 50 ns, so make datasheet-data failed on its first run. Its steps are 100 ns, as in the phase bench.

**Mismatch samples ran past the phase bench's time-out.** In the clean-clone run of commit d7bfbf6 five of the ten samples, which share the cores with the three nominal runs' side-by-side staircases, ran past 25 minutes; the same staircases took about 2.8 times as long as in the run of commit 0ecc226. The time-out is now 45 minutes (commit 8c54be5).

## Tried and taken back

**120 uA tail references broke the model's agreement.** They met the start-up margin at every hot crossing (doc/crossings.md, attempt S1), and the whole sign-off with them (`.ci/run` on a clean clone of commit 1b21fb3) met every row but model_agreement, which read 5.809 degrees against at most 5. The larger swing (0.78 V in the model against 0.65 V) let the model's middle phase run further ahead of the core's, 3.3 degrees at the first step and 5.8 degrees at the core's last locked step, where the model had lost lock, and model_array_noise fell from 6.2 to 5.1 dB. The tails went back to 100 uA and the pair was widened instead (attempt S2), which leaves the swing where it was.

**A 5% larger inner tail made the spread worse.** The phase bench prints an end-to-inner amplitude ratio of about 1.07 near 45 degrees, so we tried 105 uA on ivco2 and ivco3 (a half unit each in ewa_bias). At slow the spread at 2.400 GHz went from 3.6 to 7.3 degrees: the middle phase was already the smallest of the three, and the stronger inner VCOs pulled it further down. The ratio stays at 1.0 and the half units were removed.
