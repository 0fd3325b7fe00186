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

The core (ewa_core) is four ewa_vco cells and three ewa_coupler cells, with half-width dummy couplers on the end tanks so that every VCO carries the same coupler capacitance. ewa_replica forces one coarse coupler segment to a res_high_po reference and so sets the coupler gate line vcg at every corner. All circuits are hand-written SPICE in cells/, one block a file.

## Results

The table is the state of the first-cut schematics. Every figure is from the schematic (no layout exists yet), simulated in ngspice with the kit's models by the bench named in the last column.

| figure | limit | value | corner | source | run |
|---|---|---|---|---|---|
| adjacent-output phase span, coarse | at least 45 deg | 51.1 / 48.2 / 48.7 deg | tt / slow / fast | schematic | phase |
| phase spread over the span up to 45 deg | at most 5 deg | 3.41 / **6.37** / 2.33 deg | tt / slow / fast | schematic | phase |
| phase spread, 10 mismatch samples | at most 8 deg | 7.83 deg (worst sample) | tt | schematic | phase |
| fine over coarse slope | at most 0.5 | 0.389 | tt | schematic | range |
| lock time from the supply ramp | at most 150 ns | 145 / **170** / 90 ns | tt / slow / fast | schematic | array |
| smallest output swing, peak differential | at least 0.4 V | 0.600 / 0.503 / 0.672 V | tt / slow / fast | schematic | array |
| free-running frequency, tuning at the supply | at most 2.30 GHz | 2.085 / 2.018 / 2.160 GHz | tt / slow / fast | schematic | tuning |
| free-running frequency, tuning at 0 V | at least 2.60 GHz | 2.724 / 2.646 / 2.800 GHz | tt / slow / fast | schematic | tuning |
| start-up margin gm Rp / 2 | at least 2 | 2.46 | slow | schematic | startup |
| single-VCO swing in transient | at least 0.4 V | 0.539 V | slow | schematic | startup |
| replica loop phase margin | at least 45 deg | 75.8 / 67.7 / 80.8 deg | tt / slow / fast | schematic | replica |
| phase noise at 1 MHz, Leeson estimate | at most -112 dBc/Hz | **-110.0** dBc/Hz | slow, 85 C | schematic | phase_noise |
| total power | at most 60 mW | 40.7 mW | tt | schematic | array |
| model against extracted core | at most 5 deg | not built | tt | model | model |
| coarse span (stretch) | at least 60 deg | 51.1 deg | tt | schematic | phase |
| model array noise (stretch) | at least 5 dB | not built | tt | model | model_noise |

Figures in bold miss their limit and stand in signoff/pending with their reasons. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low). All values come from one `signoff run signoff/eiswave.toml` of commit 1d68465, which took 1974 s of wall time on 8 cores. The phase bench steers at both edges of the receiver band (2.400 and 2.4835 GHz) at each corner and reports the worse edge. The phase-noise figure is an estimate from .noise, AC and transient runs, not a periodic noise analysis.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iref | input | 50 uA reference current into a diode-connected nfet |
| vtune1, vtune4 | input | tuning of VCO 1 and VCO 4, 0 V to vdd |
| vtune_in | input | tuning of VCO 2 and VCO 3, fixed per corner while steering |
| range | input | low for coarse steering, high for fine |
| out1p, out1n ... out4p, out4n | output | buffered outputs, each side loaded by 150 fF |

A phase is positive when output k leads output k + 1. Positive end detuning (vtune1 lower, vtune4 higher) raises VCO 1, lowers VCO 4 and gives positive phases.

## Use

The sign-off command `signoff` must be installed (it is on the project's machines). It runs every bench at the typical, slow and fast corners and holds each figure to the specification; only a last line of SIGNOFF PASS is signed off. ngspice 45 with its shared library (libngspice), Python 3 with numpy, and pytest are needed too.

Run the whole array at typical, steered, and print its frequency, output swings and three phases:

    make demo

Run the measurement tests and then the whole sign-off (the command that CI runs):

    make test

`make demo` and `make test` install numpy and pytest with pip where they are missing. The phase bench takes 10 to 15 CPU minutes for each corner and mismatch sample. On 8 cores the whole sign-off took 1974 s for commit 1d68465, and .ci/run on a clean clone of commit 08cf1ac took 1725 s, ending in SIGNOFF OPEN (every failed row is on the pending list).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the SPICE subcircuits, one block a file |
| benches/ | ngspice decks and the Python scripts that run and measure them |
| eiswave/ | the measurement package: zero-crossing phase, period-averaged frequency, lock and slip detection, Leeson arithmetic |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest tests of eiswave, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | design review table and design failure notes |
