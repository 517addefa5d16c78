# ==============================================================================
# make_spur_cases.py            Writes the spur bench's known-answer inputs
# ==============================================================================
import math
from pathlib import Path

import numpy as np

HERE      = Path(__file__).resolve().parent
F_REF     = 156.25e6
STEP      = 20e-12
STOP      = 6 / F_REF
# VTUNE: a 3 mV peak tone at f_ref on a 2 mV/ns drift, with a second harmonic
RIPPLE    = 3e-3
RIPPLE_AT = 0.7
# Tank: 1 MHz fast of 5.0 GHz, phase modulated by 5 mrad peak at f_ref
TANK      = 5.001e9
BETA      = 5e-3
BETA_AT   = -1.1


def vtune(drift_only=False):
    time = np.arange(0.0, STOP, STEP)
    values = 0.9 + 2e6 * time
    if not drift_only:
        values += RIPPLE * np.cos(2 * np.pi * F_REF * time + RIPPLE_AT)
        values += 1e-3 * np.sin(4 * np.pi * F_REF * time)
    return time, values


def crossings(beta=BETA):
    """Rising zero crossings of sin(2 pi TANK t + beta cos(2 pi F_REF t + BETA_AT)), by Newton steps."""
    times = np.arange(1, int(STOP * TANK)) / TANK
    for _ in range(6):
        phase = TANK * times + beta * np.cos(2 * np.pi * F_REF * times + BETA_AT) / (2 * np.pi)
        slope = TANK - beta * F_REF * np.sin(2 * np.pi * F_REF * times + BETA_AT)
        times -= (phase - np.round(phase)) / slope
    return times


def write(name, header, columns):
    lines = [header, f"# written by {Path(__file__).name}"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def main():
    write("spur_vtune_known.txt", "time v(vtune)", vtune())
    write("spur_vtune_drift.txt", "time v(vtune)", vtune(drift_only=True))
    write("spur_crossings_known.txt", "crossing", [crossings()])
    write("spur_crossings_drift.txt", "crossing", [crossings(beta=0.0)])

    # the known waveform cut short, with one time garbled
    lines = (HERE / "spur_vtune_known.txt").read_text().splitlines()[:900]
    lines[500] = lines[500].replace("e-", "x-", 1)
    (HERE / "spur_vtune_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
