# eiswave-array datasheet

eiswave-array is a four-output LO source in SKY130 for a 2.4 GHz receiver that steers a four-antenna beam. Four identical NMOS cross-coupled LC VCOs are joined in a chain by pfet_01v8 couplers in triode. When the two end VCOs are detuned in opposite senses, the chain locks at the centre frequency with an equal phase step between neighbouring outputs, so two voltages set the beam angle continuously. The range pin chooses coarse steering (weak coupling, wide span) or fine steering (strong coupling). Each output has a differential source follower that drives 150 fF of mixer switch gates per side.

```
             vtune1          vtune_in (VCO 2 and 3)         vtune4
               |                |              |               |
 iref --> [ewa_bias] -- tail, follower and replica currents, varactor gate biases vbg1/vbg2
               |                |              |               |
           +-------+  coupler +-------+ coupler +-------+ coupler +-------+
 dummy --- | VCO 1 | ======== | VCO 2 | ======== | VCO 3 | ======== | VCO 4 | --- dummy
           +-------+    ||    +-------+    ||    +-------+    ||    +-------+
               |        ||        |        ||        |        ||        |
            [L 3 nH]    ||     [L 3 nH]    ||     [L 3 nH]    ||     [L 3 nH]   (off core)
               |     vcg, vcgf    |                  |                  |
          [follower] <- [ewa_replica] <- range  [follower]         [follower]
               |                  |                  |                  |
          out1p/out1n        out2p/out2n        out3p/out3n        out4p/out4n
```

The IP is the subcircuit ewa_top. Its drawn core (ewa_core) contains the four VCOs, the three couplers and the half-width dummy couplers that give the end tanks the same coupler capacitance as the inner ones. The four 3 nH centre-tapped inductors are off core. The followers, the bias bank and the replica loop that sets the coupler gate line vcg are not drawn yet, so every figure below simulates them as schematics with estimated wire loads, around either the extracted core or a schematic VCO.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current, sourced into a diode-connected nfet |
| vtune1, vtune4 | input | tuning of VCO 1 and VCO 4, 0 V to vdd |
| vtune_in | input | tuning of VCO 2 and VCO 3, 0 V to vdd, held at the LO's common tuning plus a small trim while steering |
| range | input | CMOS level, low for coarse steering, high for fine |
| out1p, out1n ... out4p, out4n | output | buffered differential outputs, each side loaded by 150 fF |

A phase is positive when output k leads output k + 1. Raising VCO 1 and lowering VCO 4 (vtune1 lower, vtune4 higher, because the VCOs tune down) gives positive phases. The tuning inputs are high impedance at DC. The testbenches drive them, and the range pin, through 300 ohm, and the phase-noise figure counts the thermal noise of that source.

## Operating conditions

| parameter | min | typical | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current iref | | 50 | | uA |
| tuning inputs | 0 | | vdd | V |
| load on each output side (cap_mim_m3_1) | | 150 | | fF |
| inductor, differential, centre tap on vdd | | 3 | | nH |
| inductor Q at 2.44 GHz | | 12 | | |

Every row of the electrical characteristics is judged at these three corners, or at those its condition names:

| corner | transistors | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

The other crossings of the supply, temperature and process ranges (slow transistors hot, fast ones cold or at low supply, passives against transistors) were run once outside sign-off with each block's shortest testbench. Three figures miss there: the bottom of the band at ss with low passives, the bottom of the band at ff, 1.62 V, -40 C with the fast corner's passives (2.3245 GHz), and bank A's oxide stress (2.163 V at ff, 1.98 V, -40 C with passives high). All three are listed under open items, and the ff, 1.62 V, -40 C case is also judged in sign-off as the project's row tuning_low_fast_cold.

## Electrical characteristics

Min and max are the extremes over the corners of the row, and typical is the tt value. A row judged at one corner other than tt shows its value in the column that its limit bounds. The limits are the specification's, and the row names in parentheses are those of the sign-off configuration. "Extracted" means the extracted core inside the whole circuit. "Schematic VCO" is one schematic ewa_vco loaded with ewa_vco_wiring, the capacitance that the drawn core adds to one VCO as read off its extraction. The runs are listed at the end of this page.

| figure | condition | min | typical | max | limit | source | run |
|---|---|---|---|---|---|---|---|
| adjacent-output phase span (phase_span) | coarse, ends detuned in opposite senses, worse of the 2.400 and 2.4835 GHz LOs | 52.70 deg | 54.45 deg | 57.50 deg | at least 45 deg | extracted | S |
| phase span at typical (phase_span_typical) | the same, tt only | | 54.45 deg | | at least 45 deg | extracted | S |
| phase spread (phase_spread) | coarse, from the first step near 11 deg up to the first step of 45 deg, inner input fixed per corner and LO, no per-element trim | 2.47 deg | 2.73 deg | 4.69 deg | at most 5 deg | extracted | S |
| phase spread with mismatch (phase_spread_mismatch) | tt, 10 fixed-seed mismatch samples, nominal trim, from the step near 37 deg up to the first of 45 deg | 3.71 deg | | 6.57 deg | at most 8 deg | extracted | S |
| fine over coarse slope (fine_slope_ratio) | tt, degrees per MHz of end detuning near zero phase | | 0.394 | | at most 0.5 | extracted | S |
| lock time (lock_time) | from the start of a 10 ns supply ramp, steered to 45 deg at 2.44 GHz | 90 ns | 90 ns | 95 ns | at most 150 ns | extracted | S |
| power-up sink loops, worst phase margin (bias_sink_margin_vbg1, _vbg2, the project's own rows) | hold high, 30 uA to 3 mA of sink current | 50.5 deg | 54.4 deg (vbg2) | 75.6 deg | at least 45 deg | schematic bias block on the extracted core | S |
| output swing (output_swing) | smallest of the four, peak differential, locked as for the lock time | 0.458 V | 0.472 V | 0.472 V | at least 0.4 V | extracted | S |
| free-running frequency, tuning at the supply (tuning_low) | all tuning inputs at vdd, couplers off, highest of the four VCOs | 2.229 GHz | 2.229 GHz | 2.266 GHz | at most 2.30 GHz | extracted | S |
| free-running frequency, tuning at the supply, cold and low supply (tuning_low_fast_cold, the project's own row) | ff, 1.62 V, -40 C, resistors and capacitors low, otherwise as tuning_low | | | 2.3245 GHz | at most 2.30 GHz, missed (open items) | extracted | S |
| free-running frequency, tuning at 0 V (tuning_high) | all tuning inputs at 0 V, couplers off, lowest of the four VCOs | 2.642 GHz | 2.682 GHz | 2.714 GHz | at least 2.60 GHz | extracted | S |
| start-up margin gm Rp / 2 (startup_margin) | slow, loaded tank, worst over the tuning range | 2.77 | | | at least 2 | schematic VCO | S |
| single-VCO swing in transient (startup_transient) | slow, peak differential on 150 fF | 0.489 V | | | at least 0.4 V | schematic VCO | S |
| replica loop phase margin (replica_stability) | worse of coarse and fine | 62.2 deg | 72.5 deg | 78.0 deg | at least 45 deg | schematic replica | S |
| phase noise at 1 MHz (phase_noise) | one VCO, slow corner at 85 C, worst over the receiver band, estimate | | | -114.05 dBc/Hz | at most -112 dBc/Hz | schematic VCO | S, N |
| total power (power) | whole circuit locked as for the lock time, judged at tt | 37.0 mW | 43.4 mW | 50.4 mW | at most 60 mW | extracted | S |
| bias start-up (bias_startup_time, the project's own row) | bias outputs and vcg within 2% of final, from the start of a 10 ns supply ramp | 24.8 ns | 24.8 ns | 29.5 ns | at most 30 ns | extracted | S |
| model against extracted core (model_agreement) | tt, coarse, 2.400 GHz, both senses, largest adjacent-phase difference over the core's locked steps from 11 deg, the model locked on each | | 4.47 deg | | at most 5 deg | model against extracted | S |
| wide coarse span (phase_span_wide, stretch) | tt | | 54.45 deg | | at least 60 deg, missed | extracted | S |
| array phase noise below one VCO (model_array_noise, stretch) | tt, 2 to 6 MHz, noise sized from .noise of the extracted core | | 7.9 dB | | at least 5 dB | model | S |
| device stress (device_stress, the project's own row) | fast at 85 C and -40 C, one VCO on its loads, tuning at 0 V and at the supply, largest peak of any device's gate-source, gate-drain or drain-source voltage | | | 2.151 V | at most 1.98 V, missed (open items) | schematic VCO | S |
| coupler gate peak | the array locked as for the lock time, over its whole record from the supply ramp, largest of tank node against vcg or vcgf | 1.362 V | 1.428 V | 1.539 V | none (thin-oxide rating 1.98 V) | extracted | S |

The power row is judged at tt only. Its min and max are the slow and fast values that the same testbench prints.

## Tuning

All three tuning inputs together move the locked array from 2.22 to 2.26 GHz at the supply up to 2.64 to 2.70 GHz at 0 V, depending on the corner. The receiver band lies near 1.05 to 1.35 V at every corner, where the C-V of the three staggered varactor sub-banks is steepest. The dashed and dotted curves are the free-running end and inner VCOs with the couplers held off, which is how the tuning rows are judged. The solid curve is the whole array, locked in the coarse range with every input at the same voltage. It runs 5 to 13 MHz below the mean of the free-running VCOs, and 8 to 9 MHz below in the receiver band, because the conducting couplers load every tank.

![tuning curves](tuning_curves.png)

Tuning curves of the extracted core at the three corners (results/tuning_curves.csv, run T). The grey band is the receiver band, and the two lines are the limits of tuning_low and tuning_high at the ends of the range.

The steepest 0.1 V chord of the locked curve in the receiver band is 0.395 GHz/V at tt, 0.405 GHz/V at slow and 0.372 GHz/V at fast. With the couplers off, the four VCOs of the drawn core lie within 8 MHz of each other at every corner and tuning voltage. The inner trim below takes up the part of that offset which the chain still sees once it is locked.

## Setting the phase

For weak coupling the adjacent phase follows

    sin(phase) = end detuning / coupling rate

where the end detuning is the frequency by which VCO 1 is raised and VCO 4 is lowered, as read off the locked array's tuning curve, and the coupling rate k is set by the couplers, the replica and the tanks. We set a phase in four steps:

1. Read the common tuning v0 for the LO off the locked array's curve, and put vtune_in at v0 plus the inner trim of the table below.
2. Choose the end detuning d = k sin(phase).
3. Put vtune1 at the voltage that gives LO + d on the same curve, and vtune4 at the voltage that gives LO - d. The ends must be detuned by equal frequencies, not equal voltages, because the C-V bends and a common shift of the two ends looks to the chain like an inner offset.
4. Leave 100 ns or more after a change before the phase is used. The slowest mode of the chain decays with about 12 ns a neper, slower near the lock edge.

The constants below were measured by the phase testbench on the extracted core in run S. The coupling rate of each LO comes from a 10 mV end-detuning probe at that LO, and the trim is the inner offset that makes phi12 and phi34 agree at 0.69 of the coupling rate, 46 to 48 degrees. Kvco is given as a magnitude.

| corner | LO | coupling rate k, coarse | common tuning v0 | Kvco at the LO | inner trim |
|---|---|---|---|---|---|
| tt | 2.400 GHz | 29.80 MHz | 1.328 V | 0.377 GHz/V | +1.70 mV |
| tt | 2.4835 GHz | 32.65 MHz | 1.059 V | 0.276 GHz/V | +0.71 mV |
| slow | 2.400 GHz | 28.78 MHz | 1.308 V | 0.340 GHz/V | +3.73 mV |
| slow | 2.4835 GHz | 31.21 MHz | 1.059 V | 0.397 GHz/V | -1.97 mV |
| fast | 2.400 GHz | 32.94 MHz | 1.344 V | 0.367 GHz/V | +0.49 mV |
| fast | 2.4835 GHz | 34.66 MHz | 1.093 V | 0.267 GHz/V | +4.03 mV |

The trim is made near 47 degrees, so it leaves the ends and the inner VCOs apart at small phases. At slow, 2.4835 GHz the phases at the first step read 9.5, 11.4 and 14.2 degrees, which sets the spread row's worst figure of 4.69 degrees there (run S).

The sine law holds only for small phases. The couplers also load each tank by (1 - cos phase) / R, and the inner VCOs carry two of them, so as the phase grows their amplitude falls against the ends, the phase runs ahead of the law, and the middle link loses lock first, at 53 to 60 degrees (the span row). The coupling rate also grows by 5 to 9% from the lower to the upper LO. A design that needs an accurate angle should therefore calibrate on the part, for example with a small probe and one or two aim steps as the array testbench does.

As an example, the array testbench steers to 45 degrees at 2.44 GHz at tt (run S). A probe of 3.54 MHz gave 6.80 degrees, so k = 3.54 / sin(6.80 deg) = 29.9 MHz. Two aim steps at 0.80 and 0.70 of k sin(45 deg) gave 34.16 and 29.16 degrees, and extending the sine of the phase linearly through them to 45 degrees asked for 21.06 MHz. That put vtune1 at 1.138 V, vtune_in at 1.210 V and vtune4 at 1.275 V, and the array locked at 2.4390 GHz with phases of 43.0, 45.3 and 46.1 degrees. This testbench applies no inner trim, so its phases spread by 3.0 degrees, against 0.5 degrees near 47 degrees and 2.0 degrees over the span in the phase testbench at the same corner and 2.400 GHz.

The range pin switches the wider fine coupler segment in. At tt the coarse range gives 1.77 degrees per MHz of end detuning near zero phase and the fine range 0.70, so fine steering needs about 2.5 times the end detuning for the same small phase. The fine range's span and spread are not rows of the specification; its lock edge is in the table of the next section.

## Start-up and lock

The supply, iref and the tuning inputs ramp up together over 10 ns. The oscillation waits for the bias bank, which settles within 30 ns (bias_startup_time), so it grows from about 21 ns at tt and reaches full swing by 26 ns, with the frequency about 20 MHz above the LO. The phases then walk to their final values as the chain's slowest mode decays. Output 1 against output 4 is within 3 degrees of its final 134.4 degrees by 72 ns. The array counts as locked from the start of the first 20 ns window after which every window has its four frequencies within 0.1 MHz and its adjacent phases within 3 degrees of their final values, which gives the lock time of 90 ns.

Because ngspice devices are silent in transient, the testbench starts each VCO with a 100 uA, 0.2 ns current kick into one tank node just after the ramp. By the time the bias comes up, the kicks have decayed to tens of microvolts, about the thermal noise of a tank, so we expect a part that starts from noise to start at about the same time.

![lock transient](lock_transient.png)

Lock of the whole circuit at tt from the start of the supply ramp (grey), steered to 45 degrees at 2.44 GHz, extracted core (results/lock_transient.csv, run L). One point is drawn for every second cycle of output 1 once every output swings 10 mV. The dashed line is the lock time.

## Phase noise

The phase-noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The Leeson part takes the loaded-tank Q from AC runs and the noise factor from .noise at the balanced operating point. Three FM terms add the noise of the 300 ohm tuning source, of the varactor gate feeds and of the gate biases, each through the Kvco at the worst point of the band.

![phase noise](phase_noise.png)

Phase-noise terms of one VCO at the slow corner and 85 C, schematic VCO with ewa_vco_wiring (results/phase_noise_terms.csv, run N). Each term is drawn from its 1 MHz value at -20 dB per decade.

At 1 MHz the Leeson part gives -117.2 dBc/Hz, with a loaded Q of 7.61 and a noise factor of 5.03 at the worst point of the band (2.400 GHz, Kvco 0.400 GHz/V). The gate feeds are the largest FM term at -119.6 dBc/Hz, and the tuning source and the gate biases add -123.2 and -123.4, for a total of -114.05 dBc/Hz against the limit of -112. Every term falls at 20 dB per decade from 100 kHz to 10 MHz, because the Leeson part flattens only above f0 / 2Q = 158 MHz and the FM sources are taken as white. The estimate holds no flicker noise, and the gate-bias noise was taken at 1 MHz only, so the curves read low below the flicker corner, which has not been estimated.

Noise on the tuning inputs adds in the same way. At the peak in-band Kvco of 0.400 GHz/V, 1 nV/rtHz on all three inputs together gives -131.0 dBc/Hz at 1 MHz. A tuning DAC and filter with 10 nV/rtHz in place of the 300 ohm source would take the total to about -109 dBc/Hz and miss the limit.

## Phase against end detuning

![phase against end detuning](phase_curves.png)

Mean adjacent phase against end detuning at 2.400 GHz in both ranges at the three corners. The lines are the Van der Pol model, fitted at each corner and range from block runs of the extracted core, and the markers are steps of the extracted core with the range of its three phases (results/sweep_phase.csv, run W). Each step after the first ramps the tuning over 50 ns and holds it for 100 ns.

The model's lock edge and the core's agree within about 10% at every corner and in both ranges (results/sweep_lock.csv, run W). The core was run in the positive sense only, so its edge is bracketed by its last locked and first unlocked step.

| corner | range | coupling rate | model edge | core, last locked / first unlocked | largest phase difference, core against model |
|---|---|---|---|---|---|
| tt | coarse | 29.83 MHz | 22.97 MHz | 22.28 / 23.66 MHz | 4.53 deg |
| tt | fine | 76.06 MHz | 48.18 MHz | 49.63 / 53.00 MHz | 3.19 deg |
| slow | coarse | 28.74 MHz | 21.99 MHz | 22.65 / 24.19 MHz | 8.53 deg |
| slow | fine | 72.97 MHz | 45.56 MHz | 46.93 / 50.11 MHz | 5.89 deg |
| fast | coarse | 32.95 MHz | 24.55 MHz | 23.81 / 25.29 MHz | 2.97 deg |
| fast | fine | 83.58 MHz | 50.91 MHz | 52.44 / 56.00 MHz | 3.66 deg |

Up to 0.9 of the model's edge the core and the model agree within 3.6 degrees at tt and fast and within 6.0 degrees at slow. The largest differences come just inside the edge, where the model's middle phase runs ahead of the outer two, up to 8.5 degrees at slow in the coarse range. The fine range locks to about 0.6 of its coupling rate and the coarse range to about 0.75, so the fine range spans about 2.1 times the end detuning for a similar largest phase.

## Behavioural model

model/ewa_array.va is a Verilog-A model of the array for system simulation (compiled with OpenVAF, loaded in ngspice as an OSDI device). It has four Van der Pol oscillators, each with L, C(vt) as a cubic in its tuning voltage, a loss G and the pair's current -a v + b v^3, and a triode channel between like tank nodes of neighbouring VCOs. The model testbench fits every parameter at the corner it runs from runs of the extracted core (README, The model). At tt the card is L = 3.02 nH, G = 2.93 mS, a = 5.21 mS, b = 7.19 mS/V^2 (an amplitude of 0.651 V), C = 1.451 pF at 1.328 V, and a channel of 4.08 mA/V^2 that turns off below 1.541 V (run S).

Steered with the same tuning voltages as the extracted core, the model's adjacent phases agree within 4.47 degrees over the core's locked range from 11 degrees at tt (run S), and the model holds lock wherever the core does. The error grows towards the lock edge, where the model's middle phase runs ahead of the core's. With noise currents sized from .noise of the extracted core, one model VCO reads -117.2 dBc/Hz at 1 MHz and each output of the locked array 7.9 dB less (run S). Four equal oscillators give 6.0 dB, and the four model VCOs run alone differ by 4.7 dB among themselves at 2 MHz, so one record of this length carries a few dB of scatter.

## Drawn core

The core is drawn in Magic from the kit's device generators. It places one VCO cell four times at an equal pitch with the couplers midway between neighbouring tanks. The inductor ports leave on m5 at the top edge, and the coupler gate lines vcg and vcgf are shielded.

| figure | value | source | run |
|---|---|---|---|
| size | 1050.6 x 123.5 um, 0.130 mm2 (goal at most 0.15 mm2) | layout script | S |
| DRC | clean in the kit's KLayout deck and in Magic's full rules | drawn core | S |
| LVS | 148 devices and 21 ports match cells/ewa_core.sp | drawn core | S |
| extracted capacitance | 15.2 pF of wiring, every capacitor kept | extraction | S |

![drawn core](ewa_core.png)

## Open items

These items stand in the project's pending list, each with the best figure so far.

| item | state |
|---|---|
| phase_span_wide (stretch) | 54.45 degrees at tt against at least 60 (run S). Three changes were tried on the model (results/span_attempts.csv, run A): a coupler that stays linear, a lossier tank, and a pair twice as strong. Only the last reaches past 60 degrees, with its three phases some 20 degrees apart, and it needs about twice the tail current and 65 mW in all, past the power limit of 60 mW. |
| device stress (device_stress, the project's own row) | bank A's gate oxide peaks at 2.147 V at fast and 2.151 V at fast, -40 C with the tuning inputs at the supply, against the thin-oxide rating of 1.98 V (stress bench, schematic VCO with ewa_vco_wiring, signoff sim of commit d01d4e1). Every other device class peaks at 1.54 V or less. Its gate feeds sit on vss, so the DC part alone is the supply. Gate biases of 1/8 and 1/4 of the supply met the rating but moved bank A's C-V step into the band, and each then missed model_agreement or phase_noise (design failure notes, VCO and tank). Until this is closed, the measured peak less its 0.17 V of coupled gate swing puts the largest safe tuning voltage near 1.81 V at a 1.98 V supply, an estimate that was not simulated. |
| bottom of the band at ff, 1.62 V, -40 C (tuning_low_fast_cold, the project's own row) | 2.3245 GHz with the tuning inputs at the supply at ff, 1.62 V, -40 C with resistors and capacitors low, against at most 2.30 (extracted core, runs S and C). Bank C's gates sit at 5/8 of the supply, so at the top of the tuning range its oxide holds only 0.61 V, which the cold threshold leaves short of inversion. Three changes of the gate taps met it, at best 2.2821 GHz with vbg1 at 1/3 and vbg2 at 1/2 of the supply, and each missed model_agreement at tt (5.19 to 5.51 degrees; design failure notes, VCO and tank). At 1.98 V or at 85 C the fast corner's bottom of the band stays at or below 2.280 GHz (run C). |
| bottom of the band at ss with low passives | 2.363 GHz with the tuning inputs at the supply at ss, 1.62 V, -40 C with resistors and capacitors low, against at most 2.30 (extracted core, run C). Of three attempts on the design with the 56/0.15 pair (doc/crossings.md), moving vbg1 to 1/4 and vbg2 to 1/2 of the supply gives 2.270 GHz but raises the peak Kvco to 0.603 GHz/V, and the phase noise then misses at -111.96 dBc/Hz; more varactor fingers in place of the fixed MIMs miss the phase noise too and need the core redrawn. |

## Runs

| run | command | commit | what it covers |
|---|---|---|---|
| S | `.ci/run` on a clean clone (signoff run of signoff/eiswave.toml and of signoff/ewa_core.toml) | fa2b315 | every row of the specification, the project's own rows, the model and its noise, and the drawn core's DRC, LVS and size |
| X | `signoff sim signoff/eiswave.toml range array tuning bias_startup bias_sink --schematic -j 3` | ee931ba | the same testbenches on the schematic core, for the README's schematic column |
| T | `make sweep-tuning` | ee931ba | tuning curves at the three corners, extracted core |
| L | `make sweep-lock-transient` | ee931ba | lock transient at tt, extracted core |
| N | `make sweep-phase-noise` | ee931ba | phase-noise terms, slow corner at 85 C, schematic VCO |
| C | `make crossings` | f531cdf | each block's shortest testbench at six crossings of the specification's ranges, with the stress testbench |
| W | `make sweep` | ee931ba | lock range and phase against end detuning on the model and the extracted core, every corner, both ranges |
| A | `make span-attempts` on the model card of run S | ee931ba | model runs towards the stretch span |

Run S is the sign-off run of the design as it stands, and every figure it shares with the run of commit 87076b9 is the same. Its circuits are those of commit ecc567e, and every figure of a testbench that did not change since then is the same to the last digit as in `.ci/run` on a clean clone of that commit. The phase and model testbenches now calibrate every run on its own, start the nominal staircase near 11 degrees and read the spread and the model from there, so their figures moved (span at tt 54.47 to 54.45 degrees, spread at slow 2.61 to 4.69 degrees, model 4.62 to 4.47 degrees). Runs T, L and N repeat the figures of run S that they share. Every plot is drawn by doc/plot_datasheet.py from the recorded tables alone (`make datasheet-plots`).
