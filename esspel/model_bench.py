# ==============================================================================
# model_bench.py                Loop model fitted to the corner's blocks
# ==============================================================================
import os
import sys
import time
from pathlib import Path

from esspel import characterise, loop, loop_model

STEP_PS  = 20.0
STOP_US  = 2.0
LABELS   = {-40.0: "cold", 27.0: "room", 125.0: "hot"}


def fitted(folder):
    """The parameter set, and the reason the detector characteristic is missing or None."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd().resolve()
    codes, _, _, _ = loop.warm_start(header, netlist, root, folder)
    parameters = characterise.block_parameters(header, netlist, root, folder, codes)
    missing = None
    try:
        parameters.update(characterise.table_parameters(folder, parameters["amplitude_v"]))
    except (OSError, ValueError) as error:
        missing = str(error)
    characterise.write(parameters, folder / "parameters.json")
    return parameters, missing


def warm_lock(parameters, folder):
    """The model's response to a warm start 20 ps ahead, in ps against time."""
    run = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": STEP_PS, "stop_us": STOP_US}
    return loop_model.run_loop(parameters, run, folder)


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def main():
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    parameters, missing = fitted(folder)

    # Fitted values
    for name, value in parameters.items():
        if not isinstance(value, list):
            show(f"fit_{name}", value)
    for index, temperature in enumerate(parameters["fit_temperatures_c"]):
        label = LABELS[temperature]
        show(f"fit_f_centre_{label}_ghz", parameters["f_centre_by_temperature_ghz"][index], 6)
        show(f"fit_kv_{label}_mhz_per_v", parameters["kv_by_temperature_mhz_per_v"][index])
        show(f"fit_tp_{label}_ns", parameters["tp_by_temperature_ns"][index])
        show(f"fit_divider_delay_{label}_ns", parameters["divider_delay_by_temperature_ns"][index])
    show("fit_seconds", time.monotonic() - started, 4)

    # Linear analysis
    for name, value in loop_model.analyse(parameters).items():
        show(name, value, 4)

    # Runs on the detector characteristic
    if missing is not None:
        print(f"model bench: no detector characteristic, so no model run was made ({missing})", file=sys.stderr)
        return 0
    charges = parameters["characteristic_charge_fc"]
    show("k_loop_table_ua_per_rad", loop_model.table_k_loop(parameters) * 1e6, 4)
    show("q_peak_late_fc", max(charges), 4)
    show("q_peak_early_fc", min(charges), 4)

    time_axis, error = warm_lock(parameters, folder / "model")
    settled, settled_at, overshoot = loop_model.settling(time_axis, error, STEP_PS)
    show("warm_settled_error_ps", settled, 4)
    show("warm_settling_ns", settled_at * 1e9, 4)
    show("warm_overshoot_pct", overshoot, 4)
    show("bench_seconds", time.monotonic() - started, 4)
    return 0


if __name__ == "__main__":
    sys.exit(main())
