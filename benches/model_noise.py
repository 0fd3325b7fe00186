#!/usr/bin/env python3
"""Model noise bench: phase noise of one model VCO and of the locked model array."""

import re

import numpy as np

import model
from toprun import Environment, MeasureError, Staircase, report, run_deck

from eiswave import bench, phasenoise, wave  # toprun puts the project on the path

# all tuning inputs here, about 2.44 GHz at typical
V_TUNE = 1.25

# trrandom holds each value for NOISE_STEP_S, so its one-sided density is
# 2 sigma^2 NOISE_STEP_S sinc^2(f NOISE_STEP_S), 0.992 of its low-frequency value at 2.44 GHz
NOISE_STEP_S = 20e-12
SEED = 3

# record, its start-up left out, and the spectrum's segments and band
SETTLE_NS = 200
RECORD_NS = 4000
SEGMENT = 4096
BAND_HZ = (2e6, 6e6)

# Every trrandom step is a breakpoint, so the run takes about 4 ps steps at a largest step
# of 10 ps and writes a million points. Text tables of that run to hundreds of megabytes,
# so the record is written in ngspice's binary form.
TRAN = "tran 5p {stop:.1f}n 0 10p"


def port_noise(env, f0):
    """Noise current density at one tank's port, A^2/Hz, from .noise of the core at its operating point."""
    control = f"""noise v(xdut.t2p,xdut.t2n) IA2 lin 1 {f0:.9g} {f0:.9g}
print inoise_spectrum onoise_spectrum"""
    deck = model.tank_deck(env, "model noise bench: tank port noise", V_TUNE, 0.0, control)
    # ngspice has no noise analysis with KLU
    if ".option klu\n" not in deck:
        raise MeasureError("the tank deck no longer names its solver")
    deck = deck.replace(".option klu\n", ".option sparse\n")
    folder = run_deck(env, "noise", deck)
    log = (folder / "run.log").read_text(errors="replace")
    found = re.search(r"^inoise_spectrum\s*=\s*(\S+)", log, re.M)
    if not found:
        raise MeasureError(f"{folder}/run.log holds no inoise_spectrum")
    density = float(found.group(1)) ** 2
    if not density > 0:
        raise MeasureError(f"the port noise density {density} is not positive")
    return density


def noisy_deck(card, vdd, sigma):
    """The model array at V_TUNE with a seeded noise current across every tank."""
    stairs = Staircase([SETTLE_NS + RECORD_NS])
    for name in ("vtune1", "vtune_in", "vtune4"):
        stairs.add(name, [V_TUNE])
    deck = model.model_deck("model noise bench: Van der Pol array with noise", card, vdd, stairs)
    for old, new in (
        (f"tran 5p {stairs.stop() * 1e9:.1f}n 0 5p\n", TRAN.format(stop=stairs.stop() * 1e9) + "\n"),
        ("wrdata waves.txt out1 out2 out3 out4\n", "set filetype=binary\nwrite waves.raw out1 out2 out3 out4\n"),
    ):
        if old not in deck:
            raise MeasureError(f"the model deck no longer holds {old.strip()!r}")
        deck = deck.replace(old, new)
    sources = "\n".join(
        f"IN{k} t{k}n t{k}p dc 0 trrandom(2 {NOISE_STEP_S:.6g} 0 {sigma:.6g} 0)" for k in range(1, 5)
    )
    return deck.replace(".control\n", f"{sources}\n.option seed={SEED}\n.control\n", 1)


def spectra(env, name, deck):
    folder = run_deck(env, name, deck)
    t, columns = wave.read_raw(folder / "waves.raw")
    outputs = [columns[f"out{k}"] for k in range(1, 5)]
    t0, t1 = SETTLE_NS * 1e-9, (SETTLE_NS + RECORD_NS) * 1e-9
    levels, freqs = [], []
    for v in outputs:
        f_mean, phase = phasenoise.crossing_phase(t, v, t0, t1)
        f, spectrum = phasenoise.phase_spectrum(phase, f_mean, SEGMENT)
        levels.append(phasenoise.band_level(f, spectrum, BAND_HZ))
        freqs.append(f_mean)
    return np.array(levels), np.array(freqs)


def main():
    env = Environment()
    if env.mismatch():
        raise MeasureError("the model noise bench takes no mismatch sample")
    if not model.OSDI.is_file():
        raise MeasureError(f"{model.OSDI}: no such file; make model builds it")
    print(f"# model noise bench at {env.corner}, cells from {env.netlist}")

    values, figures = model.parameters(env, V_TUNE)
    density = port_noise(env, figures["f0"])
    sigma = (density / (2 * NOISE_STEP_S * np.sinc(figures["f0"] * NOISE_STEP_S) ** 2)) ** 0.5
    print(f"# tank port noise {density ** 0.5 * 1e12:.2f} pA/rtHz at {figures['f0'] / 1e9:.4f} GHz (core .noise), "
          f"so {sigma * 1e6:.3f} uA rms every {NOISE_STEP_S * 1e12:.0f} ps")

    # one VCO: the same four oscillators with the couplers taken out
    alone = dict(values, beta=0.0)
    single, single_f = spectra(env, "single", noisy_deck(model.model_card(alone), env.vdd, sigma))
    array, array_f = spectra(env, "array", noisy_deck(model.model_card(values), env.vdd, sigma))
    if np.ptp(array_f) > 1e3:
        raise MeasureError(f"the model array is not locked: its outputs run at {', '.join(f'{f / 1e9:.6f}' for f in array_f)} GHz")

    at = BAND_HZ[0]
    print(f"# phase spectrum at {at / 1e6:.0f} MHz, each VCO alone: {' '.join(f'{10 * np.log10(x / 2):.1f}' for x in single)} dBc/Hz")
    print(f"# phase spectrum at {at / 1e6:.0f} MHz, each output of the array: {' '.join(f'{10 * np.log10(x / 2):.1f}' for x in array)} dBc/Hz")
    single_dbc = 10 * np.log10(np.mean(single) / 2)
    array_dbc = 10 * np.log10(np.mean(array) / 2)
    report("single_dbc_hz_1mhz", single_dbc + 20 * np.log10(at / 1e6))
    report("array_dbc_hz_1mhz", array_dbc + 20 * np.log10(at / 1e6))
    report("reduction_db", single_dbc - array_dbc)


if __name__ == "__main__":
    bench.run("model_noise", main)
