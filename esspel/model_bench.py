# ==============================================================================
# model_bench.py                Loop model fitted to the corner's blocks
# ==============================================================================
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from esspel import bank_settling, characterise, cosim, deck, jitter, loop, loop_model, oscillator

STEP_PS       = 20.0
STOP_US       = 2.0
LABELS        = {-40.0: "cold", 27.0: "room", 125.0: "hot"}
COLD_START_US = 30.0
# Each ramp starts from a cold start held at its first temperature. The
# cosim deck runs at most 200 us, so the two directions are separate runs.
RAMP_START_US = 18.0
RAMP_END_US   = 2.0
RANGE_C       = (-40.0, 125.0)


def fitted(folder, pool):
    """The parameter set, the warm-start codes and VTUNE, the jitter budget's
    runs (a future), and the reasons the set lacks its detector characteristic
    and its temperature fit (each None when it has them). Every run of the fit goes through one
    pool, and the block benches start while the warm start is found."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd().resolve()
    warm = pool.submit(loop.warm_start, header, netlist, root, folder)
    blocks = characterise.start_blocks(pool, header, netlist, root, folder, characterise.BLOCK_BENCHES)
    shifted = characterise.start_shifted(pool, header, netlist, root, folder)

    codes, vtune, _, _, probes = warm.result()
    tunings = characterise.start_tunings(pool, header, netlist, root, folder, codes, probes)
    tuned = characterise.start_shifted_tunings(pool, netlist, root, shifted, codes)
    budget = pool.submit(jitter.sampling_runs, header, netlist, root, folder / "jitter", codes, vtune)

    parameters, found, kv_centre = characterise.corner_values(codes, characterise.results(tunings),
                                                              characterise.results(blocks))
    missing, unramped = None, None
    try:
        parameters.update(characterise.table_parameters(folder, parameters["amplitude_v"]))
    except (OSError, ValueError, deck.SimulationError) as error:
        missing = str(error)
    try:
        by_temperature = characterise.temperature_values(parameters["f_centre_ghz"] * 1e9, kv_centre, found,
                                                         shifted, tuned)
    except (OSError, ValueError, deck.SimulationError) as error:
        unramped = str(error)
    else:
        parameters.update(by_temperature)
    # The banks' settling comes from the bank_step bench's fit at this corner
    try:
        parameters.update(bank_settling.corner_kernels(bank_settling.read_table(), os.environ["SIGNOFF_CORNER"]))
    except (OSError, ValueError) as error:
        missing = missing or f"no bank settling ({error})"
    characterise.write(parameters, folder / "parameters.json")
    return parameters, codes, vtune, budget, missing, unramped


def warm_lock(parameters, folder):
    """The model's response to a warm start 20 ps ahead, in ps against time."""
    run = {"mode": "sampling", "sscp": "on", "dead_zone": "wide", "phase_step_ps": STEP_PS, "stop_us": STOP_US}
    return loop_model.run_loop(parameters, run, folder)


def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def first_lock_us(records):
    """Time of the first LOCK in us, or None."""
    locked = np.nonzero(records["lock"])[0]
    return None if len(locked) == 0 else float(records["time"][locked[0]] * 1e6)


def slips(phase_ps, start):
    """Cycle slips from index `start` on: moves of the phase error by half a
    VCO period or more away from the lock point it holds."""
    deviation = np.asarray(phase_ps[start:], dtype=float) - phase_ps[start]
    slot = np.round(deviation / loop_model.VCO_PERIOD_PS)
    return int(np.count_nonzero(np.diff(slot)))


def rising_edges(flags, start):
    flags = np.asarray(flags[start:], dtype=int)
    return int(np.count_nonzero(np.diff(flags) == 1)) + int(flags[0] == 1)


def ramp(parameters, folder, temperatures, each_way_us):
    """Cold start held at the first temperature, then straight ramps through
    the others, each_way_us apiece. Returns the figures counted from the
    first LOCK on, or None when the loop never locks."""
    points = [(0.0, temperatures[0]), (RAMP_START_US, temperatures[0])]
    for index, temperature in enumerate(temperatures[1:], 1):
        points.append((RAMP_START_US + index * each_way_us, temperature))
    stop = points[-1][0] + RAMP_END_US
    records = cosim.run(parameters, {"stop_us": stop, "temperature": points}, folder)
    locked = first_lock_us(records)
    if locked is None or locked > RAMP_START_US:
        return None
    start = int(np.searchsorted(records["time"], locked * 1e-6))
    phase = np.asarray(records["phase_ps"], dtype=float)
    return {"lock_us": locked,
            "slips": slips(phase, start),
            "lol_flags": rising_edges(records["lol"], start),
            "peak_error_ps": float(np.max(np.abs(phase[start:] - phase[start]))),
            "fine_span": int(np.ptp(records["fine"][start:])),
            "coarse_span": int(np.ptp(records["coarse"][start:])),
            "coarse_moves": int(np.count_nonzero(np.diff(records["coarse"][start:]))),
            "drift_limit": int(np.any(records["status_drift_limit"][start:]))}


def main():
    # The bench lies off the sign-off run's critical chain, so its runs yield
    # to the loop bench's, save those that the loop bench waits for when this
    # bench has started them first (deck.shared): the oscillator's preset
    # probes and the placing decks.
    deck.background(keep=(*oscillator.PRESET_RUNS, *loop.placing_decks()))
    started = time.monotonic()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    with ThreadPoolExecutor(max_workers=characterise.WORKERS) as pool:
        parameters, codes, vtune, budget, missing, unramped = fitted(folder, pool)

        # Fitted values
        for name, value in parameters.items():
            if not isinstance(value, list):
                show(f"fit_{name}", value)
        for index, temperature in enumerate(parameters.get("fit_temperatures_c", [])):
            label = LABELS[temperature]
            show(f"fit_f_centre_{label}_ghz", parameters["f_centre_by_temperature_ghz"][index], 6)
            show(f"fit_kv_{label}_mhz_per_v", parameters["kv_by_temperature_mhz_per_v"][index])
            show(f"fit_tp_{label}_ns", parameters["tp_by_temperature_ns"][index])
            show(f"fit_divider_delay_{label}_ns", parameters["divider_delay_by_temperature_ns"][index])
        show("fit_seconds", time.monotonic() - started, 4)

        # Linear analysis, sampling and fallback
        for name, value in {**loop_model.analyse(parameters), **loop_model.analyse_fallback(parameters)}.items():
            show(name, value, 4)

        # Without the temperature fit the model holds the corner's temperature,
        # so the warm and cold starts still run and the ramps do not.
        if missing is not None:
            print(f"model bench: the parameter set is not whole, so no model run was made ({missing})",
                  file=sys.stderr)
        else:
            if unramped is not None:
                print(f"model bench: the temperature fit is missing, so no ramp was run ({unramped})",
                      file=sys.stderr)
            model_runs(parameters, folder, ramps=unramped is None)

        # Jitter budgets, estimates without the reference
        runs = budget.result()
        for name, value in jitter.combine(folder / "jitter", runs, parameters, vtune).items():
            show(name, value, 4)

        # The fallback budget's runs start once every other run has ended, so
        # the children's CPU time over them is theirs alone.
        spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            fallback = jitter.fallback_runs(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            Path.cwd().resolve(), folder / "jitter_fallback", vtune,
                                            parameters["amplitude_v"], runs["isf"]["common"])
            figures = jitter.fallback_combine(folder / "jitter_fallback", runs, fallback, parameters, vtune)
        except (OSError, ValueError, deck.SimulationError) as error:
            print(f"model bench: no fallback budget ({error})", file=sys.stderr)
        else:
            for name, value in figures.items():
                show(name, value, 4)
        show("fallback_budget_cpu_seconds", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - spent, 4)
    show("bench_seconds", time.monotonic() - started, 4)
    return 0


def model_runs(parameters, folder, ramps=True):
    """Warm start, cold starts in both modes and, with `ramps`, the
    temperature ramps on the detector characteristic, run side by side."""
    charges = parameters["characteristic_charge_fc"]
    show("k_loop_table_ua_per_rad", loop_model.table_k_loop(parameters) * 1e6, 4)
    show("q_peak_late_fc", max(charges), 4)
    show("q_peak_early_fc", min(charges), 4)

    runs = {"up": (RANGE_C, 100.0, "ramp"), "down": (RANGE_C[::-1], 100.0, "ramp"),
            "fast": ((RANGE_C[0], RANGE_C[1], RANGE_C[0]), 50.0, "ramp_fast")} if ramps else {}
    with ThreadPoolExecutor(max_workers=5) as pool:
        warm = pool.submit(warm_lock, parameters, folder / "model")
        cold = pool.submit(cosim.run, parameters, {"stop_us": COLD_START_US}, folder / "cold_start")
        cold_fallback = pool.submit(cosim.run, parameters, {"stop_us": COLD_START_US, "fallback": True},
                                    folder / "cold_start_fallback")
        ramps = {name: pool.submit(ramp, parameters, folder / f"ramp_{name}", temperatures, each_way)
                 for name, (temperatures, each_way, _) in runs.items()}

        time_axis, error = warm.result()
        settled, settled_at, overshoot = loop_model.settling(time_axis, error, STEP_PS)
        show("warm_settled_error_ps", settled, 4)
        show("warm_settling_ns", settled_at * 1e9, 4)
        show("warm_overshoot_pct", overshoot, 4)

        # Cold start through the logic
        locked = first_lock_us(cold.result())
        if locked is None:
            print(f"model bench: no LOCK within {COLD_START_US:g} us of a cold start", file=sys.stderr)
        else:
            show("lock_time_us", locked, 4)

        # Cold start in fallback mode
        try:
            locked = first_lock_us(cold_fallback.result())
        except (RuntimeError, ValueError) as error:
            print(f"model bench: the fallback cold start gave no record ({error})", file=sys.stderr)
        else:
            if locked is None:
                print(f"model bench: no LOCK within {COLD_START_US:g} us of a cold start in fallback mode",
                      file=sys.stderr)
            else:
                show("fallback_lock_time_us", locked, 4)

        # Temperature ramps through the logic
        totals = {}
        for name, (_, _, row) in runs.items():
            try:
                figures, missing = ramps[name].result(), "never locked before its ramp began"
            except RuntimeError as error:
                figures, missing = None, f"gave no figures ({error})"
            if figures is None:
                print(f"model bench: ramp {name} {missing}", file=sys.stderr)
                totals[row] = None
                continue
            for key, value in figures.items():
                show(f"ramp_{name}_{key}", value, 4)
            if totals.get(row, {}) is not None:
                total = totals.setdefault(row, {"slips": 0, "lol_flags": 0})
                total["slips"] += figures["slips"]
                total["lol_flags"] += figures["lol_flags"]
        for row, total in totals.items():
            if total is not None:
                show(f"{row}_slips", total["slips"])
                show(f"{row}_lol_flags", total["lol_flags"])


if __name__ == "__main__":
    sys.exit(main())
