#!/usr/bin/env python3
"""Array bench: lock time, output swing and power of the whole IP, steered at an in-band LO."""

import math

import numpy as np

from toprun import (
    Environment,
    MeasureError,
    Staircase,
    measure,
    report,
    simulate,
    simulate_supply,
    step_frequencies,
    top_deck,
)

from eiswave import bench, steer  # toprun puts the project on the path

LO_HZ = 2.44e9
PHASE_DEG = 45.0

# Common tuning staircase, up to the supply. On the extracted core 2.44 GHz lies near 1.2
# V at the three corners, and between 0.9 and 1.6 V at the crossings of the supply,
# temperature and passives, so the probe sits at 1.3 V. At ff with passives high it lies
# just below 0.9 V, and only then a second staircase from the operating point adds the
# levels below.
TUNE_LEVELS = (0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8)
LOW_LEVELS = (0.5, 0.6, 0.7, 0.8)
PROBE_LEVEL = 1.3

# The probe detunes the ends of the probe level by 10 mV, about 12 to 17 degrees, where
# the couplers are still nearly linear. The aim steps then go for 45 degrees by the sine
# law less 20% and 30%, because the saturating couplers make the phase run ahead of it,
# and on the extracted core at slow 7% less already reached the lock edge. The target
# then lies near or just past the two steps.
PROBE_V = 0.010
PROBE_NS = 80
AIM_SHARES = (0.80 * math.sin(math.radians(PHASE_DEG)), 0.70 * math.sin(math.radians(PHASE_DEG)))
AIM_NS = [100, 70]

# The probe and aim steps only need a steady phase, not the lock rule's 0.1 MHz: near
# 45 degrees the chain still drifts by a few tenths of a megahertz after 100 ns.
SEARCH_TOL_HZ = 0.5e6

RAMP_NS = 10
RECORD_NS = 230
POWER_NS = 50

# coupler terminals: the tank nodes, the coarse gate line and the fine one
TANKS = tuple(f"t{k}{side}" for k in range(1, 5) for side in "pn")
GATES = ("vcg", "vcgf")


def search(env):
    """Tuning curve near the LO and the phase of a small end-detuning probe."""
    levels = [v for v in TUNE_LEVELS if v <= env.vdd + 1e-9]
    stairs = Staircase([80] + [25] * (len(levels) - 1) + [PROBE_NS])
    stairs.add("vtune1", levels + [PROBE_LEVEL - PROBE_V])
    stairs.add("vtune4", levels + [PROBE_LEVEL + PROBE_V])
    stairs.add("vtune_in", levels + [PROBE_LEVEL])
    t, outputs = simulate(env, "search", top_deck("array bench: LO search and probe", env.header, env.netlist, stairs))
    edges = stairs.edges()
    freqs = step_frequencies(t, outputs, edges[: len(levels) + 1], window=15e-9)
    if max(freqs) < LO_HZ:
        low = Staircase([80] + [25] * (len(LOW_LEVELS) - 1))
        for name in ("vtune1", "vtune_in", "vtune4"):
            low.add(name, list(LOW_LEVELS))
        deck = top_deck("array bench: LO search below 0.9 V", env.header, env.netlist, low)
        t_low, outputs_low = simulate(env, "search_low", deck)
        freqs = step_frequencies(t_low, outputs_low, low.edges(), window=15e-9) + freqs
        levels = list(LOW_LEVELS) + levels
    for level, f in zip(levels, freqs):
        print(f"# common tuning {level:.3f} V: {f / 1e9:.4f} GHz")
    curve = steer.tuning_curve(levels, freqs, LO_HZ)

    # the probe's detuning in frequency, from the slope at the probe level
    m = levels.index(PROBE_LEVEL)
    kvco = (freqs[m - 1] - freqs[m + 1]) / (levels[m + 1] - levels[m - 1])
    probe_hz = abs(kvco) * PROBE_V
    probe = measure.staircase(t, outputs, edges, tol_hz=SEARCH_TOL_HZ)[-1]
    if not probe.locked:
        raise MeasureError(f"the probe at {probe_hz / 1e6:.2f} MHz of end detuning is not locked")
    phase = float(np.mean(probe.phases_deg))
    print(f"# probe: {probe_hz / 1e6:.2f} MHz gives {phase:.2f} deg")
    return curve, probe_hz, phase


def aim(env, curve, probe_hz, probe_deg):
    """End detuning for the target phase, and the tuning shift that puts the array on the LO."""
    if not 0 < probe_deg < 90:
        raise MeasureError(f"the probe reached {probe_deg:.2f} deg, outside 0 to 90")
    coupling = probe_hz / math.sin(math.radians(probe_deg))
    detunings = [share * coupling for share in AIM_SHARES]
    stairs = Staircase(AIM_NS)
    stairs.add("vtune1", [float(np.polyval(curve, d)) for d in detunings])
    stairs.add("vtune4", [float(np.polyval(curve, -d)) for d in detunings])
    stairs.add("vtune_in", [float(np.polyval(curve, 0.0))] * len(detunings))
    t, outputs = simulate(env, "aim", top_deck("array bench: aim at 45 degrees", env.header, env.netlist, stairs))
    steps = measure.staircase(t, outputs, stairs.edges(), tol_hz=SEARCH_TOL_HZ)
    phases = []
    for d, step in zip(detunings, steps):
        if not step.locked:
            raise MeasureError(f"the aim step at {d / 1e6:.2f} MHz of end detuning is not locked")
        phases.append(float(np.mean(step.phases_deg)))
        print(f"# aim: {d / 1e6:.2f} MHz gives {phases[-1]:.2f} deg at {np.mean(step.freqs_hz) / 1e9:.4f} GHz")

    detuning = steer.detuning_for_phase(detunings, phases, PHASE_DEG)
    shift = curve[-2] * (LO_HZ - float(np.mean(steps[-1].freqs_hz)))
    return detuning, shift


def main():
    env = Environment()
    print(f"# array bench at {env.corner}, cells from {env.netlist}")

    curve, probe_hz, probe_deg = search(env)
    detuning, shift = aim(env, curve, probe_hz, probe_deg)
    tunings = {
        "vtune1": float(np.polyval(curve, detuning)) + shift,
        "vtune_in": float(np.polyval(curve, 0.0)) + shift,
        "vtune4": float(np.polyval(curve, -detuning)) + shift,
    }
    print("# tuning " + ", ".join(f"{name} {v:.4f} V" for name, v in tunings.items()))

    stairs = Staircase([RECORD_NS])
    for name, level in tunings.items():
        stairs.add(name, [level])
    nodes = TANKS + GATES
    deck = top_deck("array bench: lock from the supply ramp", env.header, env.netlist, stairs, ramp_ns=RAMP_NS, nodes=nodes)
    t, outputs, supply, voltages = simulate_supply(env, "lock", deck, nodes)
    lock = measure.lock_time(t, outputs, t_start=0.0)
    if lock is None:
        raise MeasureError("the array is not locked at the end of the record")
    end = t[-1]
    last = measure.window_locked(t, outputs, end - 20e-9, end)
    swings = [measure.peak_amplitude(t, v, end - 20e-9, end) for v in outputs]
    settled = t >= end - POWER_NS * 1e-9
    power = env.vdd * float(np.trapezoid(supply[settled], t[settled]) / (t[settled][-1] - t[settled][0]))

    report("lo_ghz", float(np.mean(last.freqs_hz)) / 1e9, 6)
    report("detuning_mhz", detuning / 1e6)
    report("common_tuning_v", tunings["vtune_in"])
    for k, phase in enumerate(last.phases_deg, start=1):
        report(f"phase_{k}{k + 1}_deg", phase)
    for k, swing in enumerate(swings, start=1):
        report(f"swing_{k}_v", swing)
    # Coupler stress over the whole record, ramp included: every segment has its gate on vcg
    # or vcgf and its source and drain on like tank nodes of neighbouring VCOs (the end
    # dummies on one tank node).
    tanks = np.array([voltages[node] for node in TANKS])
    gate_peak = max(float(np.max(np.abs(tanks - voltages[gate]))) for gate in GATES)
    neighbours = [(f"t{k}{side}", f"t{k + 1}{side}") for k in range(1, 4) for side in "pn"]
    channel_peak = max(float(np.max(np.abs(voltages[a] - voltages[b]))) for a, b in neighbours)
    report("vcg_v", float(np.mean(voltages["vcg"][settled])))
    report("tank_peak_v", float(np.max(tanks)))
    report("coupler_vg_peak_v", gate_peak)
    report("coupler_vds_peak_v", channel_peak)
    report("lock_ns", lock * 1e9)
    report("swing_v", min(swings))
    report("power_mw", power * 1e3)


if __name__ == "__main__":
    bench.run("array", main)
