# Verification

eiswave-array is signed off by the `signoff` command in two configurations, one for the whole circuit and one for the drawn core. `make test` runs the measurement tests and then both configurations side by side, and that is what CI runs (`.ci/run`). Runs that take longer or that the specification does not judge, such as the sweeps, the crossings and the single-VCO mismatch run, are make targets outside CI. Each of them writes a record into results/ with its command and commit. Every simulated figure on this page is from ngspice with the kit's models.

## Sign-off configurations

| configuration | circuit | benches and checks | planted faults |
|---|---|---|---|
| signoff/eiswave.toml | ewa_top around the drawn core's extraction, and the blocks without a core as schematics | phase, array, range, tuning, bias_startup, bias_sink, startup, phase_noise, replica, model, model_noise | tail_half_width and inductor_series_r, each caught by startup_margin |
| signoff/ewa_core.toml | the drawn core | DRC in the kit's KLayout deck and in Magic's full rules, LVS against cells/ewa_core.sp, the extraction check, the tuning bench and the area goal of 0.15 mm2 | dummy_unmirrored, caught by LVS |

Every build remakes the GDS, Magic's extraction and the merged netlist (`make layout`), so neither configuration judges a stale netlist. The benches that hold the core simulate that merged netlist, and with `--schematic` they run on cells/ewa_core.sp instead, which is how the README's column of the schematic core without its drawn wiring was made. The benches of one VCO (startup, phase_noise) add ewa_vco_wiring to a schematic VCO, and the replica bench runs the schematic replica with the schematic couplers on vcg.

Each planted fault is a patch in tests/faults/. The sign-off command applies it to a copy of the project and requires the named check to fail. On the netlist with inductor_series_r applied, the model bench's block runs read G = 4.67 mS instead of 2.87 mS and an amplitude of 0.364 V instead of 0.660 V at 1.25 V of tuning (benches/model.py parameters() run on the sign-off netlist of commit 68a6c44 with the patch applied).

## Corners and mismatch samples

| corner | transistors | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 85 C | low |

Every row is judged at the three corners unless it names its own. The start-up rows run at slow, the phase-noise row at slow with 85 C, and the fine-over-coarse slope, the spread with mismatch, the stretch span and the model rows at tt. The power row is judged at tt, and the array bench prints the slow and fast values beside it. The other crossings of the specification's supply, temperature and process ranges are not part of the sign-off. `make crossings` runs each block's shortest bench at five of them ([Crossings of the specification's ranges](crossings.md)).

Device mismatch enters the sign-off through the phase bench's 10 fixed-seed mismatch samples at tt (phase_spread_mismatch). A sample keeps the inner trim of the nominal calibration at its corner and LO, and it stops at its first step whose mean phase reaches 45 degrees, the last step any row reads.

## Measurement tests

`make unit` runs the pytest tests in tests/ on the inputs in tests/cases/. They cover the measurement package (zero-crossing phase, period-averaged frequency, lock and slip detection, tank and Leeson arithmetic, tuning curves, steering), the phase bench's calibration, the Van der Pol fits of the model bench, the record writers and the parallel-device merge of the extraction.

## Model benches

The model bench (model_agreement) steers the extracted core and the model with exactly the same tuning voltages, on the phase bench's staircase of end detuning at 2.400 GHz (both senses, the phase bench's calibration and inner trim at tt). In a whole sign-off run the core's two staircases are the phase bench's own, which ran on exactly these voltages. The bench prints the largest difference of any adjacent phase over the steps on which the core is locked, 4.62 degrees in the run in `.ci/run` on a clean clone of commit ecc567e. The model runs ahead of the core in the middle phase near the lock edge, which sets the figure ([Design review](design_review.rst), row 29).

The model noise bench (model_array_noise) runs the model alone at 1.25 V of tuning (2.44 GHz at tt) with a noise current across every tank, sized from .noise of the extracted core at its operating point, 16.3 pA/rtHz at a tank port. ngspice's trnoise sources cannot be seeded, so the sources are trrandom Gaussian steps with a fixed seed, each held for 20 ps, whose sigma gives the same density at the carrier. The phases come from zero crossings and their spectra from Welch's method. One VCO is the same model with the couplers taken out. In the run in `.ci/run` on a clean clone of commit ecc567e the single model VCO reads -117.2 dBc/Hz at 1 MHz and each output of the locked array -125.1 dBc/Hz, 7.9 dB lower. That is more than the 6.0 dB of four equal oscillators, because one record of each is short. The four VCOs run alone read -126.0 to -121.3 dBc/Hz at 2 MHz with their fixed seeds. An earlier design with a 56 um pair read 6.2 dB.

## Runs outside CI

| target | what it runs | record | recorded run |
|---|---|---|---|
| `make crossings` | each block's shortest bench at five crossings of the specification's ranges | results/crossings.csv and [Crossings of the specification's ranges](crossings.md) | commit 3771b47 |
| `make vco-mismatch` | 30 mismatch samples of two schematic VCOs with ewa_vco_wiring on one bias block, at tt | results/vco_mismatch.csv | commit ee931ba, its sign-off command run without the layout build |
| `make sweep-tuning` | tuning curves of the extracted core at the three corners | results/tuning_curves.csv | commit ee931ba |
| `make sweep-lock-transient` | the array bench's lock record at tt, extracted core | results/lock_transient.csv | commit ee931ba |
| `make sweep-phase-noise` | the terms of the phase-noise estimate at slow with 85 C, schematic VCO | results/phase_noise_terms.csv | commit ee931ba |
| `make sweep` | lock range and phase against end detuning on the model, with steps of the extracted core beside it | results/sweep_phase.csv, results/sweep_lock.csv | commit ee931ba |
| `make span-attempts` | model runs towards the stretch span | results/span_attempts.csv | commit ee931ba, on the model card of the run of commit ecc567e |

vco-mismatch and sweep write their tables even when a row misses, and sweep-tuning writes the corners that finished. Each of them keeps the run's exit status.

### Single-VCO mismatch

The vco_mismatch bench places two schematic VCOs on one bias block at the typical steering centre. For every sample it prints the frequency of VCO A, the difference of the two frequencies divided by sqrt(2) (offset_mhz), and the larger AM-to-FM of the two VCOs from a 5% step of every mirrored current. Because of that scaling the sigma of offset_mhz is the frequency sigma of one VCO, and the sigma from VCO to VCO, that of fa - fb, is sqrt(2) times larger.

| figure | value |
|---|---|
| frequency sigma of one VCO | 0.178 MHz |
| frequency sigma from VCO to VCO | 0.252 MHz |
| largest AM-to-FM | 14.3 MHz per volt of tank amplitude |

The figures are from the 30 fixed-seed samples of the recorded run (commit ee931ba, schematic VCO with ewa_vco_wiring). 0.178 MHz is the sample sigma of offset_mhz (0.178293 in the record), and 0.252 MHz is sqrt(2) times it, computed from the recorded samples. VCO A alone has a sigma of 0.373 MHz over the samples, because the difference cancels whatever moves both VCOs together, such as the bias block they share. Both frequency sigmas lie below the plan's target of 0.3 MHz, and the AM-to-FM lies below its 100 MHz/V.

### Bias start-up

The plot shows every bias output and vcg from the start of the 10 ns supply ramp at the three corners, on the extracted core (`python3 benches/plot_bias_startup.py`, commit ee931ba). The varactor gate taps vbg1 and vbg2 are not drawn. With the Miller capacitors on the power-up sinks they settle when hold falls, at 47 / 60 / 42 ns ([Design review](design_review.rst), rows 11 and 30).

![bias start-up](bias_startup.png)

## CPU and wall time

`.ci/run` on a clean clone of commit ee931ba with an empty HOME, the last CI run, took 42.6 minutes of wall time and 287 CPU minutes (time(1)) on 8 cores. The CI aims at 30 minutes, which this machine does not meet. The phase bench sets the wall time. The layout build and the sign-off command's own checks take the first 4 minutes and the three calibrations the next 7, while five tt mismatch samples wait for theirs. The five samples that start when the nominal runs end take another 11 to 16 minutes, and most other benches run in the last 11. Eight copies of one 20 ns whole-array transient side by side each took 1.67 times the CPU time of one alone (a one-off timing with ngspice -b, [Design failures](failures.md), Benches), so eight busy cores give less than five cores' worth of ngspice here.

The table gives the CPU time of one run of each bench at one corner, measured with time(1) around `signoff sim signoff/eiswave.toml BENCH --corner C -j 1` on the extracted core while other runs loaded the 8-core machine, so the figures are on the high side. A `signoff sim` of a bench that holds the core first checks the extracted core against its schematic, about 2 CPU minutes, which the figures marked (a) include. A whole sign-off run makes that check once. The last column is the wall time of each run in the CI run of commit ee931ba, read from its run folders, with every run sharing the 8 cores. signoff does not report the CPU time of a run.

| bench | corner | CPU minutes | runs in a sign-off | wall minutes a run in the last clean CI run (tt / slow / fast) |
|---|---|---|---|---|
| phase | tt with two mismatch samples | 31.7 (a) in all: 5 for the calibration the three runs share, the rest for twelve staircases | 3 corners and 10 samples | 20.5 / 20.4 / 18.7 (nominal, four processes each, 7 of it the calibration); samples 1 to 5 26.6 to 28.8, of which 7 waiting for the calibration; samples 6 to 10 10.9 to 16.0 |
| array | tt | 5.8 (a) | 3 | 5.3 / 5.0 / 4.9 |
| range | tt | 3.5 (a) | 1 | 3.3 |
| tuning | tt | 3.2 (a) | 3 here and 3 in ewa_core.toml | 0.8 / 0.9 / 0.7 |
| bias_startup | tt | 2.4 (a); about 10 s of it in a whole run | 3 | 0.1 / 0.1 / 0.2 |
| bias_sink | tt | 4.7 (a); about 50 s of it in a whole run | 3 | 0.9 / 0.8 / 0.8 |
| phase_noise | slow, 85 C | 2.3 | 1 | 3.7 |
| startup | slow | 0.7 | 1 | 0.8 |
| replica | tt | 0.06 | 3 | under 0.1 |
| model | tt | about 1 in a whole run, which reads the phase bench's calibration and its two first-LO staircases of the same nominal circuit, so only the block runs and the model's runs are its own; about 10 (a) alone | 1 | 0.5 |
| model_noise | tt | 1.1 | 1 | 1.2 |
| sweep | tt, slow and fast side by side | 99.9 for the whole `make sweep` with its layout build and extraction check, 37.7 minutes of wall time (commit c05c15b) | none, outside CI | not in CI |

The CPU figures are from commit 7c1210f, but those of phase and tuning are from commit e5be0a8, and those of bias_sink and the model benches from runs of commit d609366, whose tuning bench no longer steps through a tuning curve (the phase bench prints the steepest in-band chord of its own tuning search instead). The sign-off of the drawn core (DRC in both decks, LVS, the extraction check, the tuning bench and the layout fault) runs beside the whole-circuit configuration.

Earlier runs of `.ci/run` on a clean clone with an empty HOME, on the same 8-core machine:

| commit | wall time | what it showed |
|---|---|---|
| 3214ac0 | 1558 s (26.0 minutes; 1586 s for commit f97d609) | SIGNOFF PASS for ewa_core and SIGNOFF OPEN for eiswave, whose one open row, model_agreement, was on the pending list |
| 9624680 | 34.6 minutes | the mismatch samples also ran their staircases side by side ([Design failures](failures.md), Benches) |
| 1b21fb3 | 37.8 minutes, 231 CPU minutes | with the 120 uA tail references of that commit every row was met but model_agreement, 5.809 degrees against at most 5 ([Design failures](failures.md), Benches and Tried and taken back) |
| ecc567e | 45.3 minutes, 285 CPU minutes | SIGNOFF PASS for both configurations, with the nominal runs stepping two staircases at a time and 10 cores given to the whole-circuit configuration ([Design failures](failures.md), Benches) |
| ee931ba | 42.6 minutes, 287 CPU minutes | SIGNOFF PASS for both configurations with the figures of ecc567e to the last digit, the last CI run above |
| 3771b47 | 42.3 minutes, with `make crossings` running beside it | SIGNOFF PASS for both configurations with the same figures to the last digit, after adding the array bench's search below 0.9 V and refactoring the phase bench's calibration |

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
