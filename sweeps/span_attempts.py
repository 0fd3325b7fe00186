#!/usr/bin/env python3
"""Model runs towards the stretch span: how far each change moves the coarse lock edge."""

import json
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from toprun import SPICEINIT, Staircase  # noqa: E402

from eiswave import MeasureError, measure, record, vdp, wave  # noqa: E402

# end detuning as a share of the coupling rate, 100 ns a step as in the phase bench
SHARES = np.round(np.arange(0.60, 1.30, 0.02), 4)
STEP_NS = [120] + [100] * (len(SHARES) - 1)


def same_dc_resistance(values, scale, vdd):
    """beta scaled, and v0 moved so that the replica's resistance at vdd is kept."""
    target = float(vdp.Channel(values["beta"], values["v0"], values["s"]).conductance(vdd))
    beta = values["beta"] * scale
    low, high = values["v0"] - 2.0, vdd - 1e-3
    for _ in range(80):
        middle = (low + high) / 2
        if float(vdp.Channel(beta, middle, values["s"]).conductance(vdd)) < target:
            high = middle
        else:
            low = middle
    return dict(values, beta=beta, v0=(low + high) / 2)


def same_amplitude(values, **changed):
    """a or G changed, and b set so that the amplitude (4 (a - G) / 3b)^0.5 is kept."""
    out = dict(values, **changed)
    out["b"] = values["b"] * (out["a"] - out["G"]) / (values["a"] - values["G"])
    return out


def attempts(values, vdd):
    return {
        "as built": values,
        "coupler at 0.35 of its width, vcg lowered to keep its resistance": same_dc_resistance(values, 0.35, vdd),
        "pair twice as strong at the same amplitude": same_amplitude(values, a=2 * values["a"]),
        "tank loss 1.25 times at the same amplitude": same_amplitude(values, G=1.25 * values["G"]),
    }


def lock_edge(folder, name, values, vdd, k_hz):
    """The last locked step of one sense: its share of the coupling rate and its three phases."""
    c = [values[f"c{i}"] for i in range(4)]
    f_inner = 1 / (2 * np.pi * np.sqrt(values["L"] * c[0]))
    stairs = Staircase(STEP_NS)
    stairs.add("vtune1", [vdp.tuning_for(c, values["vc"], values["L"], f_inner + s * k_hz, span=0.2) for s in SHARES])
    stairs.add("vtune4", [vdp.tuning_for(c, values["vc"], values["L"], f_inner - s * k_hz, span=0.2) for s in SHARES])
    stairs.add("vtune_in", [values["vc"]] * len(SHARES))
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    card = model.model_card({k: v for k, v in values.items() if k not in ("corner", "vdd", "k_hz")})
    (run / "run.sp").write_text(model.model_deck("span attempt: Van der Pol array", card, vdd, stairs))
    with open(run / "run.log", "w") as log:
        if subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode:
            raise MeasureError(f"ngspice failed in {run}")
    t, columns = wave.read_wrdata(run / "waves.txt")
    steps = measure.staircase(t, [columns[f"out{k}"] for k in range(1, 5)], stairs.edges())
    last = None
    for share, step in zip(SHARES, steps):
        if not step.locked:
            break
        last = (float(share), step.phases_deg)
    if last is None:
        raise MeasureError(f"{name}: not locked at the first step")
    return last


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: span_attempts.py MODEL_CARD_JSON OUTPUT_CSV COMMAND")
    card_path, output, command = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    values = json.loads(card_path.read_text())
    vdd, k_hz = values.pop("vdd"), values.pop("k_hz")
    corner = values.pop("corner")
    folder = ROOT / "build" / "span_attempts"
    rows = []
    for index, (name, changed) in enumerate(attempts(values, vdd).items()):
        share, phases = lock_edge(folder, f"attempt{index}", changed, vdd, k_hz)
        rows.append([name, f"{share:.2f}", *(f"{p:.2f}" for p in phases), f"{np.mean(phases):.2f}", f"{np.ptp(phases):.2f}"])
        print(f"{name}: locked to {share:.2f} of the coupling rate, phases {' '.join(f'{p:.2f}' for p in phases)}", flush=True)
    notes = [
        "span attempts on the Van der Pol model, coarse mode, positive end detuning at the model's own inner VCOs",
        f"model card from {card_path} ({corner}, coupling rate {k_hz / 1e6:.2f} MHz)",
        f"made by: {command}",
        f"commit: {record.git_commit()}",
        "written by sweeps/span_attempts.py",
    ]
    header = ["attempt", "edge_share", "phase12_deg", "phase23_deg", "phase34_deg", "mean_deg", "spread_deg"]
    record.write_csv(output, notes, header, rows)


if __name__ == "__main__":
    main()
