#!/usr/bin/env python3
"""Model bench: the Van der Pol array against the extracted core, coarse mode, one LO."""

import concurrent.futures
import json
import multiprocessing
import sys

import numpy as np

import phase
from toprun import ROOT, Environment, MeasureError, Staircase, report, run_deck, simulate, top_deck

from eiswave import bench, measure, vdp, wave  # toprun puts the project on the path

OSDI = ROOT / "build" / "ewa_array.osdi"

# the LO of the phase bench's calibration that both are steered at
LO_INDEX = 0

# The DC sweeps run as slow transient ramps: a .dc of the extracted core falls back to gmin
# stepping at every point and takes a hundred times as long. The tank port is ramped up and
# down, and the mean of the two cancels the tanks' capacitive current; both channel ramps
# rise, so it cancels in their difference.
PAIR_TOP = 1.6
PAIR_GRID = np.arange(-1.6, 1.6 + 1e-9, 0.01)
CHANNEL_BELOW, CHANNEL_ABOVE = 1.0, 0.6
CHANNEL_DELTA = 0.005
RAMP_NS = 400

# AC of the loaded tanks round the LO
AC_SPAN = (1.9e9, 3.0e9, 221)


def block_deck(env, title, tank_sources, v_tune, range_level, control):
    """The core, bias, replica and followers at DC, the tank nodes held by tank_sources."""
    buffers = "\n".join(f"XB{k} t{k}p t{k}n out{k}p out{k}n ibuf{k} vdd 0 ewa_buffer" for k in range(1, 5))
    return f"""* {title}
.include {env.header}
.include {env.netlist}

VDD vdd 0 {env.vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
VT vt 0 {v_tune:.6g}
VRG range 0 {range_level:.6g}

XBIAS vdd 0 iref ivco1 ivco2 ivco3 ivco4 ibuf1 ibuf2 ibuf3 ibuf4 irep vbg1 vbg2 ewa_bias
XREP vdd 0 irep range vcg vcg vcgf ewa_replica
XCORE t1p t1n t2p t2n t3p t3n t4p t4n vt vt vt vbg1 vbg2
+ ivco1 ivco2 ivco3 ivco4 vcg vcgf vdd 0 ewa_core
{buffers}

{tank_sources}

.option klu
{control_section(control)}"""


def control_section(control):
    """The deck's analysis lines, with one ngspice thread and named wrdata columns."""
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def ramp_pieces(t, v, i, spans):
    """i against v on each time span of a ramp, on v's own rising or falling order."""
    pieces = []
    for t0, t1 in spans:
        inside = (t >= t0) & (t <= t1)
        order = np.argsort(v[inside])
        pieces.append((v[inside][order], i[inside][order]))
    return pieces


def pair_curve(env, v_tune, range_level=0.0):
    """Differential current into each tank port against the differential voltage, all four tanks alike."""
    r = RAMP_NS
    ramp = f"pwl(0 {-PAIR_TOP} 20n {-PAIR_TOP} {20 + r}n {PAIR_TOP} {40 + r}n {PAIR_TOP} {40 + 2 * r}n {-PAIR_TOP})"
    sources = f"VCM cm 0 {env.vdd}\nVD d 0 {ramp}\n" + "\n".join(
        f"E{k}P t{k}p cm d 0 0.5\nE{k}N t{k}n cm d 0 -0.5" for k in range(1, 5)
    )
    currents = " + ".join(f"i(e{k}n) - i(e{k}p)" for k in range(1, 5))
    control = f"tran 1n {40 + 2 * r}n 0 1n\nlet vdiff = v(d)\nlet idiff = ({currents}) / 8\nwrdata pair.txt vdiff idiff"
    folder = run_deck(env, "pair", block_deck(env, "model bench: tank-port current", sources, v_tune, range_level, control))
    t, columns = wave.read_wrdata(folder / "pair.txt")
    up, down = ramp_pieces(t, columns["vdiff"], columns["idiff"], ((20e-9, (20 + r) * 1e-9), ((40 + r) * 1e-9, (40 + 2 * r) * 1e-9)))
    return PAIR_GRID, (np.interp(PAIR_GRID, *up) + np.interp(PAIR_GRID, *down)) / 2


def channel_curve(env, v_tune, range_level=0.0):
    """Small-signal conductance of one coupler side against the voltage of both its ends."""
    r = RAMP_NS / 2
    lo, hi = env.vdd - CHANNEL_BELOW, env.vdd + CHANNEL_ABOVE
    # the slow return and the wait let the replica settle vcg again before the second ramp
    sweep = f"pwl(0 {lo} 20n {lo} {20 + r}n {hi} {60 + r}n {lo} {160 + r}n {lo} {160 + 2 * r}n {hi})"
    delta = f"pwl(0 {CHANNEL_DELTA} {40 + r}n {CHANNEL_DELTA} {41 + r}n {-CHANNEL_DELTA})"
    sources = f"""VSW sw 0 {sweep}
V1P t1p sw 0
VDL t2p sw {delta}
V1N t1n 0 {env.vdd}
V2N t2n 0 {env.vdd}
V3P t3p 0 {env.vdd}
V3N t3n 0 {env.vdd}
V4P t4p 0 {env.vdd}
V4N t4n 0 {env.vdd}"""
    control = f"tran 1n {160 + 2 * r}n 0 1n\nlet vsw = v(sw)\nlet ip = -i(v1p)\nwrdata channel.txt vsw ip"
    folder = run_deck(env, "channel", block_deck(env, "model bench: coupler channel", sources, v_tune, range_level, control))
    t, columns = wave.read_wrdata(folder / "channel.txt")
    up, down = ramp_pieces(t, columns["vsw"], columns["ip"], ((20e-9, (20 + r) * 1e-9), ((160 + r) * 1e-9, (160 + 2 * r) * 1e-9)))
    grid = np.arange(lo, hi + 1e-9, 0.01)
    # current from the coupler into tank 1 is g (v2 - v1), which the source need not supply
    return grid, (np.interp(grid, *down) - np.interp(grid, *up)) / (2 * CHANNEL_DELTA)


def tank_deck(env, title, v_tune, range_level, control):
    """The whole array at its operating point, each tank driven by a 1 A AC current, and one inductor alone."""
    stairs = Staircase([10])
    for name in ("vtune1", "vtune_in", "vtune4"):
        stairs.add(name, [v_tune])
    deck = top_deck(title, env.header, env.netlist, stairs, range_pwl=f"{range_level:.6g}", control=False)
    body, end = deck.rsplit(".end\n", 1) if deck.endswith(".end\n") else (None, None)
    if body is None:
        raise MeasureError("the top deck does not end in .end")
    # every node is kept for the analysis
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".save"))
    drives = "\n".join(f"IA{k} xdut.t{k}n xdut.t{k}p dc 0 ac 1" for k in range(1, 5))
    return f"""{body}
{drives}
XLT lp ln lct ewa_inductor
VLT lct 0 {env.vdd}
ILT ln lp dc 0 ac 1
{control_section(control)}"""


def tank_admittance(env, v_tune, range_level=0.0):
    """Admittance of each loaded tank with all four driven alike, and of one inductor alone."""
    lo, hi, points = AC_SPAN
    lets = "\n".join(
        f"let y{k} = 1/(v(xdut.t{k}p)-v(xdut.t{k}n))\nlet yre{k} = real(y{k})\nlet yim{k} = imag(y{k})" for k in range(1, 5)
    )
    control = f"""ac lin {points} {lo:.6g} {hi:.6g}
{lets}
let yl = 1/(v(lp)-v(ln))
let ylre = real(yl)
let ylim = imag(yl)
wrdata tank.txt yre1 yim1 yre2 yim2 yre3 yim3 yre4 yim4 ylre ylim"""
    folder = run_deck(env, "tank", tank_deck(env, "model bench: loaded tanks", v_tune, range_level, control))
    f, columns = wave.read_wrdata(folder / "tank.txt", scale="frequency")
    return f, columns


def parameters(env, v_tune, levels=None, freqs=None, range_level=0.0, say=print):
    """The model card's values from the block simulations at this corner.

    C(vt) comes from the tuning curve (levels, freqs) where one is given, else C is the AC
    value at v_tune alone. Returns the card's values and the figures that explain them.
    """
    v, i = pair_curve(env, v_tune, range_level)
    slope0 = float(np.interp(0.0, v, np.gradient(i, v)))
    f, columns = tank_admittance(env, v_tune, range_level)

    resonances = [vdp.resonance_admittance(f, columns[f"yre{k}"], columns[f"yim{k}"]) for k in range(1, 5)]
    f0 = float(np.mean([r[0] for r in resonances]))
    g_total = float(np.mean([r[1] for r in resonances]))
    inductance = vdp.parallel_inductance(f0, float(np.interp(f0, f, columns["ylim"])))
    # the AC conductance holds the pair's small-signal slope; the model adds its own
    g_tank = g_total - slope0
    amplitude = vdp.amplitude(v, i, g_tank)
    a, b = vdp.cubic_fit(v, i, amplitude)
    if levels is None:
        c = [1 / (inductance * (2 * np.pi * f0) ** 2), 0.0, 0.0, 0.0]
    else:
        c = vdp.capacitance_fit(levels, freqs, inductance, v_tune, points=4)

    v_channel, g_channel = channel_curve(env, v_tune, range_level)
    window = (env.vdd - amplitude / 2 - 0.05, env.vdd + amplitude / 2 + 0.05)
    channel = vdp.Channel(*(float(x) for x in vdp.channel_fit(v_channel, g_channel, window).__dict__.values()))

    def measured(x):
        return np.interp(x, v_channel, g_channel)

    r_dc = 1 / float(measured(env.vdd))
    r_swing = 1 / vdp.cycle_conductance(measured, env.vdd, amplitude / 2)
    r_model = 1 / vdp.cycle_conductance(channel.conductance, env.vdd, amplitude / 2)
    say(
        f"# blocks at {v_tune:.4f} V: tank {f0 / 1e9:.4f} GHz, G {g_tank * 1e3:.3f} mS "
        f"(AC {g_total * 1e3:+.3f} mS, pair slope {slope0 * 1e3:+.3f} mS), L {inductance * 1e9:.3f} nH, "
        f"C(AC) {1 / (inductance * (2 * np.pi * f0) ** 2) * 1e12:.4f} pF, C(curve) {c[0] * 1e12:.4f} pF"
    )
    say(f"# pair: a {a * 1e3:.3f} mS, b {b * 1e3:.3f} mS/V^2, amplitude {amplitude:.3f} V, start-up a/G {a / g_tank:.2f}")
    say(
        f"# coupler side: {r_dc:.0f} ohm at vdd, {r_swing:.0f} ohm over a swing of {amplitude / 2:.3f} V "
        f"({r_model:.0f} ohm in the model), channel beta {channel.beta * 1e3:.3f} mA/V^2, v0 {channel.v0:.3f} V, s {channel.s * 1e3:.1f} mV"
    )
    return {
        "L": inductance, "G": g_tank, "c0": c[0], "c1": c[1], "c2": c[2], "c3": c[3], "vc": v_tune,
        "a": a, "b": b, "beta": channel.beta, "v0": channel.v0, "s": channel.s,
    }, {"amplitude": amplitude, "r_dc": r_dc, "r_swing": r_swing, "r_model": r_model, "f0": f0}


def model_card(values):
    return ".model vdp ewa_array " + " ".join(f"{k}={v:.8g}" for k, v in values.items())


def model_deck(title, card, vdd, stairs):
    """The model array on the staircase's tuning levels, started by the top deck's kicks.

    At the transistor decks' 16 ps largest step, ngspice stops on some staircase edges with
    'timestep too small' (2e-23 s left to the breakpoint). The model runs at 5 ps, which
    costs seconds.
    """
    kicks = "\n".join(
        f"IK{k} 0 t{k}p pulse(0 100u {t:.6g}n 0.1n 0.1n 0.2n 1)" for k, t in zip(range(1, 5), (1.0, 1.7, 2.3, 2.9))
    )
    return f"""* {title}
{card}
VDD vdd 0 {vdd}
VT1 vtune1 0 {stairs.pwl('vtune1')}
VTI vtune_in 0 {stairs.pwl('vtune_in')}
VT4 vtune4 0 {stairs.pwl('vtune4')}
NARRAY t1p t1n t2p t2n t3p t3n t4p t4n vtune1 vtune_in vtune4 vdd vdp
{kicks}
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {stairs.stop() * 1e9:.1f}n 0 5p
let out1 = v(t1p)-v(t1n)
let out2 = v(t2p)-v(t2n)
let out3 = v(t3p)-v(t3n)
let out4 = v(t4p)-v(t4n)
wrdata waves.txt out1 out2 out3 out4
.endc
.end
"""


def model_steps(env, name, card, curve, shift, trim, k_hz, sense):
    """The model on the phase bench's nominal staircase, the same tuning voltages as the core gets."""
    detunings = [sense * share * k_hz for share in phase.shares(nominal=True)]
    v_common = float(np.polyval(curve, 0.0)) + shift
    stairs = Staircase(phase.staircase_ns(len(detunings)))
    stairs.add("vtune1", [float(np.polyval(curve, d)) + shift for d in detunings])
    stairs.add("vtune4", [float(np.polyval(curve, -d)) + shift for d in detunings])
    stairs.add("vtune_in", [v_common + trim] * len(detunings))
    t, outputs = simulate(env, name, model_deck("model bench: Van der Pol array", card, env.vdd, stairs))
    return detunings, measure.staircase(t, outputs, stairs.edges())


def compare(detunings, core, model):
    """Largest phase difference on every step on which the core is locked, and the log lines.

    The core's staircase stops after its first unlocked step, and only its locked steps before
    that are compared. A step on which the core is locked and the model is not fails, because
    an unlocked model's phases are arbitrary.
    """
    locked = next((i for i, step in enumerate(core) if not step.locked), len(core))
    if len(model) < locked:
        raise MeasureError(f"the model ran {len(model)} steps against the core's {locked} locked ones")
    lines, gaps, unlocked = [], [], []
    for d, ours, theirs in zip(detunings, core, model):
        if not ours.locked:
            break
        gap = max(abs(x - y) for x, y in zip(ours.phases_deg, theirs.phases_deg))
        gaps.append(gap)
        lines.append(
            f"# {d / 1e6:+7.2f} MHz: core {' '.join(f'{p:+6.2f}' for p in ours.phases_deg)}, "
            f"model {' '.join(f'{p:+6.2f}' for p in theirs.phases_deg)}"
            f"{'' if theirs.locked else ' (model unlocked)'}, difference {gap:.2f} deg"
        )
        if not theirs.locked:
            unlocked.append(d)
    return gaps, unlocked, lines


def main():
    env = Environment()
    if env.mismatch():
        raise MeasureError("the model bench compares nominal devices; it takes no mismatch sample")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: no such file; make model builds it")
    print(f"# model bench at {env.corner}, cells from {env.netlist}")

    # the bench's own calibration and staircases of the core, made as the phase bench makes them
    calibration = phase.calibrate(env, env.header)
    curve = calibration["curves"][LO_INDEX]
    shift = calibration["shifts"][LO_INDEX]
    trim = calibration["trims"][LO_INDEX]
    k_hz = calibration["k_los"][LO_INDEX]
    v_common = float(np.polyval(curve, 0.0)) + shift

    # transistor staircases side by side with the block runs, the model's after them
    sys.stdout.flush()  # or the forked workers would print it again when they end
    with concurrent.futures.ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as pool:
        jobs = {sense: pool.submit(phase.steer, env, LO_INDEX, sense, curve, shift, trim, k_hz) for sense in (+1, -1)}
        values, figures = parameters(env, v_common, calibration["levels"], calibration["freqs"])
        core = {sense: job.result() for sense, job in jobs.items()}
    card = model_card(values)
    print(f"# model card: {card}")
    # kept for runs of the model outside the bench (make span-attempts)
    (env.folder / "model_card.json").write_text(json.dumps({"corner": env.corner, "vdd": env.vdd, "k_hz": k_hz, **values}, indent=1))

    errors, unlocked = [], []
    for sense in (+1, -1):
        steps, _, lines = core[sense]
        print("\n".join(lines))
        detunings, model = model_steps(env, f"model{'p' if sense > 0 else 'n'}", card, curve, shift, trim, k_hz, sense)
        gaps, lost, lines = compare(detunings, steps, model)
        print("\n".join(lines))
        errors += gaps
        unlocked += lost
        edge = next((d for d, s in zip(detunings, model) if not s.locked), None)
        print(f"# model lock edge: {'beyond the staircase' if edge is None else f'{edge / 1e6:+.2f} MHz'}")
    if not errors:
        raise MeasureError("no locked step of the core to compare with")
    # both senses must start at a small phase
    first = max(abs(float(np.mean(core[sense][0][0].phases_deg))) for sense in (+1, -1))
    print(f"# compared on {len(errors)} steps from {first:.2f} deg or less")

    report("coupling_mhz", k_hz / 1e6)
    report("inductance_nh", values["L"] * 1e9)
    report("tank_g_ms", values["G"] * 1e3)
    report("pair_a_ms", values["a"] * 1e3)
    report("pair_b_ms_v2", values["b"] * 1e3)
    report("amplitude_v", figures["amplitude"])
    report("coupler_r_dc_ohm", figures["r_dc"])
    report("coupler_r_swing_ohm", figures["r_swing"])
    if unlocked:
        where = ", ".join(f"{d / 1e6:+.2f} MHz" for d in unlocked)
        raise MeasureError(f"the model is unlocked where the core is locked ({where}), so its phases there mean nothing")
    if first > phase.SPREAD_FROM_DEG:
        raise MeasureError(f"the first compared step lies at {first:.2f} deg, above {phase.SPREAD_FROM_DEG:g} deg")
    report("phase_error_deg", max(errors))


if __name__ == "__main__":
    bench.run("model", main)
