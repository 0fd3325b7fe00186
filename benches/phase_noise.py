#!/usr/bin/env python3
"""Phase-noise bench figures: Leeson estimate at 1 MHz plus the FM terms of the tuning and bias paths.

This is an estimate: ngspice has no periodic noise analysis, so the noise factor is taken from
.noise at the balanced operating point, where both pair devices conduct. The varactor loss that
the kit model leaves out is in the netlist as ewa_varloss, so the tank conductance and its noise
already hold it. The figure is the worst over the receiver band, 2.400 to 2.4835 GHz.
"""

import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from eiswave import MeasureError, bench, leeson, measure, tank, tuning, wave  # noqa: E402

OFFSET = 1e6
TUNING_SOURCE = 300.0
BAND_HZ = (2.400e9, 2.4835e9)


def logged(log, label):
    found = re.search(rf"# {re.escape(label)}: (\S+)", log)
    if not found:
        raise MeasureError(f"run.log holds no {label}")
    return float(found.group(1))


def oscillation(path):
    t, columns = wave.read_wrdata(path)
    tank_v = columns["tank"]
    window = (t[-1] - 20e-9, t[-1])
    return measure.frequency(t, tank_v, *window), measure.peak_amplitude(t, tank_v, *window)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    kt = leeson.BOLTZMANN * temp
    log = (folder / "run.log").read_text(errors="replace")

    # ngspice quotes the echoed list
    found = re.search(r"# tuning points: ([0-9. ]+)", log)
    if not found:
        raise MeasureError("run.log holds no list of tuning points")
    points = found.group(1).split()
    volts = np.array([float(p) for p in points])
    r_gate = logged(log, "gate feed resistor")
    bias_noise = [logged(log, f"vbg{k} noise") for k in (1, 2)]
    s_bias = max(bias_noise) ** 2

    running = [oscillation(folder / f"pn_tran_{p}") for p in points]
    freqs = np.array([f for f, _ in running])
    kvco = tuning.slopes(volts, freqs)

    figures = {name: [] for name in ("total", "leeson", "source", "gates", "bias", "kvco")}
    inner_freqs = []
    for i, point in enumerate(points[1:-1], start=1):
        f_tank, g_tank, q_loaded = tank.loaded_q(*tank.read_admittance(folder / f"pn_tank_{point}"))

        # port noise current of the running core against 4kTG of the loaded tank
        i_noise2 = (logged(log, f"point {point} core noise") * logged(log, f"point {point} core conductance")) ** 2
        factor = i_noise2 / (4 * kt * g_tank)

        f0, amplitude = running[i]
        k = kvco[i - 1]
        intrinsic = leeson.leeson_dbc(OFFSET, f0, q_loaded, factor, amplitude**2 * g_tank / 2, temp)

        # FM terms, each a bound. Every gate feed acts on one side of one bank, so all of
        # them together count as one resistor of half the value at the full slope, and
        # the gate biases, which share one string, as the noisiest of them at the full slope.
        fm_source = leeson.fm_noise_dbc(k, leeson.resistor_sv(TUNING_SOURCE, temp), OFFSET)
        fm_gates = leeson.fm_noise_dbc(k, leeson.resistor_sv(r_gate, temp) / 2, OFFSET)
        fm_bias = leeson.fm_noise_dbc(k, s_bias, OFFSET)
        total = leeson.add_dbc(intrinsic, fm_source, fm_gates, fm_bias)

        inner_freqs.append(f0)
        for name, value in zip(figures, (total, intrinsic, fm_source, fm_gates, fm_bias, k)):
            figures[name].append(value)
        print(
            f"# vtune {point} V: f0 {f0 / 1e9:.4f} GHz (tank {f_tank / 1e9:.4f}), Q {q_loaded:.2f}, "
            f"Rp {1 / g_tank:.0f} ohm, F {factor:.2f}, swing {amplitude:.3f} V, Kvco {k / 1e9:.3f} GHz/V; "
            f"Leeson {intrinsic:.1f}, source {fm_source:.1f}, gates {fm_gates:.1f}, bias {fm_bias:.1f}, "
            f"total {total:.1f} dBc/Hz"
        )

    worst = tuning.band_worst(inner_freqs, figures, "total", BAND_HZ)
    steepest = tuning.band_worst(inner_freqs, figures, "kvco", BAND_HZ)
    print(f"# gate feed {r_gate:.0f} ohm, gate bias noise "
          + " ".join(f"{v * 1e9:.2f}" for v in bias_noise) + " nV/rtHz")
    print(f"# worst point {worst.freq_hz / 1e9:.4f} GHz, steepest {steepest.freq_hz / 1e9:.4f} GHz")
    print(f"leeson_dbc = {worst.values['leeson']:.2f}")
    print(f"fm_source_dbc = {worst.values['source']:.2f}")
    print(f"fm_gates_dbc = {worst.values['gates']:.2f}")
    print(f"fm_bias_dbc = {worst.values['bias']:.2f}")
    print(f"kvco_at_worst_ghz_v = {worst.values['kvco'] / 1e9:.3f}")
    print(f"kvco_peak_ghz_v = {steepest.values['kvco'] / 1e9:.3f}")
    print(f"l_1mhz_dbc = {worst.values['total']:.2f}")


if __name__ == "__main__":
    bench.run("phase_noise", main)
