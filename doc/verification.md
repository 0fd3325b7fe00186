# Verification

eiswave-array is signed off by the `signoff` command in two configurations, one for the whole circuit and one for the drawn core. `make test` runs the measurement tests and then both configurations side by side, and that is what CI runs (`.ci/run`). Runs that take longer or that the specification does not judge, such as the sweeps, the crossings and the single-VCO mismatch run, are make targets outside CI. Each of them writes a record into results/ with its command and commit. Every simulated figure on this page is from ngspice with the kit's models.

## Sign-off configurations

| configuration | circuit | benches and checks | planted faults |
|---|---|---|---|
| signoff/eiswave.toml | ewa_top around the drawn core's extraction, and the blocks without a core as schematics | phase, array, range, tuning, bias_startup, bias_sink, startup, phase_noise, stress, replica, model, model_noise | tail_half_width and inductor_series_r, each caught by startup_margin |
| signoff/ewa_core.toml | the drawn core | DRC in the kit's KLayout deck and in Magic's full rules, LVS against cells/ewa_core.sp, the extraction check, the tuning bench and the area goal of 0.15 mm2 | dummy_unmirrored, caught by LVS |

Every build remakes the GDS, Magic's extraction and the merged netlist (`make layout`), so neither configuration judges a stale netlist. The benches that hold the core simulate that merged netlist, and with `--schematic` they run on cells/ewa_core.sp instead, which is how the README's column of the schematic core without its drawn wiring was made. The benches of one VCO (startup, phase_noise) add ewa_vco_wiring to a schematic VCO, and the replica bench runs the schematic replica with the schematic couplers on vcg.

Each planted fault is a patch in tests/faults/. The sign-off command applies it to a copy of the project and requires the named check to fail. On the netlist with inductor_series_r applied, the model bench's block runs read G = 4.67 mS instead of 2.87 mS and an amplitude of 0.364 V instead of 0.660 V at 1.25 V of tuning (benches/model.py parameters() run on the sign-off netlist of commit 68a6c44 with the patch applied).

## Corners and mismatch samples

| corner | transistors | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Every row is judged at the three corners unless it names its own. The start-up rows run at slow, the phase-noise row at slow with 85 C, and the fine-over-coarse slope, the spread with mismatch, the stretch span and the model rows at tt. The power row is judged at tt, and the array bench prints the slow and fast values beside it. The other crossings of the specification's supply, temperature and process ranges are not part of the sign-off. `make crossings` runs each block's shortest bench at six of them ([Crossings of the specification's ranges](crossings.md)). One of them, ff at 1.62 V and -40 C with the fast corner's passives, is also judged in sign-off: the project's row tuning_low_fast_cold runs the tuning bench there once more, and it misses (2.3245 GHz against at most 2.30, on the pending list).

Device mismatch enters the sign-off through the phase bench's 10 fixed-seed mismatch samples at tt (phase_spread_mismatch). A sample keeps the nominal trim: it makes the nominal calibration itself, on its own copy of the header with MC_MM_SWITCH set to 0, and reads nothing that another run made. Its staircase starts at 0.60 of the coupling rate (about 37 degrees) and stops at its first step whose mean phase reaches 45 degrees, the last step any row reads. A sample with no locked step of 45 degrees or more, in either sense at either LO, fails with an error that names the sample, the LO and the sense. In the run of commit 87076b9 every sample reached 45.40 degrees or more, and the worst spread was 6.57 degrees (sample 6).

The nominal runs start at 0.20 of the coupling rate, about 11 degrees, and add a step at 0.40. The spread rows read every step from there up to and including the first of 45 degrees or more, and a nominal run whose first step lies above 15 degrees fails. Past 45 degrees the middle link is losing lock, so the spread there is printed as spread_past_45_deg and not judged (7.35 / 9.54 / 5.43 degrees at tt / slow / fast in the same run).

## Measurement tests

`make unit` runs the pytest tests in tests/ on the inputs in tests/cases/. They cover the measurement package (zero-crossing phase, period-averaged frequency, lock and slip detection, spans and spreads with their start and reach bounds, tank and Leeson arithmetic, tuning curves, steering), the phase bench's calibration arithmetic, the model bench's comparison of the core with the model, the Van der Pol fits of the model bench, the record writers and the parallel-device merge of the extraction.

## Model benches

The model bench (model_agreement) calibrates the extracted core itself as a nominal phase run does, takes the model's parameters from its own block runs, and steers the core and the model with exactly the same tuning voltages on the nominal staircase at 2.400 GHz, in both senses. It compares every step on which the core is locked, from the first near 11 degrees to the core's last locked step, and prints the largest difference of any adjacent phase, 4.47 degrees in `.ci/run` on a clean clone of commit 87076b9. A step on which the core is locked and the model is not fails the bench after both are printed, because an unlocked model's phases are arbitrary. In that run the model held lock on every compared step, up to the core's last locked step at +-22.35 MHz, and both lost it at the next step, +-23.24 MHz. The model runs ahead of the core in the middle phase near the lock edge, which sets the figure ([Design review](design_review.rst), row 29). The bench has a 45-minute time-out, since it makes a calibration and two nominal staircases of its own.

The model noise bench (model_array_noise) runs the model alone at 1.25 V of tuning (2.44 GHz at tt) with a noise current across every tank, sized from .noise of the extracted core at its operating point, 16.3 pA/rtHz at a tank port. ngspice's trnoise sources cannot be seeded, so the sources are trrandom Gaussian steps with a fixed seed, each held for 20 ps, whose sigma gives the same density at the carrier. The phases come from zero crossings and their spectra from Welch's method. One VCO is the same model with the couplers taken out. In the run in `.ci/run` on a clean clone of commit ecc567e the single model VCO reads -117.2 dBc/Hz at 1 MHz and each output of the locked array -125.1 dBc/Hz, 7.9 dB lower. That is more than the 6.0 dB of four equal oscillators, because one record of each is short. The four VCOs run alone read -126.0 to -121.3 dBc/Hz at 2 MHz with their fixed seeds. An earlier design with a 56 um pair read 6.2 dB.

## Runs outside CI

| target | what it runs | record | recorded run |
|---|---|---|---|
| `make crossings` | each block's shortest bench at six crossings of the specification's ranges | results/crossings.csv and [Crossings of the specification's ranges](crossings.md) | commit f531cdf (93b41fd before ff, 1.62 V, -40 C was added, with the same figures) |
| `make vco-mismatch` | 30 mismatch samples of two schematic VCOs with ewa_vco_wiring on one bias block, at tt | results/vco_mismatch.csv | commit f5d4c03 with the bench's new figure difference_mhz not yet committed (its cells are those of f5d4c03) |
| `make sample-staircase` | three typical mismatch samples of the phase bench on the nominal staircase, from about 11 degrees, extracted core | results/sample_staircase.csv | commit c406ee3, whose uncommitted changes were to two documents only |
| `make sweep-tuning` | tuning curves of the extracted core at the three corners | results/tuning_curves.csv | commit ee931ba |
| `make sweep-lock-transient` | the array bench's lock record at tt, extracted core | results/lock_transient.csv | commit ee931ba |
| `make sweep-phase-noise` | the terms of the phase-noise estimate at slow with 85 C, schematic VCO | results/phase_noise_terms.csv | commit ee931ba |
| `make sweep` | lock range and phase against end detuning on the model, with steps of the extracted core beside it | results/sweep_phase.csv, results/sweep_lock.csv | commit ee931ba |
| `make span-attempts` | model runs towards the stretch span | results/span_attempts.csv | commit ee931ba, on the model card of the run of commit ecc567e |

vco-mismatch and sweep write their tables even when a row misses, and sweep-tuning writes the corners that finished. Each of them keeps the run's exit status.

### Single-VCO mismatch

The vco_mismatch bench places two schematic VCOs on one bias block at the typical steering centre. For every sample it prints the frequency of VCO A, the difference of the two frequencies (difference_mhz), the same divided by sqrt(2) (offset_mhz), and the larger AM-to-FM of the two VCOs from a 5% step of every mirrored current. The sigma of difference_mhz is the sigma from VCO to VCO, which its row vco_frequency_sigma holds to the plan's 0.3 MHz, and the sigma of offset_mhz is that of one VCO.

| figure | value |
|---|---|
| frequency sigma from VCO to VCO | 0.252 MHz |
| frequency sigma of one VCO | 0.178 MHz |
| largest AM-to-FM | 14.3 MHz per volt of tank amplitude |

The figures are from the 30 fixed-seed samples of the recorded run (schematic VCO with ewa_vco_wiring). They are the same samples as the earlier record of commit ee931ba, whose one-VCO sigma was the same 0.178 MHz. VCO A alone has a sigma of 0.373 MHz over the samples, because the difference cancels whatever moves both VCOs together, such as the bias block they share. The AM-to-FM lies below the plan's 100 MHz/V.

### Mismatch samples on the nominal staircase

In sign-off a mismatch sample starts near 37 degrees. `make sample-staircase` steers the first three samples of the sign-off's seeds on the nominal staircase instead, from about 11 degrees, and records every step. In each sample the largest spread on the two steps below 37 degrees stays under the largest from 37 degrees up to the first step of 45 degrees:

| sample | spread below 37 deg | spread from 37 deg up to the first step of 45 deg |
|---|---|---|
| 1 | 3.25 deg | 4.30 deg |
| 2 | 2.87 deg | 3.82 deg |
| 3 | 3.00 deg | 4.75 deg |

The second column gives the figure of the same samples in the sign-off run of commit 87076b9 (4.305, 3.816 and 4.753 degrees), so the samples' shorter staircase misses no larger spread at small phase in these three. Three samples are not a statistic, and the other seven were not run this way.

### Bias start-up

The plot shows every bias output and vcg from the start of the 10 ns supply ramp at the three corners, on the extracted core (`python3 benches/plot_bias_startup.py`, commit ee931ba). The varactor gate taps vbg1 and vbg2 are not drawn. With the Miller capacitors on the power-up sinks they settle when hold falls, at 47 / 60 / 42 ns ([Design review](design_review.rst), rows 11 and 30).

![bias start-up](bias_startup.png)

## CPU and wall time

`.ci/run` on a clean clone with an empty HOME was timed with time -v (user and system CPU time) on one 8-core machine, with nothing else running, for commit f5d4c03 and for this design, one after the other:

| order | commit | wall time | CPU time |
|---|---|---|---|
| 1 | f5d4c03 | 10.1 minutes | 66.8 minutes |
| 2 | 4d22b8e (bank A's gates on vbg0, taken back) | 13.0 minutes | 90.2 minutes |
| 3 | 87076b9 | 12.9 minutes | 89.2 minutes |
| 4 | b63648a (documents only after 87076b9) | 13.8 minutes | 95.7 minutes |
| 5 | f5d4c03 | 11.1 minutes | 74.3 minutes |
| 6 | b63648a | 15.0 minutes | 105.0 minutes |
| 7 | e4d0d1a (the model bench's first-step check on both senses) | 16.4 minutes | 115.2 minutes |
| 8 | f5d4c03 | 13.0 minutes | 87.8 minutes |

f5d4c03 took 66.8, 74.3 and 87.8 CPU minutes in runs 1, 5 and 8, and the figures of runs 3, 4, 6 and 7 are the same to the last digit, so the machine slowed during the session. Against the neighbouring run of f5d4c03 the design takes 1.34 (runs 1 and 3), 1.29 (4 and 5), 1.41 (5 and 6) and 1.31 (7 and 8) times the CPU time, 1.34 on average, against the 1.4 allowed. The difference is what it costs that every run now makes what it needs itself: the ten mismatch samples and the model bench each calibrate themselves, the nominal staircases start near 11 degrees, and the model bench steers the core itself. The calibration was made cheaper to pay for it. It simulates 1.06 us of the whole array instead of 1.9 us, with no zero-phase trim, a search of eight levels instead of ten, one steered run a LO instead of one a sense and steered steps of 120 and 80 ns instead of 150 and 100 ns, and each of those changes gave the same figures within 0.03 degrees at tt and slow ([Design failures](failures.md), Benches). The CI aims at 30 minutes. CI must also finish within its 120 minutes on a machine with only 2 cores. That was not run here, but the run of f5d4c03 held to 2 cores took 49.5 minutes where it took 146 CPU minutes on 8 cores (architecture, CPU budget), so at 1.34 times its CPU time this one would take about 66 minutes there, an estimate. Absolute times move between machines of the same kind (the run of f5d4c03 took 21.0 minutes and 146 CPU minutes on another one), so a change is measured against the last landing on the same machine.

The table gives the CPU time of one run of each bench at one corner, measured with time -v around `signoff sim signoff/eiswave.toml BENCH --corner C -j 1` of commit da95571 (whose benches are those of b63648a), three lanes of such runs side by side on the 8-core machine, so the figures are on the high side. A `signoff sim` of a bench that holds the core first checks the extracted core against its schematic, about 1.1 CPU minutes, which the figures marked (a) include and a whole sign-off makes once. The CPU time of a mismatch sample is half the difference between a tt run with two samples (20.2 CPU minutes) and one without. The last column is the wall time of each run in run 3 above, read from its run folders, with every run sharing the 8 cores; signoff does not report the CPU time of a run.

| bench | corner | CPU minutes a run | runs in a sign-off | wall minutes a run in run 3 |
|---|---|---|---|---|
| phase | tt, nominal | 9.83 (a) | 3 corners | 4.99 / 4.94 / 4.53 at tt / slow / fast, four staircases side by side after the calibration |
| phase | tt, one mismatch sample | 5.2 | 10 samples | 6.6 to 7.1 for samples 1 to 5, which shared the cores with the nominal runs, 4.5 to 5.4 for samples 6 to 10 |
| model | tt | 6.29 (a) | 1 | 2.79 |
| array | tt | 2.46 (a) | 3 | 1.22 / 1.15 / 1.17 |
| range | tt | 1.94 (a) | 1 | 0.76 |
| model_noise | tt | 1.61 (a) | 1 | 0.35 |
| bias_sink | tt | 1.59 (a) | 3 | 0.31 / 0.30 / 0.34 |
| phase_noise | slow, 85 C | 1.42 | 1 | 1.39 |
| tuning | tt | 1.39 (a) | 4 here (one more at fast, 1.62 V, -40 C for tuning_low_fast_cold, about 0.25 CPU minutes) and 3 in ewa_core.toml | 0.24 / 0.24 / 0.23 |
| bias_startup | tt | 1.17 (a) | 3 | 0.05 / 0.05 / 0.06 |
| stress | fast, 85 C | 0.39 | 2 (fast at 85 C and -40 C) | 0.17 / 0.18 |
| startup | slow | 0.29 | 1 | 0.23 |
| replica | tt | 0.03 | 3 | under 0.1 |

The benches of the table are unchanged since b63648a, so it was not measured again for the clean run of fa2b315, which took 106.4 CPU minutes in all and for which signoff reports no CPU time a run. The project's row tuning_low_fast_cold adds one tuning run at the fast corner with 1.62 V and -40 C. Its deck alone took 14.5 to 15.0 s of CPU time in three runs, and `signoff sim signoff/eiswave.toml tuning --corner fast -j 1` took 100 and 103 CPU seconds at commit 33b19dc against 115 and 105 at commit 8e521a2, alternated on the machine of the run of fa2b315 below while other runs shared it. The whole `.ci/run` of 33b19dc was not timed on that machine. The sign-off of the drawn core (DRC in both decks, LVS, the extraction check, the tuning bench and the layout fault) runs beside the whole-circuit configuration. Outside CI, `make sweep` took 99.9 CPU minutes and 37.7 minutes of wall time for commit c05c15b on another machine, and it was not run again here.

Runs of `.ci/run` on a clean clone with an empty HOME, on 8-core machines:

| commit | wall time | what it showed |
|---|---|---|
| 3214ac0 | 1558 s (26.0 minutes; 1586 s for commit f97d609) | SIGNOFF PASS for ewa_core and SIGNOFF OPEN for eiswave, whose one open row, model_agreement, was on the pending list |
| 9624680 | 34.6 minutes | the mismatch samples also ran their staircases side by side ([Design failures](failures.md), Benches) |
| 1b21fb3 | 37.8 minutes, 231 CPU minutes | with the 120 uA tail references of that commit every row was met but model_agreement, 5.809 degrees against at most 5 ([Design failures](failures.md), Benches and Tried and taken back) |
| ecc567e | 45.3 minutes, 285 CPU minutes | SIGNOFF PASS for both configurations, with the nominal runs stepping two staircases at a time and 10 cores given to the whole-circuit configuration ([Design failures](failures.md), Benches) |
| ee931ba | 42.6 minutes, 287 CPU minutes | SIGNOFF PASS for both configurations with the figures of ecc567e to the last digit, the last CI run above |
| 3771b47 | 42.3 minutes, with `make crossings` running beside it | SIGNOFF PASS for both configurations with the same figures to the last digit, after adding the array bench's search below 0.9 V and refactoring the phase bench's calibration |
| f5d4c03 | 21.0 minutes, 146 CPU minutes on another machine of the same kind; 10.1 minutes, 66.8 CPU minutes on the machine of the next two rows | SIGNOFF PASS for both configurations, with the shared calibration |
| 4d22b8e | 13.0 minutes, 90.2 CPU minutes | SIGNOFF FAIL for eiswave: with bank A's gates on vbg0 the model lost lock where the core held ([Design failures](failures.md), VCO and tank) |
| 87076b9, b63648a and e4d0d1a | 12.9 to 16.4 minutes, 89.2 to 115.2 CPU minutes (table above) | SIGNOFF PASS for ewa_core and SIGNOFF OPEN for eiswave, with device_stress open |
| fa2b315 | 15.2 minutes, 106.4 CPU minutes | SIGNOFF PASS for ewa_core and SIGNOFF OPEN for eiswave, with device_stress and the new row tuning_low_fast_cold open, every other figure as in the run of 87076b9 |

## Lock range and phase against end detuning

The sweep run (`make sweep`, outside CI) steers the Van der Pol model (model/ewa_array.va) from zero end detuning to past its lock edge in both senses, at every corner and in both ranges, with its parameters taken from that corner's and range's own block simulations of the extracted core. Beside it, one staircase of the extracted core a corner and range runs on the same tuning voltages and stops after its first unlocked step. Both are steered at the phase bench's 2.400 GHz LO with its inner trim, and every step after the first ramps the tuning over 50 ns and holds it for 100 ns. The model's edge is the last locked step of a staircase whose steps are 0.005 of the coupling rate near the edge, and it is the same in both senses. The coupling rate is the extracted core's end detuning over sin(phase) at small detuning, which is the phase bench's own figure in coarse mode and the core staircase's first step in fine mode. results/sweep_phase.csv holds the phase curves (36 model points a sense and the core's steps) and results/sweep_lock.csv the edges, each with its command and commit (ee931ba).

| corner | range | coupling rate, extracted core | lock edge, model | edge over coupling rate | extracted core, last locked / first unlocked step | largest phase difference, extracted core against model |
|---|---|---|---|---|---|---|
| tt | coarse | 29.83 MHz | ±22.97 MHz | 0.770 | 22.28 / 23.66 MHz | 4.53 deg |
| tt | fine | 76.06 MHz | ±48.18 MHz | 0.633 | 49.63 / 53.00 MHz | 3.19 deg |
| slow | coarse | 28.74 MHz | ±21.99 MHz | 0.765 | 22.65 / 24.19 MHz | 8.53 deg |
| slow | fine | 72.97 MHz | ±45.56 MHz | 0.624 | 46.93 / 50.11 MHz | 5.89 deg |
| fast | coarse | 32.95 MHz | ±24.55 MHz | 0.745 | 23.81 / 25.29 MHz | 2.97 deg |
| fast | fine | 83.58 MHz | ±50.91 MHz | 0.609 | 52.44 / 56.00 MHz | 3.66 deg |

In coarse mode the core loses lock between 0.97 and 1.03 times the model's edge at tt and fast, and holds a little further at slow, to between 1.03 and 1.10 times, as it does in fine mode at every corner. The phase difference grows towards the edge. Up to 0.9 of the model's edge it is at most 5.97 deg (slow, coarse), and the largest, 8.53 deg, is at 0.97 of it, where the model's middle phase runs ahead of the outer two (61.7 deg against 55.2 and 56.8 deg) and the core's stays close to them (53.2 deg against 51.4 and 51.1 deg). The specification holds the model to 5 degrees at tt only, where the largest difference here is 4.53 deg. We ramp the steps because 1 ns steps threw the model out of lock about 5% below this edge (tt, coarse).
