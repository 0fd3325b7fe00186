Design review
=============

The plan was reviewed before design by readers who had only the requirements and the plan, and a second set of cases came from a later reading of the plan. Each row gives the failing case, its severity, what the design does about it and the test or run that covers it. Rows 1 to 10 are from the first review, rows 11 to 14 from the second, rows 15 to 25 from the review of the first cut and of the plan for the corners and the drawn core, row 26 from the extracted core's sign-off runs, rows 27 to 29 from building the model, row 30 from the loop-gain bench of the bias block's power-up sinks, row 31 from the crossings of the specification's ranges, rows 32 to 38 from the review of the drawn core and the model at commit f5d4c03, and row 39 from a crossing found later. Figures in rows 1 to 14 are schematic results from the sign-off run of commit 1d68465, except where a row names a later run; rows 15 on name their own source, by the bench the last column names.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One 6/0.15 um coupler cannot reach the fine resistance at slow and cold, so the OTA rails and the replica loop loses its gain.
     - high
     - Two segments per side: a coarse 10/0.15 on vcg, regulated by the replica, and a fine 16/0.15 on vcgf that the range pin switches between vcg and vdd. The slope ratio is set by geometry.
     - replica bench at every corner (vcg printed), range bench
   * - 2
     - A five-transistor OTA with inputs near vdd cannot pull vcg below about 0.8 V.
     - high
     - NMOS-input folded-cascode OTA. vcg is 0.41 V at slow and 0.99 V at fast.
     - replica bench
   * - 3
     - A lock rule that asks the phases to stay still can never hold during a ramp of end detuning, and dropping it passes any array.
     - high
     - End detuning moves in 100 ns steps. A step counts when the four period-averaged frequencies agree within 0.1 MHz over its last 20 ns and no adjacent phase walks more than 20 degrees. The span is the last counted step, and a sense with no counted step fails the bench.
     - tests of eiswave.measure (slipping record, staircase), phase bench
   * - 4
     - A fixed 0.4 V varactor gate bias puts the C-V edge near 1.5 V at slow and cold, so the low end of the band is lost.
     - high
     - The varactors are three sub-banks with their gates on vss, vbg1 and vbg2 (row 18). A 3:2:3 divider of 300 ohm units from vdd puts vbg1 at 3/8 and vbg2 at 5/8 of the supply, so the C-V steps follow the supply. The divider carries 2.25 mA to keep both taps near 200 ohm, and the power-up sinks pull the taps back down after the supply ramp (rows 11 and 30). With every tuning input at the supply and at 0 V, all four VCOs of the extracted core cover 2.229 to 2.682 GHz at tt, 2.266 to 2.642 GHz at slow and 2.234 to 2.714 GHz at fast (`.ci/run` on a clean clone of commit ecc567e). At the crossing of ss, 1.62 V and -40 C with resistors and capacitors low the bottom of the band reads 2.3633 GHz against at most 2.30 (extracted core, make crossings of commit 3771b47), and that crossing stays on the pending list.
     - tuning bench at every corner, make crossings
   * - 5
     - The varactor gate-feed resistors frequency-modulate the VCO.
     - medium
     - The feed is 1.2 kohm (see row 11), and the FM terms of the feed, the gate bias and a 300 ohm tuning source are added to the Leeson estimate as bounds.
     - phase_noise bench
   * - 6
     - Coupling loss lowers the inner amplitudes at large phase, which spreads the phases in a way the inner trim cannot remove.
     - high
     - Weak coarse coupling against the tank, and equal tails. The phase bench prints the end-to-inner amplitude ratio near 45 degrees (1.07 on the schematic in the run of commit 1d68465). A 5% larger inner tail made the spread worse, as the design failure notes record. The inner offset that the coupler loading leaves near 45 degrees is taken up by trimming each LO at 0.69 of its own coupling rate, one value per corner and LO (row 26). The spread is met at every corner, 2.73 / 4.69 / 2.47 degrees at tt / slow / fast against at most 5, read from about 11 degrees (extracted core, `.ci/run` on a clean clone of commit 87076b9, row 35; 1.66 / 2.61 / 1.81 degrees from 37 degrees in that of commit ecc567e).
     - phase bench (amplitude_ratio, phase_spread)
   * - 7
     - VCO-to-VCO mismatch can push the worst of ten samples past 8 degrees of spread.
     - medium
     - Mismatch samples keep the nominal trim. Each sample makes that calibration itself on nominal devices (row 32). On the extracted core the worst of ten samples reads 6.57 degrees against at most 8 (`.ci/run` on a clean clone of commit 87076b9; 6.61 degrees in those of commits ecc567e and ee931ba, whose samples read a shared calibration). The single-VCO mismatch run (30 samples of two schematic VCOs with ewa_vco_wiring on one bias block, outside CI) judges the VCO-to-VCO frequency sigma, the sigma of fa - fb, against the plan's target of at most 0.3 MHz. It reads 0.252 MHz, which is 0.178 MHz for one VCO, and the largest AM-to-FM is 14.3 MHz/V (make vco-mismatch on commit f5d4c03 with the bench's difference figure added). results/vco_mismatch.csv holds the samples with the command and commit.
     - phase bench, 10 samples at typical; make vco-mismatch
   * - 8
     - The coupler is partly off at the tank's negative peaks, so a model with its DC resistance errs by several degrees.
     - medium
     - Confirmed on one-off schematic decks while designing, where a 6.4/0.15 coarse segment pulled like about twice its DC resistance (Design failures, Coupling). The coarse segment is now 10/0.15, and the phase bench measures the coupling rate at the tank amplitude. The model (model/ewa_array.va, fitted and run by the model bench) does not use the DC resistance. Its coupler is a triode channel fitted over the tank's own swing (row 27), and at tt the model agrees with the extracted core within 4.62 degrees of adjacent phase against at most 5 (model_agreement, `.ci/run` on a clean clone of commit ecc567e, row 29).
     - phase bench (coupling figure), model bench (model_agreement)
   * - 9
     - The CPU budget left out the extracted core and the planted faults.
     - low
     - The verification page gives the CPU time of one run of every bench, most of them on the extracted core, and the wall time of every CI run, which holds the drawn core's configuration and the planted faults (Verification, CPU and wall time). `.ci/run` on a clean clone of commit ee931ba took 42.6 minutes of wall time and 287 CPU minutes on 8 cores, so the CI's aim of 30 minutes is not met on this machine.
     - CI run
   * - 10
     - At the fast corner the "off" couplers of the tuning bench conduct at the tank peaks through forward body bias.
     - low
     - Accepted. The tuning bench holds vcg and vcgf at vdd. At fast the extracted core reads 2.234 GHz with the tuning at the supply against at most 2.30, 66 MHz of margin, and 2.714 GHz at 0 V against at least 2.60 (`.ci/run` on a clean clone of commit ecc567e).
     - tuning bench
   * - 11
     - With a 1 Mohm gate feed the varactor gates settle in microseconds, so the array locks at the wrong frequency and the phase bench's steps act only partly.
     - high
     - 1.2 kohm feed, about 6 ns. The supply ramp lifts every varactor gate through its MIMs, and the charge comes back through the feeds into the taps of the gate-bias divider (row 4). While hold is high after a fast ramp, an OTA drives an nfet power-up sink on each of vbg1 and vbg2 until the tap sits on a quiet copy of the divider, and then the OTAs and sinks are off and carry no current. Each sink has a 0.1 pF Miller capacitor from its tap to its gate (row 30). The taps come within 2 mV of their final value when hold falls, at 47 / 60 / 42 ns at tt / slow / fast (schematic ewa_bias on the extracted core, signoff sim of commit 837022d, read from the bias_startup record). Lock time also requires the frequency to be within 1 MHz of its final value.
     - array bench, tests of eiswave.measure (common drift)
   * - 12
     - With nominal VCOs on one tuning voltage, the array bench passes even with the couplers off.
     - high
     - The array bench detunes the ends in opposite senses, and lock counts only once every adjacent phase stays within 3 degrees of its final value.
     - array bench
   * - 13
     - The varactor model has no channel resistance, so every bench prints a lossless varactor.
     - medium
     - The fingers are 5/0.15 um, because the shorter channel puts the C-V step lower in vtune, which the slow corner needs. Every bench that simulates a tank places ewa_varloss across it (row 19). That one resistor stands for the channel, L / (12 W mu Cox Vov) at 0.3 V of overdrive, and for the poly gate line of the fingers, which are contacted at both ends. Every finger is taken as inverted at 2.44 GHz, so the loss is a bound.
     - every bench with a tank (ewa_varloss), startup and phase_noise benches
   * - 14
     - Steering judged at a fixed tuning voltage misses the AM-to-FM at the receiver's band edges.
     - medium
     - The phase bench first finds the common tuning for 2.400 GHz and for 2.4835 GHz at each corner, detunes the ends by equal and opposite frequencies from the measured tuning curve, steers at both LOs and reports the worse.
     - phase bench
   * - 15
     - The phase bench's staircase stopped at 0.78 of the probed coupling rate, so the span was the phase of its last step. At slow, 2.4835 GHz, every step was still locked at 47 to 56 degrees, and the 60 degree stretch figure could never be shown. Extending every staircase to the lock edge would cost about 2.8 us a run, because settling grows without bound near the edge.
     - high
     - Past 0.78 the staircase goes on over a coarse grid (0.84 to 1.02) until its first unlocked step or 60 degrees, and the span stays the phase reached while locked. The bench runs ngspice as a shared library and stops a run at the step edge where that is decided. A mismatch sample stops at its first step whose mean phase reaches 45 degrees, which is the last step any row reads. The exact lock edge is left to the lock-range sweep outside CI.
     - phase bench (steps and where each run stopped are printed), phase_span_wide
   * - 16
     - The array bench ran outside the receiver band (2.352 GHz at tt at its fixed 1.1 V) and at a steering that moved with the corner (about 34 degrees at tt and 50 at slow from a fixed 17 mV).
     - medium
     - The array bench is a command bench. At each corner it finds the common tuning for 2.44 GHz, probes the coupling, aims two steps at 45 degrees and interpolates, then runs the whole circuit from the 10 ns supply ramp at that tuning. The lock rule is unchanged.
     - array bench (LO, detuning and phases printed)
   * - 17
     - Bias start-up used a third of the lock budget: the tails reached full current only near 55 ns at tt.
     - medium
     - Self-releasing kicks in the mirror bank and the replica, a stronger pfet reference and cascode bias. The drawn core first added about 0.23 pF of wiring to vcg, much of it coupled to vcgf and vdd, and vcg then settled by 41 to 52 ns. vcg now runs on its own m4 bus with vss shields beside the gate lines. On the extracted core every mirror output is within 2% by 22.6 / 25.9 / 21.8 ns and vcg by 24.8 / 29.5 / 28.6 ns at tt / slow / fast (make signoff of commit 0ecc226), against the project's own row of 30 ns. The array locks 90 / 95 / 90 ns after the start of the ramp at tt / slow / fast (extracted core, `.ci/run` on a clean clone of commit ecc567e).
     - bias_startup bench (row bias_startup_time), array bench
   * - 18
     - Phase noise misses through FM: the two staggered banks leave a peaked C-V, with a Kvco of 0.78 to 1.04 GHz/V at the LO at slow against an average of 0.36 GHz/V, and the range has 140 to 280 MHz of surplus at its low end.
     - high
     - Three sub-banks of 5/0.15 fingers with their gates on vss, 3/8 and 5/8 of the supply (a resistor divider with 200 ohm taps), each with its own MIM ratio, and fixed MIMs sized with the layout's capacitance. With the 72/0.15 pair the peak in-band Kvco is 0.400 GHz/V at slow, 85 C (schematic VCO with ewa_vco_wiring), and the extracted core tunes 2.229 to 2.682, 2.266 to 2.642 and 2.234 to 2.714 GHz at tt, slow and fast. The estimate is -114.05 dBc/Hz. Its Leeson part is -117.2, and the FM terms are -123.2 for the tuning source, -119.6 for the gate feeds and -123.4 for the gate bias, each printed as its own figure (`.ci/run` on a clean clone of commit ecc567e).
     - phase_noise and tuning benches
   * - 19
     - The varactor channel loss was added only to the startup and phase_noise figures, so the array, phase and range benches ran lossless varactors.
     - medium
     - One estimate element, ewa_varloss, beside the wire loads of every bench that simulates a tank, with the poly gate resistance of the drawn fingers.
     - every bench with a tank
   * - 20
     - The phase-noise script took its tank arithmetic from the startup script.
     - low
     - Shared arithmetic moved into eiswave, with tests.
     - tests of eiswave
   * - 21
     - The CPU budget counted 16 CPU minutes a run for the extracted phase bench, 32 minutes of wall time for its two waves alone, and left out the drawn core's configuration, the new array bench and any crossing kept as a row.
     - high
     - One extracted phase run at tt was measured at 12.5 CPU minutes, about 2 of them the sign-off command's own check of the extraction (scratch build, 12 x 12 um fixed MIMs). Runs stop at their first unlocked step, samples at 45 degrees, the first step starts at 0.60 of the coupling rate, and the array runs use KLU. The typical run and the ten samples share one nominal calibration within a sign-off run, the nominal runs run their four staircases side by side, and the two configurations run side by side. The verification page gives each bench's CPU minutes and every CI run (Verification, CPU and wall time). The last, `.ci/run` on a clean clone of commit ee931ba, took 42.6 minutes of wall time on 8 cores, so the CI's aim of 30 minutes is not met on this machine.
     - CI wall time (Verification, CPU and wall time)
   * - 22
     - Faster settling by stronger coupling doubles the inner-tank coupling loss, raises the end-to-inner amplitude ratio from 1.07 to about 1.13 and the spread with it.
     - medium
     - Not used. Steps stay at 100 ns and the coupling is unchanged.
     - phase bench (amplitude_ratio)
   * - 23
     - Once the core's extracted key is set, signoff extract returns the project's own file, so a stale or thinned merged netlist could still pass the half-capacitance check.
     - medium
     - make layout goes from the layout script through the project's own flat Magic run to the merged netlist on every build. The merge script has tests for kept capacitance, device count and m equal to mult, and the planted layout fault (an end dummy drawn without its mirror) is caught by LVS.
     - tests/test_merge.py, fault dummy_unmirrored
   * - 24
     - The phase and range command benches would keep simulating the schematic core, because their cell lists left out ewa_core and their deck writer included cells/ewa_core.sp itself.
     - medium
     - ewa_core is in every command bench's cell list, the deck writer no longer includes it, every bench that holds the core fails when the sign-off netlist has no ewa_core, and prints the header of the netlist it got (extracted or schematic).
     - tests of eiswave.bench, every bench log
   * - 25
     - ext2spice gave a node's whole diffusion area to one device and counted the end dummies' shared diffusion twice, so the extracted end tanks carried about 11 um2 of extra p junction. The extracted trim read +7.7 mV and the spread 6.15 degrees at tt.
     - high
     - The extraction distributes junction areas over the devices of each node (ext2spice -d). The trim reads +0.9 mV and the spread 3.62 degrees (phase bench at tt, scratch build of the extracted core).
     - phase bench on the extracted core
   * - 26
     - The inner input was trimmed once, at zero phase and at 2.400 GHz, as the plan's phase bench has it. On the extracted core the ends and the inner VCOs then pulled apart as the phase grew: (phi12 - phi34) / 2 reached 1.6 degrees at tt and 2.2 at slow, 2.4835 GHz, by 45 degrees, with the same sign in both senses, and made most of the spread (5.44 degrees at slow, 3.18 at tt) and of the worst mismatch sample (8.05 degrees).
     - high
     - Each LO gets its own trim on nominal devices at 0.69 of its own coupling rate (46 to 49 degrees), now from one sense (row 38), and mismatch samples keep it. This departs from the plan's trim at zero end detuning: the trim is still one value per corner and LO, with no per-element trim. From 37 degrees the spread read 1.66 / 2.61 / 1.81 degrees at tt / slow / fast and the worst sample 6.61 degrees (`.ci/run` on a clean clone of commit ecc567e); row 35 gives the spread from 11 degrees.
     - phase bench (zero-phase error, slope and steered trim printed for each LO)
   * - 27
     - The plan takes the coupling resistance for the model from the coupler's DC value. A coupler that turns off near the negative peaks of the tank swing would pull like a larger resistance, and a linear resistor at the DC value would not agree with the core.
     - medium
     - The model's coupler is a triode channel, i = F(v_from) - F(v_to) with F = beta/2 q^2 and q = 2 s ln(1 + exp((v - v0) / 2s)), fitted to the coupler's conductance against the voltage of both its ends over the tank's own swing. At tt the channel read 974 ohm with both ends at vdd and 908 ohm averaged over the swing of 0.32 V a side (v0 = 1.54 V, so it stays on over the whole cycle), and the model read 910 ohm (model bench in a development run while the model was built, with the 56/0.15 pair of that time). The model bench prints both. With the 72/0.15 pair the fit gives v0 = 1.541 V at tt (`.ci/run` on a clean clone of commit ecc567e).
     - model bench (coupler_r_dc_ohm, coupler_r_swing_ohm)
   * - 28
     - The pair's cubic fitted over the whole sweep would set the model's amplitude by the sweep's range, not by the tank.
     - medium
     - a and b are fitted over one cycle at the amplitude where the pair's describing function cancels the loaded tank's G from AC, so the fit matches the fundamental there. The model's amplitude at tt is 0.651 V (model card of the model bench in `.ci/run` on a clean clone of commit ecc567e). The core's own amplitude at the calibration point is not in that run's records. In a development run at tt with the 56/0.15 pair of that time it read 0.672 V (tank 2, transient) against 0.648 V in the model.
     - model bench (amplitude_v), tests of eiswave.vdp
   * - 29
     - Near the lock edge the model's middle phase runs ahead of the core's, by up to 4.6 degrees at 56 degrees, while the end-to-inner amplitude ratio agrees (1.052 and 1.053 at 45 degrees in the development runs on the sign-off netlist of commit 0ecc226, Design failures, Model). The specification's limit is 5 degrees.
     - medium
     - No fix. Three drives of the model were tried (Design failures, Model). The bench gives the model exactly the core's tuning voltages and reads 4.47 degrees from 11 degrees to the core's last locked step (`.ci/run` on a clean clone of commit 87076b9; 4.62 degrees from 37 degrees in that of commit ecc567e). A larger swing widens the gap: with 120 uA tails (0.78 V in the model) it read 5.81 degrees, which is why row 31 widens the pair instead. The cause in the core that holds phi23 down is not found yet.
     - model bench (model_agreement)
   * - 30
     - The power-up sinks on vbg1 and vbg2 are loops that had not been shown stable. Each OTA drove only its sink's gate, so it reached several GHz of gain-bandwidth and each loop crossed over at 340 to 540 MHz among the mirror poles. With hold high and 30 uA to 3 mA of sink current, the worst phase margin was 15.0 / -2.9 / 19.0 deg for vbg1 and -6.9 / -9.6 / -3.0 deg for vbg2 at tt / slow / fast, and a 100 uA load step at 1 mA grew into a sustained oscillation. In the power-up transient the taps crossed their held value 9 to 13 times before settling.
     - high
     - A 0.1 pF MIM from each tap to its sink gate (Miller compensation). The worst margin is now 71.6 / 75.6 / 69.3 deg for vbg1 and 54.4 / 59.3 / 50.5 deg for vbg2, with crossovers of 54 to 151 MHz, and the load step swings back by 5 to 24 % of its peak. The slower loop lets each tap dip further after the ramp, and only the divider pulls it back up, so the taps come within 2 mV of their final value once hold falls, at 47 / 60 / 42 ns against 29 / 44 / 37 ns before, and the sink gates' release couples a 21 mV spike of 0.3 ns into the taps. bias_startup still reads 24.8 / 29.5 / 28.6 ns and the array locks in 90 / 95 / 90 ns against 100 / 105 / 95 ns. All figures are from schematic ewa_bias on the extracted core (signoff sim of commits 53b1a0f and 837022d, the transient figures read from the bias_startup record). At tt the bench's loop gain agrees with a Tian probe at the sink gate of a scratch copy of ewa_bias whose gate was split off, to 1 % in crossover and 0.6 deg in phase.
     - bias_sink bench (rows bias_sink_margin_vbg1 and bias_sink_margin_vbg2), bias_startup and array benches
   * - 31
     - At the hot crossings of the specification's ranges the start-up margin gm Rp / 2 fell below 2: 1.873 at ff, 1.98 V, 85 C with resistors and capacitors high, 1.934 at ff, 1.62 V, 85 C and 1.953 at ss, 1.62 V, 85 C (startup bench, schematic VCO, make crossings of commit 7c1210f). Heat lowers the pair's gm and the tank's Rp together.
     - medium
     - The pair is 72/0.15 in 8 fingers instead of 56/0.15. The drawn pair has 9 um fingers in the same cell outline, and the core stays DRC and LVS clean. The margin at the three crossings is 2.069 / 2.132 / 2.185 (make crossings of commit 3771b47) and 2.77 at slow, and the top of the band at slow falls from 2.657 to 2.642 GHz (`.ci/run` on a clean clone of commit ecc567e). 120 uA tail references met the crossings too, but raised the swing by a fifth and missed model_agreement (row 29).
     - startup bench (startup_margin), make crossings, tuning bench
   * - 32
     - The phase bench kept one calibration and the nominal staircases in files beside its runs, behind file locks. The tt run and all ten mismatch samples read one calibration (samples 1 to 5 waited about seven minutes for it), and the model bench read the phase bench's two first-LO staircases instead of steering the core itself. A figure then depended on another run.
     - high
     - Every run makes what it needs in its own folder. A mismatch sample calibrates on its own copy of the header with MC_MM_SWITCH at 0, running its calibration one run after another, and the model bench calibrates and steers the extracted core itself, with a 45-minute time-out. The store, its locks and its keys are gone. The cost is met by a cheaper calibration (row 38).
     - phase and model benches; tests of the calibration's arithmetic
   * - 33
     - A mismatch sample that unlocks at 41 degrees passes phase_spread_mismatch, its spread read only at smaller phases.
     - high
     - A sample with no locked step of 45 degrees or more, in either sense at either LO, fails with an error that names the sample, the LO and the sense. Every sample of `.ci/run` on a clean clone of commit 87076b9 reached 45.40 degrees or more.
     - tests of eiswave.measure (a record that unlocks at 41 degrees, in both senses), phase bench
   * - 34
     - model_agreement added the phases of model steps that are not locked, which are arbitrary.
     - medium
     - A step on which the core is locked and the model is not fails the model bench, after both are printed. In the run of commit 87076b9 the model held lock on every compared step, and both lost it at the same step, +-23.24 MHz. With bank A's gates on vbg0 the model did lose lock first, at +-22.70 MHz, and the bench failed (`.ci/run` on a clean clone of commit 4d22b8e, row 36).
     - test of the model bench's comparison, model bench
   * - 35
     - Spread and model agreement were read only from about 37 degrees, while the recorded sweep shows up to 2.5 degrees of spread near 12 degrees. Reading the spread on to the lock edge would fail a met row at slow, where the middle link is losing lock.
     - medium
     - The nominal staircase starts at 0.20 of the coupling rate (about 11 degrees) and steps at 0.40 before 0.60. The spread is read from there up to and including the first step of 45 degrees, a nominal run that starts above 15 degrees fails, and the spread past 45 degrees is printed as spread_past_45_deg and not judged. The spread now reads 2.73 / 4.69 / 2.47 degrees at tt / slow / fast, against 1.66 / 2.61 / 1.81 from 37 degrees, and the worst is the first step at slow, 2.4835 GHz, where the trim made near 47 degrees leaves the ends and the inner VCOs apart. A trim at 27 degrees made it worse (Design failures, Benches). The model agrees within 4.47 degrees from 11 degrees on (run of 87076b9). Samples keep their staircase, and three of them on the nominal one showed no larger spread below 37 degrees than from 37 to 45 degrees (make sample-staircase, Verification, Mismatch samples on the nominal staircase).
     - phase bench, model bench, make sample-staircase (results/sample_staircase.csv)
   * - 36
     - Bank A's gates sit on vss under a source at the tuning input, so at fast with the tuning input at the supply its oxide sees 1.98 V plus the coupled tank swing. No bench measured it.
     - high
     - A stress bench (one VCO on its loads with ewa_vco_wiring, tuning at 0 V and at the supply) prints the peak gate-source, gate-drain and drain-source voltage of every device class, and the project's row device_stress holds the largest to 1.98 V at fast, at 85 C and -40 C. It reads 2.147 / 2.151 V, all of it bank A; every other class is at 1.54 V or less. Not fixed: three gate biases (1/8 of the supply, the same with larger MIMs, 1/4) met the rating at 1.90 to 1.66 V, but each moved bank A's C-V step into the band and lost model_agreement, and the 1/4 tap lost phase_noise too (Design failures, VCO and tank). The row stands on the pending list with its figure. The array bench prints the couplers' peak gate voltage against the tank nodes over its whole record, 1.43 / 1.54 / 1.36 V at tt / slow / fast.
     - stress bench (device_stress), array bench (coupler_vg_peak_v)
   * - 37
     - .ci/run never printed the pending rows, because their keys are the project's own, which signoff does not print.
     - medium
     - .ci/run prints signoff/pending after the verdicts, and fails when the file is missing.
     - .ci/run
   * - 38
     - The calibration simulated about 1.9 us of the whole array, and fourteen runs now make one. The model bench's 20-minute time-out could not hold a calibration and two staircases on a slower machine.
     - high
     - The calibration simulates 1.06 us: no zero-phase trim, since the steered trim starts from no inner offset; a search of eight levels from 0.8 V; one steered run a LO, because the two senses' errors differed by at most 0.034 degrees; and steered steps of 120 and 80 ns. Each change gave the same figures within 0.03 degrees at tt and slow, while shorter probe runs did not and were kept at 100 ns (Design failures, Benches). The model bench has 45 minutes. `.ci/run` on clean clones, alternated on one machine, took 89.2 to 115.2 CPU minutes for this design against 66.8 to 87.8 for commit f5d4c03, 1.29 to 1.41 times the neighbouring run of f5d4c03 and 1.34 on average, against the 1.4 allowed. The machine slowed during those runs (Verification, CPU and wall time).
     - .ci/run under time -v (Verification, CPU and wall time)
   * - 39
     - The crossings skipped ff, 1.62 V, -40 C, where bank C stays short of inversion at full tuning and the band bottoms at 2.3245 GHz.
     - medium
     - Three gate-tap attempts met it and lost model_agreement, so it is pending.
     - tuning bench
