# Crossings of the specification's ranges

The specification's corners put slow transistors with a low, cold supply and fast ones with a high, hot supply, with the passives on the same side (slow: resistors and capacitors high; fast: low). The ranges allow other crossings too. Each block's shortest bench was run once at six of them, outside CI:

| case | transistors | supply | temperature | resistors and capacitors | how it is reached |
|---|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 85 C | high | corner slow with `--at temp=85` |
| fast_cold | ff | 1.98 V | -40 C | low | corner fast with `--at temp=-40` |
| fast_hot_low | ff | 1.62 V | 85 C | low | corner fast with `--at vdd=1.62 --at temp=85` |
| fast_cold_low | ff | 1.62 V | -40 C | low | corner fast with `--at vdd=1.62 --at temp=-40` |
| ss_passives_low | ss | 1.62 V | -40 C | low | corner ss_passives_low of crossings/crossings.toml |
| ff_passives_high | ff | 1.98 V | 85 C | high | corner ff_passives_high of crossings/crossings.toml |

crossings/crossings.toml includes the sign-off configuration and adds the two passives-against-transistors corners, so they never run in CI. The benches are startup (one VCO with its bias and buffer), replica (the coupler gate loop), tuning (the core's free-running ends) and array (the whole circuit from the supply ramp, steered to 45 degrees at 2.44 GHz). Each was run as

    signoff sim crossings/crossings.toml BENCH --corner CORNER [--at ...] --samples 0 -j 1 --out build/crossings/CASE_BENCH

by `make crossings` (crossings/run.py) at commit f531cdf, which wrote results/crossings.csv with every row, its verdict and the command. tuning and array simulated the extracted core; startup, stress and replica hold no core and simulated the schematic VCO with ewa_vco_wiring and the schematic replica. Every figure of the five cases that the run of commit 93b41fd also made is the same to the last digit, and fast_cold_low is new. At the two passives corners, which carry no temperature of their own, the stress row's own temperatures (-40 and 85 C) apply. Each tuning run also prints the project's row tuning_low_fast_cold, which signoff runs at that row's 1.62 V and -40 C wherever the case leaves the supply or the temperature free, so the table holds those lines too. The run took 16.1 minutes of wall time and 29.9 CPU minutes, two benches at a time, on an 8-core machine that other runs shared.

## Results

| case | startup margin (at least 2) | startup swing (at least 0.4 V) | replica phase margin (at least 45 deg) | tuning at the supply (at most 2.30 GHz) | tuning at 0 V (at least 2.60 GHz) | lock time (at most 150 ns) | output swing (at least 0.4 V) | power (at most 60 mW) | device stress (at most 1.98 V) |
|---|---|---|---|---|---|---|---|---|---|
| slow_hot | 2.185 | 0.453 V | 73.1 deg | 2.194 GHz | 2.657 GHz | 100 ns | 0.439 V | 37.2 mW | 1.800 V |
| fast_cold | 3.302 | 0.541 V | 70.3 deg | 2.280 GHz | 2.708 GHz | 80 ns | 0.509 V | 50.6 mW | **2.151 V** |
| fast_hot_low | 2.132 | 0.476 V | 79.6 deg | 2.254 GHz | 2.697 GHz | 95 ns | 0.444 V | 38.7 mW | 1.783 V |
| fast_cold_low | 3.318 | 0.523 V | 71.5 deg | **2.3245 GHz** | 2.689 GHz | 85 ns | 0.484 V | 38.6 mW | 1.786 V |
| ss_passives_low | 2.813 | 0.508 V | 73.4 deg | **2.363 GHz** | 2.734 GHz | 80 ns | 0.452 V | 37.9 mW | 1.790 V |
| ff_passives_high | 2.069 | 0.468 V | 71.4 deg | 2.141 GHz | 2.622 GHz | 90 ns | 0.474 V | 48.9 mW | **2.163 V** |

Figures in bold miss the limit of the row of the same name. The specification's rows are judged at its own corners, where all are met (README), and the project's row device_stress misses at fast too. The bottom of the band misses at ff, 1.62 V, -40 C. Every block works at every crossing: each VCO starts and swings, the replica loop is stable, and the array locks at 2.44 GHz, 45 degrees, well within the lock budget. At ff with passives high 2.44 GHz lies below 0.9 V of common tuning since the pair was widened, and the array bench then searches down to 0.5 V (design failure notes, Benches).

## What misses, and what is done about it

**Start-up margin at 85 C.** Heat lowers the pair's gm and the tank's Rp together, so with the 56/0.15 pair the margin at the bottom of the tuning range fell to 1.87 to 1.95 at the three hot crossings (commit 7c1210f), against 2.48 at the slow corner, which is cold. Three attempts are recorded below. The first, more tail current from ewa_bias, met the crossings but missed model_agreement in a whole sign-off. The second, a 72/0.15 pair, is now in cells/ and in the drawn core, and the row is met at every crossing (table above).

**Bottom of the band at slow transistors with low passives.** Low capacitors raise the whole band by about 4.5% at slow transistors, so the tuning input at the supply gives 2.363 GHz against at most 2.30 (2.374 GHz with the 56/0.15 pair). Covering both passives-against-transistors crossings needs a ratio of 2.60 / 2.30 = 1.130 from the bottom at ss with passives low to the top at ff with passives high (2.622 GHz), against 1.110 now: about 4% more capacitance ratio, which raises Kvco and the FM noise with it. Two of the three attempts below reach the bottom, and both then miss the phase-noise row at slow, 85 C through the higher Kvco, so the row stays in signoff/pending as crossing_tuning_low.

**Bottom of the band at fast transistors, low supply and cold.** At ff, 1.62 V, -40 C with the fast corner's own passives the tuning input at the supply gives 2.3245 GHz against at most 2.30. Bank C's gates sit at 5/8 of the supply, so with the tuning input at the supply its oxide holds only 3/8 of it, 0.61 V, which the cold threshold leaves short of inversion, and the low MIM capacitance raises the band. The earlier runs took ff cold only at 1.98 V (2.280 GHz) and ff at 1.62 V only hot (2.254 GHz). Three attempts at the gate taps met the bottom there (2.2821 GHz at best), and each lost model_agreement at tt (Design failures, VCO and tank), so the taps are unchanged and the row stays in signoff/pending as tuning_low_fast_cold.

**Bank A's gate oxide at fast and high supply.** With the tuning input at the supply, bank A's oxide holds the supply plus the coupled gate swing, 2.151 V at ff, 1.98 V, -40 C and 2.163 V with passives high, against the 1.98 V rating. At 1.62 V every case stays at or below 1.80 V. The row is on the pending list with three recorded attempts at a gate bias (Design failures, VCO and tank).

Only fast_cold_low is kept as a row of the project's configuration, tuning_low_fast_cold, which runs the tuning bench at the fast corner with 1.62 V and -40 C. The crossings that are met need no guard beyond the specification's corners, and a new corner would run every row without a corner list, the phase bench among them.

## Attempts at the two misses

Each attempt is a change to cells/ on a copy of commit 9697257 with the drawn core of build/layout. It was run with the bench that found the miss, at the crossings where the miss was found, with the same command that crossings/run.py uses (`signoff sim crossings/crossings.toml BENCH --corner CORNER [--at ...] --samples 0 -j 1`). An attempt that met its miss was then run with the short benches at tt, slow and fast (`signoff sim signoff/eiswave.toml BENCH --corner C --samples 0 -j 1`), and so was an unchanged copy of the same commit, so each comparison below comes from one version of the tools and the kit. The two that need no redrawn core, S1 and T2, also ran the array bench at tt, and S1 the phase bench at tt. Every run used one ngspice thread, and the phase bench ran its four staircases three at a time instead of four, which changes only how they share the cores. S2 was later adopted (below); the others are not in cells/.

ewa_bias is a schematic block outside the drawn core, so an attempt there is simulated just as it would be signed off, with the extracted core wherever the bench holds one. A change inside ewa_vco needs layout/ewa_core.tcl redrawn and the core extracted again, so those attempts were first run on the schematic VCO only. The startup and phase_noise benches always simulate the schematic VCO with ewa_vco_wiring, so their figures compare directly. The tuning and bias_startup benches were then run with `--schematic`. That core lacks the 0.4 pF that the drawing adds to each tank and tunes about 250 MHz high (README, note a), so only its shift against the unchanged schematic core means anything.

### Start-up margin

The figure is gm Rp / 2 from the startup bench (schematic VCO with ewa_vco_wiring), at least 2.

| attempt | change | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C | ff, 1.98 V, 85 C, passives high | met | needs a redrawn core |
|---|---|---|---|---|---|---|
| unchanged | | 1.953 | 1.934 | 1.873 | no | |
| S1, more tail current | the four VCO tail references in ewa_bias at 120 uA instead of 100 uA (m = 12 instead of 10 on XPV1 to XPV4 and their cascodes), so 3.6 mA in each tail through the 1:30 mirror | 2.128 | 2.129 | 2.059 | yes | no |
| S2, wider pair | pair 72/0.15 in 8 fingers instead of 56/0.15 | 2.186 | 2.134 | 2.070 | yes, on the schematic VCO | yes, ewa_vco |
| S3, low-threshold pair | pair in nfet_01v8_lvt at the same size | 2.268 | 2.334 | 2.320 | yes, on the schematic VCO | yes, ewa_vco |

S2 was tried first at 64/0.15, which gave 1.979 at ff, 1.98 V, 85 C with passives high. The costs at the three corners are below, as tt / slow / fast. Startup and phase_noise figures are from the schematic VCO, the others from the extracted core unless marked schematic.

| figure | bench | unchanged | S1 | S2 | S3 |
|---|---|---|---|---|---|
| start-up margin (row judged at slow) | startup | 2.167 / 2.478 / 1.937 | 2.378 / 2.703 / 2.130 | 2.401 / 2.771 / 2.141 | 2.653 / 2.953 / 2.400 |
| single-VCO swing, V | startup | 0.489 / 0.486 / 0.493 | 0.590 / 0.581 / 0.597 | 0.493 / 0.488 / 0.498 | 0.502 / 0.496 / 0.508 |
| phase noise at 1 MHz and 85 C, dBc/Hz | phase_noise | -114.41 / -114.00 / -114.86 | -115.15 / -114.62 / -115.64 | -114.45 / -114.04 / -114.84 | -113.56 / -113.46 / -113.60 |
| peak in-band Kvco, GHz/V | phase_noise | 0.406 / 0.415 / 0.382 | 0.392 / 0.409 / 0.370 | 0.393 / 0.401 / 0.377 | 0.405 / 0.417 / 0.379 |
| bias outputs and vcg within 2%, ns | bias_startup | 24.76 / 29.49 / 28.62 | 25.04 / 29.88 / 28.94 | schematic 25.82 / 29.85 / 26.91, as unchanged | schematic, as S2 |
| tuning at the supply, GHz | tuning | 2.2381 / 2.2757 / 2.2439 | 2.2394 / 2.2775 / 2.2451 | schematic 2.3933 / 2.4499 / 2.3929, unchanged 2.4041 / 2.4610 / 2.4043 | schematic 2.4070 / 2.4646 / 2.4059 |
| tuning at 0 V, GHz | tuning | 2.6981 / 2.6573 / 2.7321 | 2.6979 / 2.6576 / 2.7314 | schematic 3.0361 / 2.9878 / 3.0716, unchanged 3.0581 / 3.0079 / 3.0956 | schematic 3.0583 / 3.0121 / 3.0915 |
| power, output swing and lock time at tt | array | 43.38 mW, 0.466 V, 100 ns | 47.87 mW, 0.556 V, 100 ns | not run | not run |
| coarse phase span and spread at tt, deg | phase | 55.16, 1.84 | 52.77, 1.61 | not run | not run |

The phase_noise bench runs at 85 C at every corner, as its row asks, and that row is judged at slow. The replica bench holds neither a VCO nor the bias block, so it reads 72.5 / 62.2 / 78.0 degrees for every attempt. The startup margin at fast is below 2 in the unchanged design too, where the row is not judged.

S1 meets its miss at all three crossings and keeps every row that was run at the three corners. It costs 4.5 mW at tt and raises the array's smallest output swing at tt from 0.466 to 0.556 V, and with it the current that the couplers see, so the phase span, spread, fine slope and lock time of a whole sign-off will all move. The phase bench at tt shows the first of these. The coarse span falls from 55.16 to 52.77 degrees and the spread from 1.84 to 1.61 degrees, which takes the stretch row of 60 degrees further out of reach. The bias start-up at slow moves from 29.49 to 29.88 ns against at most 30, because eight more units hang on vpg. The larger swing also lifts the peak on bank A's gate oxide. That peak was not measured here. On the design as built the stress bench reads it at 2.147 V at fast and 2.151 V at fast, -40 C (signoff sim of commit d01d4e1), and it stays on the pending list.

S2 and S3 meet the miss on the schematic VCO and leave the bias block alone. S2 adds drain and gate capacitance to the tank, which lowers the top of the band by 20 MHz at slow on the schematic core. The extracted core has 57 MHz to spare there and 38 MHz at ff with passives high, and the redrawn pair would add its own wiring. S3 has the most margin, but the lvt pair lifts the Leeson term by 1 to 2 dB, which leaves -113.46 dBc/Hz at slow, 85 C against at most -112.

S1 was then run in a whole sign-off (`.ci/run` on a clean clone of commit 1b21fb3). Every row was met but model_agreement, which read 5.809 degrees against at most 5: with the larger swing the model's middle phase runs further ahead of the core's (doc/failures.md, Tried and taken back). S2 was adopted in its place. The pair of layout/ewa_core.tcl has 9 um fingers instead of 7 um in the same cell outline, the core is DRC and LVS clean, and the extraction adds about 3 fF to each tank node, which ewa_vco_wiring now carries. In the whole sign-off with it (`.ci/run` on a clean clone of commit ecc567e) every row is met, with the top of the band at slow at 2.642 GHz, the start-up margin at slow at 2.77 and the phase noise at slow, 85 C at -114.05 dBc/Hz.

### Bottom of the band

The figure is the free-running frequency with the tuning input at the supply at ss, 1.62 V, -40 C with resistors and capacitors low, from the tuning bench, at most 2.30 GHz.

| attempt | change | figure | met | needs a redrawn core |
|---|---|---|---|---|
| unchanged | | 2.3744 GHz, extracted core | no | |
| T1, lower vbg2 | vbg2 at 1/2 of the supply instead of 5/8, from a 4:1:3 divider, with s1 and the sinks' reference moved to 1/2 as well | 2.3446 GHz, extracted core | no | no |
| T2, lower vbg1 and vbg2 | vbg1 at 1/4 and vbg2 at 1/2 of the supply, from a 2:1:1 divider of the same 24 units and current, with s1 and the sinks' reference at 1/2 | 2.2703 GHz, extracted core | yes | no |
| T3, more varactor ratio | bank A with 370 fingers instead of 212 and 29 x 29 um MIMs instead of 22 x 22 um, the fixed tank MIMs removed, ewa_varloss updated to match | 2.2709 GHz on the schematic VCO with ewa_vco_wiring (resonance in the startup bench's AC run, 2.3749 GHz unchanged), and 2.4398 GHz on the schematic core in the tuning bench (2.5736 GHz unchanged) | yes, on the schematic VCO | yes, ewa_vco |

The figures point at bank B rather than bank C. Lowering vbg2 alone gains 30 MHz, and lowering vbg1 by the same eighth of the supply gains another 74 MHz, so at ss and -40 C bank B, with its gates at 3/8 of 1.62 V, is still only partly inverted with the tuning input at the supply. T3 trades the depleted capacitance of the fixed MIMs for more fingers, so the top of the band stays put (2.7610 against 2.7594 GHz at ss with passives low, startup bench) while the bottom falls. Its ewa_vco_wiring is still that of the present drawing. The costs at tt / slow / fast follow, from the extracted core for T2 and from the schematic for T3.

| figure | bench | unchanged | T2 | T3 |
|---|---|---|---|---|
| tuning at the supply, GHz | tuning | 2.2381 / 2.2757 / 2.2439 | 2.1848 / 2.1758 / 2.2226 | schematic 2.2982 / 2.3550 / 2.2938, unchanged 2.4041 / 2.4610 / 2.4043 |
| tuning at 0 V, GHz | tuning | 2.6981 / 2.6573 / 2.7321 | 2.7151 / 2.6758 / 2.7478 | schematic 3.0884 / 3.0713 / 3.0904, unchanged 3.0581 / 3.0079 / 3.0956 |
| peak in-band Kvco, GHz/V | phase_noise | 0.406 / 0.415 / 0.382 | 0.548 / 0.603 / 0.500 | 0.526 / 0.618 / 0.409 |
| FM term of the varactor gate feeds, dBc/Hz | phase_noise | -119.99 / -119.26 / -121.15 | -117.37 / -116.02 / -118.81 | -117.73 / -115.81 / -120.56 |
| phase noise at 1 MHz and 85 C, dBc/Hz | phase_noise | -114.41 / -114.00 / -114.86 | -112.87 / **-111.96** / -113.62 | -112.85 / **-111.61** / -114.23 |
| start-up margin (row judged at slow) | startup | 2.167 / 2.478 / 1.937 | 2.117 / 2.362 / 1.923 | 2.002 / 2.296 / 1.786 |
| single-VCO swing, V | startup | 0.489 / 0.486 / 0.493 | 0.479 / 0.466 / 0.489 | 0.449 / 0.449 / 0.449 |
| bias outputs and vcg within 2%, ns | bias_startup | 24.76 / 29.49 / 28.62 | 24.78 / 29.52 / 28.66 | schematic 25.86 / 29.88 / 26.95, unchanged 25.82 / 29.85 / 26.91 |
| power, output swing and lock time at tt | array | 43.38 mW, 0.466 V, 100 ns | 43.37 mW, 0.459 V, 130 ns | not run |
| start-up margin at the three hot crossings, in the order of the first table | startup | 1.953 / 1.934 / 1.873 | 1.903 / 1.910 / 1.854 | 1.813 / 1.782 / 1.739 |

The replica bench reads 72.5 / 62.2 / 78.0 degrees for both, as unchanged. Figures in bold miss the specification's row.

T2 and T3 both reach the bottom of the band, and both miss the phase-noise row at slow, 85 C. The steeper tuning curve raises Kvco by about half at slow, so the FM terms of the varactor gate feeds and of the tuning source rise by about 3 dB. T2 also widens the band at ff with passives high, to 2.1288 to 2.6534 GHz against 2.1497 to 2.6385 GHz unchanged (extracted core), and it moves 2.44 GHz at tt from 1.247 to 1.097 V of tuning, where the array bench's lock time grows from 100 to 130 ns. Both take start-up margin from the other miss. T2 loses up to 0.05 at the hot crossings, and T3 falls to 1.739 at ff, 1.98 V, 85 C with passives high, because the added fingers bring their channel loss with them. A change that keeps both the bottom of the band and the phase-noise row would need a lower-noise gate feed or a tuning curve that keeps Kvco flat over the band, and that is a larger step than these attempts.

## Earlier run

A first run at commit f08543e, with a first widening of the array bench's tuning search to 1.0 to 1.5 V not yet committed, found that search still too narrow: at fast_cold and ff_passives_high 2.44 GHz lay outside it, so those array rows had no value. The search now runs from 0.9 V up to the supply (design failure notes, Benches). Its other figures are those of the table above, but for array swings that differ by up to 0.6 mV.
