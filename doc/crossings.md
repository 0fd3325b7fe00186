# Crossings of the specification's ranges

The specification's corners put slow transistors with a low, cold supply and fast ones with a high, hot supply, with the passives on the same side (slow: resistors and capacitors high; fast: low). The ranges allow other crossings too. Each block's shortest bench was run once at five of them, outside CI:

| case | transistors | supply | temperature | resistors and capacitors | how it is reached |
|---|---|---|---|---|---|
| slow_hot | ss | 1.62 V | 85 C | high | corner slow with `--at temp=85` |
| fast_cold | ff | 1.98 V | -40 C | low | corner fast with `--at temp=-40` |
| fast_hot_low | ff | 1.62 V | 85 C | low | corner fast with `--at vdd=1.62 --at temp=85` |
| ss_passives_low | ss | 1.62 V | -40 C | low | corner ss_passives_low of crossings/crossings.toml |
| ff_passives_high | ff | 1.98 V | 85 C | high | corner ff_passives_high of crossings/crossings.toml |

crossings/crossings.toml includes the sign-off configuration and adds the two passives-against-transistors corners, so they never run in CI. The benches are startup (one VCO with its bias and buffer), replica (the coupler gate loop), tuning (the core's free-running ends) and array (the whole circuit from the supply ramp, steered to 45 degrees at 2.44 GHz). Each was run as

    signoff sim crossings/crossings.toml BENCH --corner CORNER [--at ...] --samples 0 -j 1 --out build/crossings/CASE_BENCH

by `make crossings` (crossings/run.py) at commit 7c1210f, which wrote results/crossings.csv with every row, its verdict and the command. tuning and array simulated the extracted core; startup and replica hold no core and simulated the schematic VCO with ewa_vco_wiring and the schematic replica. The run took 24 minutes of wall time and 47 CPU minutes, two benches at a time.

## Results

| case | startup margin (at least 2) | startup swing (at least 0.4 V) | replica phase margin (at least 45 deg) | tuning at the supply (at most 2.30 GHz) | tuning at 0 V (at least 2.60 GHz) | lock time (at most 150 ns) | output swing (at least 0.4 V) | power (at most 60 mW) |
|---|---|---|---|---|---|---|---|---|
| slow_hot | **1.953** | 0.448 V | 73.1 deg | 2.203 GHz | 2.672 GHz | 110 ns | 0.431 V | 37.1 mW |
| fast_cold | 2.986 | 0.540 V | 70.3 deg | 2.290 GHz | 2.725 GHz | 85 ns | 0.504 V | 50.5 mW |
| fast_hot_low | **1.934** | 0.472 V | 79.6 deg | 2.264 GHz | 2.715 GHz | 100 ns | 0.436 V | 38.6 mW |
| ss_passives_low | 2.517 | 0.505 V | 73.4 deg | **2.374 GHz** | 2.751 GHz | 80 ns | 0.446 V | 37.9 mW |
| ff_passives_high | **1.873** | 0.464 V | 71.4 deg | 2.150 GHz | 2.639 GHz | 100 ns | 0.470 V | 48.9 mW |

Figures in bold miss the limit of the specification's row of the same name; those rows are judged at the specification's own corners, where all are met (README). Every block works at every crossing: each VCO starts and swings, the replica loop is stable, and the array locks at 2.44 GHz, 45 degrees, well within the lock budget.

## What misses, and what is done about it

**Start-up margin at 85 C.** Heat lowers the pair's gm and the tank's Rp together, so the margin at the bottom of the tuning range falls to 1.87 to 1.95 at the three hot crossings, against 2.48 at the slow corner, which is cold. The VCO still starts and swings 0.45 to 0.47 V in the startup bench's transient. A larger pair or tail moves the amplitude, the coupling and every steering figure, so the change waits for the behavioural model that can carry the trade. It stands in signoff/pending as crossing_startup_margin, with no attempt yet.

**Bottom of the band at slow transistors with low passives.** Low capacitors raise the whole band by about 4.5% at slow transistors, so the tuning input at the supply gives 2.374 GHz against at most 2.30. Covering both passives-against-transistors crossings needs a ratio of 2.60 / 2.30 = 1.130 from the bottom at ss with passives low to the top at ff with passives high (2.639 GHz), against 1.111 now: about 3.5% more capacitance ratio, which raises Kvco and the FM noise with it. It stands in signoff/pending as crossing_tuning_low, with no attempt yet.

No crossing is kept as a row of the project's configuration: those that are met need no guard beyond the specification's corners, and a new corner would run every row without a corner list, the phase bench among them.

## Earlier run

A first run at commit f08543e, with a first widening of the array bench's tuning search to 1.0 to 1.5 V not yet committed, found that search still too narrow: at fast_cold and ff_passives_high 2.44 GHz lay outside it, so those array rows had no value. The search now runs from 0.9 V up to the supply (doc/failures.md, Benches). Its other figures are those of the table above, but for array swings that differ by up to 0.6 mV.
