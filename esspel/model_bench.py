# ==============================================================================
# model_bench.py                Loop model fitted to the corner's blocks
# ==============================================================================
import os
import sys
from pathlib import Path

from esspel import characterise, loop, loop_model

STEP_PS  = 20.0
STOP_US  = 2.0


def fitted(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd().resolve()
    codes, _, _, _ = loop.warm_start(header, netlist, root, folder)
    parameters = characterise.model_parameters(header, netlist, root, folder, codes)
    characterise.write(parameters, folder / "parameters.json")
    return parameters


def warm_lock(parameters, folder):
    """The model's response to a warm start 20 ps ahead, in ps against time."""
    run = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": STEP_PS, "stop_us": STOP_US}
    return loop_model.run_loop(parameters, run, folder)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    parameters = fitted(folder)
    for name, value in parameters.items():
        if not isinstance(value, list):
            print(f"fit_{name} = {value:.5g}")
    for name, value in loop_model.analyse(parameters).items():
        print(f"{name} = {value:.4g}")

    time, error = warm_lock(parameters, folder / "model")
    settled, settled_at, overshoot = loop_model.settling(time, error, STEP_PS)
    print(f"warm_settled_error_ps = {settled:.4g}")
    print(f"warm_settling_ns = {settled_at * 1e9:.4g}")
    print(f"warm_overshoot_pct = {overshoot:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
