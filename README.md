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

The core (ewa_core) is four ewa_vco cells and three ewa_coupler cells, with half-width dummy couplers on the end tanks so that every VCO carries the same coupler capacitance. ewa_replica forces one coarse coupler segment to a res_high_po reference and so sets the coupler gate line vcg at every corner. All circuits are hand-written SPICE in cells/, one block a file. The [datasheet](doc/datasheet.md) covers integrating the IP, and the [verification page](doc/verification.md) covers how it is verified, with the run times, the sweeps and the runs outside CI.

## Results

All figures are ngspice runs with the kit's models. The first table holds the benches that simulate the drawn core (range, array, tuning, bias_startup, bias_sink and phase), which are judged on its extraction. All of them but the phase bench ran a second time on the schematic core alone, without the capacitance that its drawn wiring adds (`--schematic`). The phase bench ran on the extracted core only, because its 2.400 GHz LO lies below that core's band (a).

| figure | limit | schematic core, without its drawn wiring | extracted core | corners | bench |
|---|---|---|---|---|---|
| adjacent-output phase span, coarse | at least 45 deg | not run (a) | 54.45 / 57.50 / 52.70 deg | tt / slow / fast | phase |
| phase spread from about 11 deg up to the first step of 45 deg | at most 5 deg | not run (a) | 2.73 / 4.69 / 2.47 deg | tt / slow / fast | phase |
| phase spread, worst of 10 mismatch samples | at most 8 deg | not run (a) | 6.57 deg | tt | phase |
| fine over coarse slope | at most 0.5 | 0.393 | 0.394 | tt | range |
| lock time from the supply ramp, 2.44 GHz, 45 deg | at most 150 ns | 85 / no value (a) / 70 ns | 90 / 95 / 90 ns | tt / slow / fast | array |
| smallest output swing, peak differential | at least 0.4 V | 0.464 / no value (a) / 0.463 V | 0.472 / 0.458 / 0.469 V | tt / slow / fast | array |
| total power | at most 60 mW | 43.4 mW (50.2 at fast) | 43.4 mW (37.0 / 50.4 at slow / fast) | tt | array |
| free-running frequency, tuning at the supply | at most 2.30 GHz | **2.393 / 2.450 / 2.393** GHz (a) | 2.229 / 2.266 / 2.234 GHz | tt / slow / fast | tuning |
| the same at ff, 1.62 V, -40 C (project's own row tuning_low_fast_cold, **missed**, on the pending list) | at most 2.30 GHz | not run | **2.3245 GHz** | fast at 1.62 V, -40 C | tuning |
| free-running frequency, tuning at 0 V | at least 2.60 GHz | 3.036 / 2.988 / 3.072 GHz (a) | 2.682 / 2.642 / 2.714 GHz | tt / slow / fast | tuning |
| bias outputs and vcg within 2% (project's own row) | at most 30 ns | 25.8 / 29.9 / 26.9 ns | 24.8 / 29.5 / 28.6 ns | tt / slow / fast | bias_startup |
| power-up sink loops, worst phase margin (project's own rows) | at least 45 deg | vbg1 71.6 / 75.5 / 69.2, vbg2 55.1 / 59.7 / 51.0 deg | vbg1 71.6 / 75.6 / 69.3, vbg2 54.4 / 59.3 / 50.5 deg | tt / slow / fast | bias_sink |
| coarse span (stretch) | at least 60 deg | not run (a) | 54.45 deg | tt | phase |
| couplers' peak gate voltage against a tank node, from the supply ramp (printed, not judged) | thin-oxide rating 1.98 V | not run | 1.428 / 1.539 / 1.362 V | tt / slow / fast | array |

The benches of one VCO (startup, phase_noise, stress) hold no core. They simulate one schematic VCO with ewa_vco_wiring, the capacitance that the drawn core adds to one VCO as read off its extraction. The replica bench simulates the schematic replica with the schematic couplers on vcg, and the two model rows come from the Van der Pol model fitted to the extracted core.

| figure | limit | value | source | corners | bench |
|---|---|---|---|---|---|
| start-up margin gm Rp / 2 | at least 2 | 2.77 | schematic VCO with ewa_vco_wiring | slow | startup |
| single-VCO swing in transient | at least 0.4 V | 0.489 V | schematic VCO with ewa_vco_wiring | slow | startup |
| replica loop phase margin | at least 45 deg | 72.5 / 62.2 / 78.0 deg | schematic replica | tt / slow / fast | replica |
| phase noise at 1 MHz, estimate | at most -112 dBc/Hz | -114.05 dBc/Hz | schematic VCO with ewa_vco_wiring | slow, 85 C | phase_noise |
| model against extracted core, largest adjacent-phase difference from about 11 deg | at most 5 deg | 4.47 deg (b) | model against extracted core | tt | model |
| largest peak gate-source, gate-drain or drain-source voltage of one VCO on its loads, tuning at 0 V and at the supply (project's own row, **missed**, on the pending list) | at most 1.98 V | **2.147 / 2.151 V**, bank A's gate oxide | schematic VCO with ewa_vco_wiring | fast at 85 / -40 C | stress |
| model array noise below one VCO (stretch) | at least 5 dB | 7.9 dB (b) | model, with noise sized from the extracted core | tt | model_noise |

(a) The fixed tank MIMs are sized for the drawn core, which adds about 0.4 pF to each tank node. The schematic core carries none of that capacitance, so it tunes about 250 MHz higher (2.39 to 3.04 GHz at tt), misses tuning_low, and the 2.400 GHz LO of the phase bench, and at slow the 2.44 GHz LO of the array bench, lie below its band. Those runs stop with no value. Its figures show the circuit without its layout, not a design point, and the extracted core is the one judged.

(b) Model bench and model noise bench: their runs in `.ci/run` on a clean clone of commit fa2b315.

The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Every binding row of the specification is met at these three corners, model_agreement included. The bottom of the band is not met at every crossing of the supply and temperature ranges: at ff, 1.62 V, -40 C with the fast corner's passives the tuning inputs at the supply give 2.3245 GHz against at most 2.30. There bank C's oxide holds only 3/8 of the supply, which the cold threshold leaves short of inversion. The project's row tuning_low_fast_cold judges that case, and three attempts at the gate taps met it but each lost model_agreement ([Design failures](doc/failures.md), VCO and tank). The project's own device_stress row is not met either: bank A's varactor gates sit on vss while their source and drain follow the tuning input, so with the tuning input at the supply their oxide sees the whole supply plus the coupled tank swing. Three gate biases met the 1.98 V rating, and each moved bank A's C-V step into the band and lost model_agreement or phase_noise ([Design failures](doc/failures.md), VCO and tank), so the whole-circuit sign-off ends in SIGNOFF OPEN with both rows on the pending list.

signoff/pending holds seven rows: device_stress, tuning_low_fast_cold and the bottom of the band at ss with low passives, where no attempt keeps the phase-noise row ([Crossings of the specification's ranges](doc/crossings.md)), each with three recorded attempts; the stretch span (results/span_attempts.csv); and the follower, the bias bank and the replica, which are not drawn yet. `.ci/run` prints the list after the verdicts. The start-up margin at the hot crossings of the specification's ranges, which missed with the 56/0.15 pair, is met since the pair was widened to 72/0.15 ([Design review](doc/design_review.rst), row 31).

Runs. Extracted core and the benches without a core: `.ci/run` on a clean clone of commit fa2b315 with an empty HOME (SIGNOFF PASS for ewa_core, SIGNOFF OPEN for eiswave with device_stress and tuning_low_fast_cold open). Its circuits are those of commit ecc567e, and every figure on this page that the run of commit 87076b9 also made is the same. Schematic core without its drawn wiring: `signoff sim signoff/eiswave.toml range array tuning bias_startup bias_sink --schematic -j 3 --out build/schematic` of commit ee931ba, whose cells are those of ecc567e. The phase bench steers at both edges of the receiver band (2.400 and 2.4835 GHz) and reports the worse edge. The end detuning of each step is a share of that LO's own coupling rate, from 0.20 of it (about 11 degrees) in the nominal runs and from 0.60 (about 37 degrees) in the mismatch samples. The inner input is trimmed for each LO at 0.69 of it (46 to 49 degrees), once per corner on nominal devices, and every run, a sample too, makes that calibration for itself. The spread row's worst figure, 4.69 degrees at slow, is the first step at 2.4835 GHz, where the trim made near 47 degrees leaves the ends and the inner VCOs apart. The phase-noise figure is an estimate from .noise, AC and transient runs, not a periodic noise analysis: Leeson part -117.2 dBc/Hz, FM of the 300 ohm tuning source -123.2, of the varactor gate feeds -119.6 and of the gate bias -123.4, at a peak in-band Kvco of 0.400 GHz/V.

`.ci/run` on a clean clone of commit fa2b315 with an empty HOME took 15.2 minutes of wall time and 106.4 CPU minutes on 8 cores, in the range of 89.2 to 115.2 CPU minutes that earlier runs of the same benches took. The row tuning_low_fast_cold adds one tuning run, about 0.25 CPU minutes. Against runs of commit f5d4c03 beside them on the same machine the benches that now calibrate themselves cost 1.29 to 1.41 times the CPU time, 1.34 on average. The [verification page](doc/verification.md) gives the time of every bench and of the earlier CI runs.

## Use

The project needs the sign-off command `signoff` (it is installed on the project's machines), together with ngspice 45 and its shared library (libngspice), OpenVAF, Magic and KLayout with the sky130A kit under $PDK_ROOT, Python 3 with numpy, and pytest. `signoff` runs every bench of a configuration at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make layout` | draws the core, extracts it and merges its parallel devices (build/layout/) |
| `make model` | compiles the Van der Pol model with OpenVAF (build/ewa_array.osdi) |
| `make demo` | the whole array at typical, steered to 45 degrees at 2.44 GHz, with its frequency, swings and phases |
| `make unit` | the measurement tests alone |
| `make test` | the measurement tests, then both sign-off configurations side by side (the command that CI runs; `.ci/run` prints signoff/pending after it and then repeats the verdict lines) |
| `make plot` | doc/ewa_core.png from the drawn core |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (results/crossings.csv, doc/crossings.md) |
| `make vco-mismatch` | 30 mismatch samples of two VCOs on one bias block, outside CI (results/vco_mismatch.csv) |
| `make sample-staircase` | three typical mismatch samples of the phase bench on the nominal staircase from about 12 degrees, outside CI (results/sample_staircase.csv) |
| `make sweep-tuning` | tuning curves of the extracted core at the three corners, free-running and locked, outside CI (results/tuning_curves.csv) |
| `make sweep-lock-transient` | per-cycle swing, phase and frequency of the array bench's lock record at tt, outside CI (results/lock_transient.csv) |
| `make sweep-phase-noise` | the phase-noise estimate's terms, outside CI (results/phase_noise_terms.csv) |
| `make datasheet-data` | the three runs above |
| `make datasheet-plots` | the datasheet's figures in doc/ from the recorded tables, all of them or those that FIGURES names |
| `make sweep` | lock range and phase against end detuning on the model at every corner and in both ranges, with steps of the extracted core beside it, outside CI (results/sweep_phase.csv, results/sweep_lock.csv) |
| `make sweep-phase`, `make sweep-lock` | the same run, recording one of the two tables |
| `make span-attempts` | model runs towards the stretch span from the model card of a sign-off run at tt, outside CI (results/span_attempts.csv) |

`make demo` and `make test` install numpy and pytest with pip where they are missing, and `make datasheet-plots` installs matplotlib.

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

## The drawn core

layout/ewa_core.tcl draws ewa_core in Magic from the kit's device generators: one VCO cell placed four times at an equal pitch, the couplers midway between neighbouring tanks, half-width dummy couplers at the ends, the pair interdigitated with dummy fingers, three varactor sub-banks and their MIMs mirrored about each VCO's axis, every varactor gate contacted at both ends, the coupler gate lines vcg and vcgf shielded, and the inductor ports on m5 at the top edge. `make layout` builds the GDS, runs Magic's flat extraction with sign-off's settings (ext2spice lvs, cthresh 0, junction areas distributed over the devices of a node) and merges identical parallel devices. 4784 devices become 132 instances, and all 331 capacitors (15.2 pF) are kept. Every build remakes it.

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
| C(vt) | the bench's own tuning search of the whole array, as the phase bench makes it (cubic through the four levels nearest the LO, C = 1 / (L (2 pi f)^2)) | 1.451 pF at 1.328 V |
| beta, v0, s | conductance of one coupler side against the voltage of both its ends, fitted over the tank's swing | 4.08 mA/V^2, 1.541 V, 40.6 mV |

The tt values are from the model bench's run in `.ci/run` on a clean clone of commit fa2b315, the same as in those of commits 87076b9 and ecc567e. The model bench then steers the model and the extracted core on the same tuning voltages (model_agreement), and the model noise bench sets one model VCO against the locked model array (model_array_noise). The verification page describes both.

## Planted faults

Each planted fault is a patch in tests/faults/ that the sign-off command applies to a copy of the project, and each must make the named check fail.

| fault | slip | caught by |
|---|---|---|
| dummy_unmirrored | an end dummy coupler drawn without its mirror | LVS of the drawn core (signoff/ewa_core.toml) |
| tail_half_width | the VCO tail given half its total width, per-finger width taken for the total | startup_margin |
| inductor_series_r | each inductor half given the whole inductor's 3.84 ohm of series resistance | startup_margin (1.479 against at least 2) |

The startup figure of the inductor fault is from `signoff sim signoff/eiswave.toml startup` on a copy of commit 68a6c44 with the patch applied. The verification page gives the model parameters that the same fault moves.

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
| doc/ | datasheet and its plot script, verification page, design review table, design failure notes, crossings record and plots |
