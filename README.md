# eiswave-array

eiswave-array is a four-output LO source in SKY130 for a 2.4 GHz receiver that steers a four-antenna beam. Four identical NMOS cross-coupled LC VCOs are joined in a chain by pfet_01v8 devices in triode. Detuning only the two end VCOs, in opposite senses, makes the chain lock at the centre frequency with an equal phase step between neighbours, so the adjacent-output phase is tuned continuously by two voltages. A range pin chooses coarse steering (weak coupling, wide span) or fine steering (strong coupling). Each output is buffered by a differential source follower that drives 150 fF of mixer switch gates.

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

The core (ewa_core) is four ewa_vco cells and three ewa_coupler cells, with half-width dummy couplers on the end tanks so that every VCO carries the same coupler capacitance. ewa_replica forces one coarse coupler segment to a res_high_po reference and so sets the coupler gate line vcg at every corner. All circuits are hand-written SPICE in cells/, one block a file. The datasheet for integrating the IP is doc/datasheet.md.

## Results

Figures from the schematic and from the drawn core's extraction stand side by side. The benches that hold the core (range, array, tuning, bias_startup, bias_sink) ran twice: once on the extracted core, which is what sign-off judges, and once with `--schematic`. The phase bench ran on the extracted core only, because its 2.400 GHz LO lies below the schematic core's band (a). The benches of one VCO (startup, phase_noise) and of the replica hold no core; they simulate the schematic VCO with ewa_vco_wiring, the capacitance that the drawn core adds to one VCO as read off its extraction. All are ngspice runs with the kit's models.

| figure | limit | schematic | extracted core | corners | bench |
|---|---|---|---|---|---|
| adjacent-output phase span, coarse | at least 45 deg | not run (a) | 54.47 / 57.50 / 52.77 deg | tt / slow / fast | phase |
| phase spread over the span up to 45 deg | at most 5 deg | not run (a) | 1.66 / 2.61 / 1.81 deg | tt / slow / fast | phase |
| phase spread, worst of 10 mismatch samples | at most 8 deg | not run (a) | 6.61 deg | tt | phase |
| fine over coarse slope | at most 0.5 | 0.393 | 0.394 | tt | range |
| lock time from the supply ramp, 2.44 GHz, 45 deg | at most 150 ns | 85 / no value (a) / 70 ns | 90 / 95 / 90 ns | tt / slow / fast | array |
| smallest output swing, peak differential | at least 0.4 V | 0.464 / no value (a) / 0.463 V | 0.472 / 0.458 / 0.469 V | tt / slow / fast | array |
| total power | at most 60 mW | 43.4 mW (50.2 at fast) | 43.4 mW (37.0 / 50.4 at slow / fast) | tt | array |
| free-running frequency, tuning at the supply | at most 2.30 GHz | **2.393 / 2.450 / 2.393** GHz (a) | 2.229 / 2.266 / 2.234 GHz | tt / slow / fast | tuning |
| free-running frequency, tuning at 0 V | at least 2.60 GHz | 3.036 / 2.988 / 3.072 GHz (a) | 2.682 / 2.642 / 2.714 GHz | tt / slow / fast | tuning |
| bias outputs and vcg within 2% (project's own row) | at most 30 ns | 25.8 / 29.9 / 26.9 ns | 24.8 / 29.5 / 28.6 ns | tt / slow / fast | bias_startup |
| power-up sink loops, worst phase margin (project's own rows) | at least 45 deg | vbg1 71.6 / 75.5 / 69.2, vbg2 55.1 / 59.7 / 51.0 deg | vbg1 71.6 / 75.6 / 69.3, vbg2 54.4 / 59.3 / 50.5 deg | tt / slow / fast | bias_sink |
| start-up margin gm Rp / 2 | at least 2 | 2.77 | no core | slow | startup |
| single-VCO swing in transient | at least 0.4 V | 0.489 V | no core | slow | startup |
| replica loop phase margin | at least 45 deg | 72.5 / 62.2 / 78.0 deg | no core | tt / slow / fast | replica |
| phase noise at 1 MHz, estimate | at most -112 dBc/Hz | -114.05 dBc/Hz | no core | slow, 85 C | phase_noise |
| model against extracted core, largest adjacent-phase difference | at most 5 deg | no core | 4.62 deg (b) | tt | model |
| coarse span (stretch) | at least 60 deg | not run (a) | 54.47 deg | tt | phase |
| model array noise below one VCO (stretch) | at least 5 dB | model: 7.9 dB (b) | | tt | model_noise |

The single-VCO mismatch run (`make vco-mismatch`, outside CI: two VCOs on one bias block at the typical steering centre, 30 fixed-seed samples, schematic VCO with ewa_vco_wiring) gives a VCO-to-VCO frequency sigma of 0.178 MHz and at most 14.3 MHz per volt of tank amplitude of AM-to-FM; results/vco_mismatch.csv holds every sample with its command and commit (ee931ba).

The sweep run (`make sweep`, outside CI) steers the Van der Pol model (model/ewa_array.va) from zero end detuning to past its lock edge in both senses, at every corner and in both ranges, with its parameters taken from that corner's and range's own block simulations of the extracted core. Beside it, one staircase of the extracted core a corner and range runs on the same tuning voltages and stops after its first unlocked step. Both are steered at the phase bench's 2.400 GHz LO with its inner trim, and every step after the first ramps the tuning over 50 ns and holds it for 100 ns. The model's edge is the last locked step of a staircase whose steps are 0.005 of the coupling rate near the edge, and it is the same in both senses. The coupling rate is the extracted core's end detuning over sin(phase) at small detuning: the phase bench's own figure in coarse mode and the core staircase's first step in fine mode. results/sweep_phase.csv holds the phase curves (36 model points a sense and the core's steps) and results/sweep_lock.csv the edges, each with its command and commit (ee931ba).

| corner | range | coupling rate, extracted core | lock edge, model | edge over coupling rate | extracted core, last locked / first unlocked step | largest phase difference, extracted core against model |
|---|---|---|---|---|---|---|
| tt | coarse | 29.83 MHz | ±22.97 MHz | 0.770 | 22.28 / 23.66 MHz | 4.53 deg |
| tt | fine | 76.06 MHz | ±48.18 MHz | 0.633 | 49.63 / 53.00 MHz | 3.19 deg |
| slow | coarse | 28.74 MHz | ±21.99 MHz | 0.765 | 22.65 / 24.19 MHz | 8.53 deg |
| slow | fine | 72.97 MHz | ±45.56 MHz | 0.624 | 46.93 / 50.11 MHz | 5.89 deg |
| fast | coarse | 32.95 MHz | ±24.55 MHz | 0.745 | 23.81 / 25.29 MHz | 2.97 deg |
| fast | fine | 83.58 MHz | ±50.91 MHz | 0.609 | 52.44 / 56.00 MHz | 3.66 deg |

In coarse mode the core loses lock between 0.97 and 1.03 times the model's edge at tt and fast, and holds a little further at slow, to between 1.03 and 1.10 times, as it does in fine mode at every corner. The phase difference grows towards the edge. Up to 0.9 of the model's edge it is at most 5.97 deg (slow, coarse), and the largest, 8.53 deg, is at 0.97 of it, where the model's middle phase runs ahead of the outer two (61.7 deg against 55.2 and 56.8 deg) and the core's stays close to them (53.2 deg against 51.4 and 51.1 deg). The specification holds the model to 5 degrees at tt only, where the largest difference here is 4.53 deg. We ramp the steps because 1 ns steps threw the model out of lock about 5% below this edge (tt, coarse).

doc/bias_startup.png shows every bias output and vcg from the start of the 10 ns supply ramp at the three corners, on the extracted core (`python3 benches/plot_bias_startup.py`, commit ee931ba). The varactor gate taps vbg1 and vbg2 are not drawn. With the Miller capacitors on the power-up sinks they settle when hold falls, at 47 / 60 / 42 ns (design review, rows 11 and 30).

![bias start-up](doc/bias_startup.png)

(a) The fixed tank MIMs are sized for the drawn core, which adds about 0.4 pF to each tank node. The schematic core carries none of that capacitance, so it tunes about 250 MHz higher (2.39 to 3.04 GHz at tt), misses tuning_low, and the 2.400 GHz LO of the phase bench, and at slow the 2.44 GHz LO of the array bench, lie below its band: those runs stop with no value. Its figures show the circuit without its layout, not a design point; the extracted core is the one judged.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every binding row is met at every corner, model_agreement included. signoff/pending holds two rows, each with three recorded attempts: the bottom of the band at ss with low passives, where no attempt keeps the phase-noise row (doc/crossings.md), and the stretch span (results/span_attempts.csv). The start-up margin at the hot crossings of the specification's ranges, which missed with the 56/0.15 pair, is met since the pair was widened to 72/0.15 (doc/design_review.rst, row 31).

Last CI run. `.ci/run` on a clean clone of commit ee931ba with an empty HOME ended in SIGNOFF PASS for ewa_core and for eiswave, with the figures of the table above, the same to the last digit as in the same run of commit ecc567e. It took 42.6 minutes of wall time on 8 cores, so the 30-minute aim of the CI is not met on this machine. The phase bench sets it. The layout build and the sign-off command's own checks take the first 4 minutes and the three calibrations the next 7, while five tt mismatch samples wait for theirs; the five samples that start when the nominal runs end take another 11 to 16 minutes, and most other benches run in the last 11 (table below). Eight copies of one 20 ns whole-array transient side by side each took 1.67 times the CPU time of one alone (a one-off timing with ngspice -b, doc/failures.md, Benches), so eight busy cores give less than five cores' worth of ngspice here. The same run took 37.8 minutes for commit 1b21fb3 and 45.3 minutes for commit ecc567e, whose nominal runs stepped two staircases at a time on 10 cores (doc/failures.md, Benches). The same run of commit 3771b47, which adds the array bench's search below 0.9 V and refactors the phase bench's calibration, ended in SIGNOFF PASS for both configurations with the same figures to the last digit, in 42.3 minutes with `make crossings` running beside it.

Runs. Extracted core and the benches without a core: `.ci/run` on a clean clone of commit ecc567e with an empty HOME (SIGNOFF PASS for both configurations). Schematic: `signoff sim signoff/eiswave.toml range array tuning bias_startup bias_sink --schematic -j 3 --out build/schematic` of commit ee931ba, whose cells are those of ecc567e. The phase bench steers at both edges of the receiver band (2.400 and 2.4835 GHz) and reports the worse edge. The end detuning of each step is a share of that LO's own coupling rate, and the inner input is trimmed for each LO at 0.69 of it (46 to 48 degrees), once per corner on nominal devices, and mismatch samples keep that trim. The phase-noise figure is an estimate from .noise, AC and transient runs, not a periodic noise analysis: Leeson part -117.2 dBc/Hz, FM of the 300 ohm tuning source -123.2, of the varactor gate feeds -119.6 and of the gate bias -123.4, at a peak in-band Kvco of 0.400 GHz/V.

## The drawn core

layout/ewa_core.tcl draws ewa_core in Magic from the kit's device generators: one VCO cell placed four times at an equal pitch, the couplers midway between neighbouring tanks, half-width dummy couplers at the ends, the pair interdigitated with dummy fingers, three varactor sub-banks and their MIMs mirrored about each VCO's axis, every varactor gate contacted at both ends, the coupler gate lines vcg and vcgf shielded, and the inductor ports on m5 at the top edge. `make layout` builds the GDS, runs Magic's flat extraction with sign-off's settings (ext2spice lvs, cthresh 0, junction areas distributed over the devices of a node) and merges identical parallel devices: 4784 devices become 132 instances, and all 331 capacitors (15.2 pF) are kept. Every build remakes it.

| figure | value | source |
|---|---|---|
| size | 1050.6 x 123.5 um, 0.130 mm2 (goal at most 0.15 mm2) | layout script |
| DRC | clean in the kit's KLayout deck and in Magic's full rules | `signoff run signoff/ewa_core.toml` in `.ci/run` of commit ecc567e |
| LVS | matched against cells/ewa_core.sp | same run |
| core tuning ends | 2.229 / 2.266 / 2.234 GHz at the supply, 2.682 / 2.642 / 2.714 GHz at 0 V (tt / slow / fast) | same run, extracted core |
| planted layout fault | an end dummy drawn without its mirror, caught by LVS | same run |

The drawing adds about 0.4 pF to each tank node (Magic's extraction in make layout, as read into cells/ewa_vco_wiring.sp), more than the plan's budget of 0.35 pF of fixed capacitance for pair, buffer, couplers, dummies and wiring together, so the fixed tank MIMs are 13 x 13 um instead of 20 x 20 um. doc/ewa_core.png is the drawn core, made by layout/plot.py (`make plot`, with KLayout's Python module) from the GDS of commit ecc567e, whose cross-coupled pairs have 9 um fingers (72/0.15 in all).

![drawn core](doc/ewa_core.png)

## The model

model/ewa_array.va is a Verilog-A model of the array, which OpenVAF compiles into build/ewa_array.osdi (`make model`, and so every build). It holds four Van der Pol oscillators. Each tank is an inductor L from vdd in two halves, a capacitance C(vt) = c0 + c1 x + c2 x^2 + c3 x^3 with x = vt - vc, a loss G, and the pair's current -a v + b v^3, so the tank's net conductance at amplitude A is G - a + (3/4) b A^2. Like tank nodes of neighbouring VCOs are joined by a triode channel whose current is F(v_from) - F(v_to), with F = beta/2 q^2 and q = 2 s ln(1 + exp((v - v0) / 2s)), so the channel's conductance with both ends at v is beta (v - v0) in strong inversion and it turns off smoothly below v0. It has no event or timing constructs, which OpenVAF gets wrong.

The model bench takes every parameter from runs of the extracted core at the same corner, through the sign-off header and netlist:

| parameter | block run | tt value |
|---|---|---|
| a, b | tank-port current against differential voltage (all four tanks alike, 400 ns ramps up and down), fitted over one cycle at the amplitude where the pair cancels G | 5.21 mS, 7.19 mS/V^2 (amplitude 0.651 V) |
| G | AC admittance of the loaded tanks at resonance, less the pair's slope at 0 V | 2.93 mS |
| L | AC admittance of one ewa_inductor alone, as a parallel inductance at resonance | 3.02 nH |
| C(vt) | the phase bench's tuning search of the whole array (cubic through the four levels nearest the LO, C = 1 / (L (2 pi f)^2)) | 1.451 pF at 1.328 V |
| beta, v0, s | conductance of one coupler side against the voltage of both its ends, fitted over the tank's swing | 4.08 mA/V^2, 1.541 V, 40.6 mV |

The model bench steers the extracted core and the model with exactly the same tuning voltages, on the phase bench's staircase of end detuning at 2.400 GHz (both senses, the phase bench's calibration and inner trim at tt; in a whole sign-off run the core's two staircases are the phase bench's own, which ran on exactly these voltages), and prints the largest difference of any adjacent phase over the steps on which the core is locked. The model runs ahead of the core in the middle phase near the lock edge, which sets the figure (design review, row 29).

The model noise bench runs the model alone at 1.25 V of tuning (2.44 GHz at tt) with a noise current across every tank, sized from .noise of the extracted core at its operating point: 16.3 pA/rtHz at a tank port. ngspice's trnoise sources cannot be seeded, so the sources are trrandom Gaussian steps with a fixed seed, each held for 20 ps, whose sigma gives the same density at the carrier. The phases come from zero crossings and their spectra from Welch's method. One VCO is the same model with the couplers taken out. In its run the single model VCO reads -117.2 dBc/Hz at 1 MHz and each output of the locked array -125.1 dBc/Hz, 7.9 dB lower. That is more than the 6.0 dB of four equal oscillators, because one record of each is short: the four VCOs run alone read -126.0 to -121.3 dBc/Hz at 2 MHz with their fixed seeds. An earlier design with a 56 um pair read 6.2 dB.

(b) Model bench and model noise bench: their runs in `.ci/run` on a clean clone of commit ecc567e.

## Planted faults

Each planted fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project, and each must make the named check fail.

| fault | slip | caught by |
|---|---|---|
| dummy_unmirrored | an end dummy coupler drawn without its mirror | LVS of the drawn core (signoff/ewa_core.toml) |
| tail_half_width | the VCO tail given half its total width, per-finger width taken for the total | startup_margin |
| inductor_series_r | each inductor half given the whole inductor's 3.84 ohm of series resistance | startup_margin (1.479 against at least 2) |

The inductor fault moves the model's parameters: on the patched netlist the model bench's block runs read G = 4.67 mS instead of 2.87 mS and an amplitude of 0.364 V instead of 0.660 V at 1.25 V of tuning (benches/model.py parameters() run on the sign-off netlist of commit 68a6c44 with the patch applied). The startup figure is from `signoff sim signoff/eiswave.toml startup` on a copy of commit 68a6c44 with the patch applied.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current into a diode-connected nfet |
| vtune1, vtune4 | input | tuning of VCO 1 and VCO 4, 0 V to vdd |
| vtune_in | input | tuning of VCO 2 and VCO 3, fixed per corner and LO while steering |
| range | input | low for coarse steering, high for fine |
| out1p, out1n ... out4p, out4n | output | buffered outputs, each side loaded by 150 fF |

A phase is positive when output k leads output k + 1. Positive end detuning (vtune1 lower, vtune4 higher) raises VCO 1, lowers VCO 4 and gives positive phases.

## Use

The sign-off command `signoff` must be installed (it is on the project's machines). It runs every bench at the typical, slow and fast corners and holds each figure to the specification; only a last line of SIGNOFF PASS is signed off. ngspice 45 with its shared library (libngspice), OpenVAF, Magic and KLayout with the sky130A kit under $PDK_ROOT, Python 3 with numpy, and pytest are needed too.

| command | what it does |
|---|---|
| `make layout` | draws the core, extracts it and merges its parallel devices (build/layout/) |
| `make model` | compiles the Van der Pol model with OpenVAF (build/ewa_array.osdi) |
| `make demo` | the whole array at typical, steered to 45 degrees at 2.44 GHz, with its frequency, swings and phases |
| `make test` | the measurement tests, then both sign-off configurations side by side (the command that CI runs) |
| `make plot` | doc/ewa_core.png from the drawn core |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (results/crossings.csv, doc/crossings.md) |
| `make vco-mismatch` | 30 mismatch samples of two VCOs on one bias block, outside CI (results/vco_mismatch.csv) |
| `make sweep-tuning` | tuning curves of the extracted core at the three corners, free-running and locked, outside CI (results/tuning_curves.csv) |
| `make sweep-lock-transient` | per-cycle swing, phase and frequency of the array bench's lock record at tt, outside CI (results/lock_transient.csv) |
| `make sweep-phase-noise` | the phase-noise estimate's terms, outside CI (results/phase_noise_terms.csv) |
| `make datasheet-data` | the three runs above |
| `make datasheet-plots` | the datasheet's figures in doc/ from the recorded tables, all of them or those that FIGURES names |
| `make sweep` | lock range and phase against end detuning on the model at every corner and in both ranges, with steps of the extracted core beside it, outside CI (results/sweep_phase.csv, results/sweep_lock.csv) |
| `make sweep-phase`, `make sweep-lock` | the same run, recording one of the two tables |

`make demo` and `make test` install numpy and pytest with pip where they are missing, and `make datasheet-plots` installs matplotlib.

CPU time of one run of each bench at one corner, measured with time(1) around `signoff sim signoff/eiswave.toml BENCH --corner C -j 1` on the extracted core while other runs loaded the 8-core machine, so the figures are on the high side. A `signoff sim` of a bench that holds the core first checks the extracted core against its schematic, about 2 CPU minutes, which the figures marked (c) include; a whole sign-off run makes that check once.

| bench | corner | CPU minutes | runs in a sign-off | wall minutes a run in the last clean CI run (tt / slow / fast) |
|---|---|---|---|---|
| phase | tt with two mismatch samples | 31.7 (c) in all: 5 for the calibration the three runs share, the rest for twelve staircases | 3 corners and 10 samples | 20.5 / 20.4 / 18.7 (nominal, four processes each, 7 of it the calibration); samples 1 to 5 26.6 to 28.8, of which 7 waiting for the calibration; samples 6 to 10 10.9 to 16.0 |
| array | tt | 5.8 (c) | 3 | 5.3 / 5.0 / 4.9 |
| range | tt | 3.5 (c) | 1 | 3.3 |
| tuning | tt | 3.2 (c) | 3 here and 3 in ewa_core.toml | 0.8 / 0.9 / 0.7 |
| bias_startup | tt | 2.4 (c); about 10 s of it in a whole run | 3 | 0.1 / 0.1 / 0.2 |
| bias_sink | tt | 4.7 (c); about 50 s of it in a whole run | 3 | 0.9 / 0.8 / 0.8 |
| phase_noise | slow, 85 C | 2.3 | 1 | 3.7 |
| startup | slow | 0.7 | 1 | 0.8 |
| replica | tt | 0.06 | 3 | under 0.1 |
| model | tt | about 1 in a whole run, which reads the phase bench's calibration and its two first-LO staircases of the same nominal circuit, so only the block runs and the model's runs are its own; about 10 (c) alone | 1 | 0.5 |
| model_noise | tt | 1.1 | 1 | 1.2 |
| sweep | tt, slow and fast side by side | 99.9 for the whole `make sweep` with its layout build and extraction check, 37.7 minutes of wall time (commit c05c15b) | none, outside CI | not in CI |

The last column is the wall time of each run of `.ci/run` on a clean clone of commit ee931ba, from its run folders, with every run sharing the 8 cores; signoff does not report CPU time a run. The whole run took 287 CPU minutes by time(1). The CPU figures are from commit 7c1210f, but phase and tuning from commit e5be0a8, bias_sink and the model benches from this change's own runs, whose tuning bench no longer steps through a tuning curve (the phase bench prints the steepest in-band chord of its own tuning search instead). The sign-off of the drawn core (DRC in both decks, LVS, the extraction check, the tuning bench and the layout fault) runs beside the whole-circuit configuration. `.ci/run` on a clean clone of commit 3214ac0, with an empty HOME, took 1558 s (26.0 minutes; 1586 s for commit f97d609) of wall time on 8 cores and ended in SIGNOFF PASS for ewa_core and SIGNOFF OPEN for eiswave, whose one open row, model_agreement, is on the pending list. The same run of commit 9624680, whose mismatch samples also ran their staircases side by side, took 34.6 minutes (doc/failures.md, Benches).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the SPICE subcircuits, one block a file |
| layout/ | the Magic script of the drawn core, its extraction script, the parallel-device merge and the plot script |
| model/ | the Verilog-A Van der Pol model of the array |
| benches/ | ngspice decks and the Python scripts that run and measure them |
| eiswave/ | the measurement package: zero-crossing phase, period-averaged frequency, lock and slip detection, tank and Leeson arithmetic, tuning curves, steering |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| crossings/ | the configuration and runner of the crossings |
| sweeps/ | the configurations, benches and recorders of the runs outside CI that results/ holds |
| results/ | recorded runs outside CI, each with its command and commit |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | datasheet and its plot script, design review table, design failure notes, crossings record and plots |
