# ==============================================================================
# bank_carry.py                 Net frequency step of a drift carry
# ==============================================================================
# A carry trades one coarse unit for CARRY fine units. Its net step is a
# settled quantity, so it is read from held probes of the oscillator alone at
# the codes on either side of each carry, not from the 100 ns twins of the
# bank_step bench; the coarse-bank fault reruns this short bench.
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


from esspel import bank_step
from esspel.bank_step import FINE_TOP, PROBE_STEP, WORKERS
from esspel.deck import carry_down, carry_up


def carry_plan(coarse, carry):
    """The codes on either side of a carry up from (coarse, 63) and a carry
    down from (coarse + 1, 0), as drift tracking takes them."""
    return {"top":          (coarse, FINE_TOP),
            "carried_up":   carry_up((coarse, FINE_TOP), carry),
            "bottom":       (coarse + 1, 0),
            "carried_down": carry_down((coarse + 1, 0), carry)}


def net_units(frequencies, fine_square):
    """Each carry's net step in fine units (positive where the tank speeds
    up), from the probes' frequencies and one fine unit in 1/f^2 (s^2). An
    ideal carry up is -1, an ideal carry down +1."""
    if not fine_square > 0:
        raise ValueError(f"a fine unit of {fine_square} s^2 does not slow the tank")
    inverse = {name: frequency ** -2 for name, frequency in frequencies.items()}
    found = {"carry_up_net_units":   -(inverse["carried_up"] - inverse["top"]) / fine_square,
             "carry_down_net_units": -(inverse["carried_down"] - inverse["bottom"]) / fine_square}
    found["carry_net_units"] = max(abs(found["carry_up_net_units"]), abs(found["carry_down_net_units"]))
    return found


def carries(header, netlist, root, folder):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        coarse, carry, fine_square = bank_step.codes_at_target(header, netlist, root, folder / "probes", pool)
        # Same time step as the fine probes, whose difference gives the unit
        jobs = {name: pool.submit(bank_step.probe, header, netlist, root, folder, name, codes, PROBE_STEP)
                for name, codes in carry_plan(coarse, carry).items()}
        frequencies = {name: job.result()["frequency"] for name, job in jobs.items()}
    found = {"coarse_code": coarse, "carry_units": carry, **net_units(frequencies, fine_square)}
    found["fine_step_mhz"] = bank_step.step_at_target(-fine_square) / 1e6
    return found


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    bank_step.show(carries(header, netlist, Path.cwd().resolve(), folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
