# ==============================================================================
# spur.py                       Reference spur of the sampling loop
# ==============================================================================
import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from esspel import edges, oscillator
from esspel.deck import (COARSE_UNITS, F_REF, F_TARGET, MAX_STEP, REF_EDGE, T_REF, SimulationError, background,
                         code_drivers, kit_cell, level_source, oscillator_instance, oscillator_lines, run)

# Tank start-up before the reference, and the cycles read after it. The
# varactor's gate ladder settles in about 15 ns, so the reference starts
# once it has.
START           = 16e-9
SETTLE_CYCLES   = 1
READ_CYCLES     = 4
# The walking run's reference period is this much longer, so its samples
# walk across the tank by 12 ps a cycle beside the tank's own offset (the
# deck ran 17.5 MHz fast of the oscillator alone at tt, 22 ps a cycle the
# same way), and span the sampler's null.
WALK_CYCLES     = 3
WALK_DELAY      = 12e-12
# Under mismatch the deck's own offset can cancel the walk (about 7.8 MHz
# slow, 10 ps a cycle, in two of the ten samples at tt), so a walk whose
# samples span less than NULL_SPREAD of a tank period runs again this many
# times as fast.
WIDE_WALK       = 3
NULL_SPREAD     = 0.05
# The held twin's reference period is this much shorter, so its samples
# sweep about 20 ps across the walking run's null and give the null's slope
HELD_WALK       = 4e-12
HARMONICS       = 8
GRID            = 256
# Package of the VDD pin: bond wire with its resistance, and the pad
BOND_HENRY      = 1e-9
BOND_OHM        = 0.1
PAD_FARAD       = 0.3e-12
# Wire estimates of the top level on the sampling path and the rails
ROUTED          = ("SCLK", "PUL", "PULB", "VTUNE", "NB", "PB")
WORKERS         = 2
# A run that stops on a time step runs again this much finer. The held
# twin at 50 % duty starts there: on MAX_STEP each of the 11 such runs of
# one sign-off run (three corners, eight samples) stopped at its third
# falling reference edge and passed on the finer step, where its twins at
# 45 and 55 % passed on MAX_STEP
# (doc/failures.rst, section 17).
FINER           = 0.97
HELD_STEP       = MAX_STEP * FINER


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def tone(time, values, frequency, start, periods, harmonics=HARMONICS):
    """Complex peak amplitude at `frequency` of a waveform over `periods`
    whole periods from `start`, resampled on a uniform grid, with a line and
    a parabola fitted beside the tone and its harmonics so that slow drift
    stays out of it."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or not np.all(np.isfinite(values)):
        raise edges.WaveformError(f"a waveform of {len(time)} times and {len(values)} values")
    stop = start + periods / frequency
    if periods < 2 or start < time[0] or stop > time[-1]:
        raise edges.WaveformError(f"{periods} periods from {start:.4e} s do not lie inside "
                                  f"{time[0]:.4e} to {time[-1]:.4e} s")
    grid = start + np.arange(periods * GRID) / (GRID * frequency)
    return fitted_tone(grid, np.interp(grid, time, values), frequency, harmonics)


def fitted_tone(time, values, frequency, harmonics):
    """Least-squares fit of a constant, a line, a parabola and the harmonics of
    `frequency`; the complex peak amplitude of the first (value = Re{A e^{jwt}})."""
    span = time[-1] - time[0]
    if span <= 0:
        raise edges.WaveformError("the samples span no time")
    scaled = (time - time[0]) / span
    phase = 2 * np.pi * frequency * time
    columns = [np.ones_like(time), scaled, scaled ** 2]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    matrix = np.column_stack(columns)
    if len(time) <= matrix.shape[1]:
        raise edges.WaveformError(f"{len(time)} samples for {matrix.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return complex(solution[3], -solution[4])


def crossing_tone(crossings, frequency, start, periods, harmonics=HARMONICS):
    """Phase modulation in radians (complex peak, tank phase = Re{P e^{jwt}})
    at `frequency` from a tank's rising crossings over `periods` whole periods
    from `start`, and the tank's mean frequency. An advanced phase brings a
    crossing early, so the phase is minus the timing deviation times 2 pi f."""
    crossings = np.asarray(crossings, dtype=float)
    stop = start + periods / frequency
    inside = crossings[(crossings >= start) & (crossings < stop)]
    if periods < 2 or len(inside) < 8 * periods or np.any(np.diff(inside) <= 0):
        raise edges.WaveformError(f"{len(inside)} tank crossings in {periods} periods from {start:.4e} s")
    count = np.arange(len(inside), dtype=float)
    line = np.polyfit(count, inside, 1)
    tank = 1 / line[0]
    # The deviation from the mean line, fitted against each crossing's own time
    deviation = inside - np.polyval(line, count)
    timing = fitted_tone(inside, deviation, frequency, min(harmonics, len(inside) // (4 * periods)))
    return -2 * np.pi * tank * timing, tank


def vtune_phase(ripple, gain, frequency=F_REF):
    """Tank phase modulation (complex peak, radians) of a VTUNE ripple
    (complex peak, V) through the oscillator's gain (Hz/V): the phase is the
    integral of the frequency deviation."""
    return 2 * np.pi * gain * ripple / (1j * 2 * np.pi * frequency)


def sideband_dbc(phase):
    """Narrow-band sideband of a sinusoidal phase modulation of `phase` peak radians."""
    magnitude = abs(phase)
    if not math.isfinite(magnitude) or magnitude <= 0:
        raise ValueError(f"no sideband for a phase modulation of {magnitude}")
    return 20 * math.log10(magnitude / 2)


def line_at(crossings, before, length=4e-9):
    """A line through the rising crossings over `length` before `before`:
    (period, first crossing)."""
    inside = crossings[(crossings > before - length) & (crossings <= before)]
    if len(inside) < 15:
        raise edges.WaveformError(f"{len(inside)} tank crossings before {before:.4e} s")
    return np.polyfit(np.arange(len(inside)), inside, 1)


def moved_line(line, frequency, at=START):
    """The tank line at `at` of the same deck tuned to `frequency`: both runs
    start from the same tank imbalance, so their phases part from time zero
    at the difference of their frequencies."""
    period, first = line
    cycles = (at - first) / period - (1 / period - frequency) * at
    return np.array([1 / frequency, at - cycles / frequency])


def sampler_null(offsets, held, frequency):
    """The tank crossing's offset from the sampling edge at which the sampler
    holds no differential voltage. The held voltage is a sinusoid of the
    offset at the tank's frequency, fitted to the samples (offset of the
    rising crossing after the edge, held voltage); its zero is taken where an
    earlier crossing holds more, nearest the samples."""
    offsets, held = np.asarray(offsets, dtype=float), np.asarray(held, dtype=float)
    if len(offsets) < 3 or len(offsets) != len(held) or not np.all(np.isfinite(held)):
        raise edges.WaveformError(f"{len(offsets)} samples of the sampler")
    if not spans_null(offsets, frequency):
        raise edges.WaveformError(f"the samples span {np.ptp(offsets) * 1e12:.2f} ps, too little to fit")
    omega = 2 * np.pi * frequency
    (sine, cosine), *_ = np.linalg.lstsq(np.column_stack([np.sin(omega * offsets), np.cos(omega * offsets)]),
                                         held, rcond=None)
    # zeros of sine sin(wx) + cosine cos(wx), twice a tank period
    angle = math.atan2(cosine, sine)
    zeros = [(k * math.pi - angle) / omega for k in range(-6, 7)]
    falling = [zero for zero in zeros if math.cos(omega * zero + angle) < 0]
    centre = float(np.mean(offsets))
    return min(falling, key=lambda zero: abs(zero - centre))


def spans_null(offsets, frequency):
    """Whether sampling offsets spread far enough across a tank period to fit the null."""
    return bool(np.ptp(np.asarray(offsets, dtype=float)) * frequency >= NULL_SPREAD)


def local_null(offsets, held, span=3e-12, points=3):
    """The zero of a line through the `points` samples (offset of the rising
    crossing after the sampling edge, held voltage) that hold least; an
    earlier crossing must hold more. The held voltage flattens away from the
    null, so the samples farther out are left out."""
    offsets, held = np.asarray(offsets, dtype=float), np.asarray(held, dtype=float)
    if len(offsets) < points or len(offsets) != len(held) or not np.all(np.isfinite(held)):
        raise edges.WaveformError(f"{len(offsets)} samples near the null")
    nearest = np.argsort(np.abs(held))[:points]
    offsets, held = offsets[nearest], held[nearest]
    if np.ptp(offsets) < span:
        raise edges.WaveformError(f"the samples span {np.ptp(offsets) * 1e12:.2f} ps, under {span * 1e12:.0f} ps")
    slope, level = np.polyfit(offsets, held, 1)
    if not slope < 0:
        raise edges.WaveformError(f"the held voltage rises as the crossing comes later ({slope * 1e-9:.3f} mV/ps)")
    return float(-level / slope)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def wire_loads(root, names=ROUTED):
    """The top level's wire estimates on the nets `names`, moved to the bench's node names."""
    found = []
    for line in Path(root, "circuits", "esspel_top.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("cw_") and fields[1].upper() in names:
            found.append(f"{fields[0]} {fields[1].lower()} 0 {fields[3]}")
    if len(found) != len(names):
        raise SimulationError(f"circuits/esspel_top.spice holds {len(found)} of the wire estimates on {names}")
    return found


def package(supply="vdd"):
    """The VDD pin: the board's supply, the bond wire and the pad. The IP's
    own decoupling (circuits/decap.spice) sits inside the pad, in the deck."""
    return ["* package: bond wire and pad", "vboard board 0 {vdd}",
            f"rbond board bond {BOND_OHM:g}", f"lbond bond {supply} {BOND_HENRY:g}",
            f"cpad_vdd {supply} 0 {PAD_FARAD:g}"]


def reference(start, stop, duty=0.5, period=T_REF):
    """The generator's PWL points from `start` to `stop`, `duty` high. An
    edge that would run past `stop` is left out, since ngspice only warns on
    non-increasing PWL times and then drives a wrong source."""
    points, level = [(0.0, 0.0)], 0.0
    edge = start
    while edge + REF_EDGE < stop:
        points += [(edge, 0.0), (edge + REF_EDGE, 1.0)]
        level = 1.0
        fall = edge + duty * period
        if fall + REF_EDGE >= stop:
            break
        points += [(fall, 1.0), (fall + REF_EDGE, 0.0)]
        level = 0.0
        edge += period
    points.append((stop, level))
    return " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)


def spur_deck(header, netlist, root, codes, vtune, stop, ref_start, mode, duty=0.5, period=T_REF):
    """The detector, pulser, pump and filter on the oscillator with the IP's
    tank loads and rails, VDD through the package. VTUNE starts at `vtune`
    with both filter capacitors charged to it, and in `mode` "held" a stiff
    source holds it there. The reference starts at `ref_start`."""
    if mode not in ("locked", "held"):
        raise ValueError(f"no spur deck in mode {mode!r}")
    driven, nodes = code_drivers(codes, None, None)
    lines = [f"Esspel reference spur, {mode} run",
             f".include {header}", f".include {netlist}",
             *oscillator_lines(root, netlist, nodes[:COARSE_UNITS], nodes[COARSE_UNITS:]),
             f".include {root}/benches/coil.spice",
             kit_cell("sky130_fd_sc_hd__inv_1", Path(netlist).read_text())]
    lines += package() + ["vlogic vddlogic 0 {vdd}"]

    lines += ["* reference generator, 50 Ohm", f"vgen gen 0 pwl({reference(ref_start, stop, duty, period)})",
              "rgen gen ref_in 50", "cref ref_in 0 0.3p", "xref ref_in ref vdd 0 ref_buffer"]

    lines += ["* the IP's supply decoupling, bias, oscillator and coil", "xdecap vdd 0 decap",
              "xbias vdd 0 pd nb pb bias_cgm"]
    lines += driven + oscillator_instance("vdd", nodes[:63], nodes[63:]) + ["xcoil tp tn 0 coil"]
    lines += oscillator.tank_loads(root, [])

    lines += ["* sampling path, helper pump and filter",
              "xpulser ref sclk pul pulb vdd 0 nb pb pulser",
              "xsscp vsp vsn pul pulb en vtune vdd 0 nb pb sscp",
              "xfllcp upo dno fb vtune vdd 0 nb pb fll_cp",
              "xfilter vtune fb preset vmid vdd 0 loop_filter",
              "xwindow vtune hi lo vmid vdd 0 nb pb window_comp",
              "* wire estimates of the top level", *wire_loads(root)]

    lines.append("* logic levels through kit inverters")
    for name, high in (("PD", False), ("EN", True), ("FB", False), ("PRESET", False), ("UPO", False),
                       ("DNO", False)):
        lines += level_source(name, high=high)

    lines += ["* start: tank about its common mode, filter in its steady state", oscillator.held_start(),
              f".ic v(vtune)={vtune:.6f} v(xfilter.rtop)=0"]
    step = HELD_STEP if mode == "held" and duty == 0.5 else MAX_STEP
    if mode == "held":
        lines.append(f"vhold vtune 0 {vtune:.6f}")
    saved = "v(tp) v(tn) v(vtune) v(sclk) v(vsp) v(vsn)"
    # The operating point keeps ngspice's gmin stepping: with it turned off
    # (gminsteps=0, as in the oscillator's probe decks) the runs at ff_cold
    # crept on small steps (doc/failures.rst, section 16). It starts there
    # (noopiter): the plain Newton iterations failed in 41 of the 42 spur
    # runs of one sign-off run, and in one mismatch sample passed through an
    # overflow in a poly resistor's body on the way (doc/failures.rst,
    # section 17).
    lines += [f".save {saved}", ".options method=trap klu noopiter",
              f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "run", f"wrdata waves.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(text, folder, name):
    """One ngspice run in a worker process; its CPU seconds. A run that stops
    on a time step at a reference edge's breakpoint is run once more on a
    3 % finer step, which moves its time grid off that breakpoint, and the
    figures come from that completed run. The stopped run's log is kept
    beside it, and the note names that log rather than repeating ngspice's
    message, which signoff takes as a failed run of the whole bench."""
    before = children_cpu()
    try:
        run(text, Path(folder), name)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        found = re.search(r"(?m)^\.tran (\S+) \S+ 0 \S+$", text)
        if not found:
            raise
        finer = f"{float(found[1]) * FINER:.3e}"
        retried = re.sub(r"(?m)^\.tran \S+ (\S+) 0 \S+$", rf".tran {finer} \1 0 {finer}", text)
        log = Path(folder) / f"{name}.log"
        log.rename(log.with_name(f"{name}_stopped.log"))
        print(f"spur: {name} ran again on a {finer} s step, since its first run stopped short at a reference "
              f"edge ({name}_stopped.log)", file=sys.stderr)
        run(retried, Path(folder), name)
    return children_cpu() - before


def submit(pool, name, text, folder):
    return name, pool.submit(timed_run, text, folder / name, name)


def collect(jobs, cpu):
    for name, job in jobs:
        cpu[name] = job.result()


def read_waves(path, names):
    return edges.read_table(path, ["time", *names])


def walk_figures(path, volts, vtune, gain):
    """The deck's frequency at `vtune` with the sampler running, its tank line
    before the reference, the delay from the generator edge to the sampling
    edge, and the sampler's null, from the walking run."""
    time, tp, tn, vt, sclk, vsp, vsn = read_waves(path, ["v(tp)", "v(tn)", "v(vtune)", "v(sclk)", "v(vsp)",
                                                         "v(vsn)"])
    crossings = edges.crossings(time, tp - tn)
    holds = edges.crossings(time, sclk, volts / 2, rising=False)
    holds = holds[holds > START]
    if len(holds) < WALK_CYCLES:
        raise SimulationError(f"{path}: {len(holds)} sampling edges after the reference starts")
    late = crossings[crossings > holds[0]]
    if len(late) < 32:
        raise SimulationError(f"{path}: {len(late)} tank crossings after the first sample")
    frequency = (len(late) - 1) / (late[-1] - late[0])
    # The pump moves VTUNE as the samples walk; the move is taken out
    window = time > holds[0]
    frequency -= gain * (float(np.mean(vt[window])) - vtune)

    offsets, held = samples(time, crossings, holds, vsp - vsn)
    null = sampler_null(offsets, held, frequency) if spans_null(offsets, frequency) else None
    return {"frequency": frequency, "line": line_at(crossings, START), "sample_delay": holds[0] - START,
            "offsets": offsets, "held": held, "null": null}


def samples(time, crossings, holds, difference):
    """Each sampling edge's offset of the nearest rising tank crossing, and
    the differential voltage held 0.1 ns after the edge."""
    nearest = crossings[np.argmin(np.abs(crossings[:, None] - holds[None, :]), axis=0)]
    return nearest - holds, np.interp(holds + 0.1e-9, time, difference)


def held_samples(path, volts, reference_start=START):
    """A twin's samples, its tank line before START and its delay from the
    generator edge at `reference_start` to the first sampling edge."""
    time, tp, tn, sclk, vsp, vsn = read_waves(path, ["v(tp)", "v(tn)", "v(sclk)", "v(vsp)", "v(vsn)"])
    holds = edges.crossings(time, sclk, volts / 2, rising=False)
    holds, crossings = holds[holds > START], edges.crossings(time, tp - tn)
    if not len(holds):
        raise SimulationError(f"{path}: no sampling edge after the reference starts")
    offsets, held = samples(time, crossings, holds, vsp - vsn)
    return offsets, held, line_at(crossings, START), holds[0] - reference_start


def placed_start(line, sample_delay, null):
    """The reference start at or after START that puts a rising tank crossing
    `null` after the sampling edge."""
    period, first = line
    count = math.ceil((START + sample_delay + null - first) / period)
    return first + count * period - null - sample_delay


def parts(folder, locked, held, starts, gain, volts):
    """The VTUNE part and the kickback part of the spur (complex tank phase
    modulation, radians) from a locked run and its held twin whose references
    start at `starts`, with the locked run's own crossings and figures. The
    held twin's reference runs HELD_WALK short a period."""
    start = starts[0] + SETTLE_CYCLES * T_REF
    _, lock_held, _, _ = held_samples(folder / locked / "waves.txt", volts, starts[0])
    time, tp, tn, vt = read_waves(folder / locked / "waves.txt", ["v(tp)", "v(tn)", "v(vtune)"])
    ripple = tone(time, vt, F_REF, start, READ_CYCLES)
    lock_part, lock_tank = crossing_tone(edges.crossings(time, tp - tn), F_REF, start, READ_CYCLES)
    time, tp, tn = read_waves(folder / held / "waves.txt", ["v(tp)", "v(tn)"])
    period = T_REF - HELD_WALK
    kick_part, held_tank = crossing_tone(edges.crossings(time, tp - tn), 1 / period,
                                         starts[1] + SETTLE_CYCLES * period, READ_CYCLES)
    return {"vtune": vtune_phase(ripple, gain), "kickback": kick_part, "lock": lock_part, "ripple": ripple,
            "lock_tank": lock_tank, "held_tank": held_tank, "lock_held": float(np.mean(lock_held))}


def total(found):
    """The spur of both parts. They come from two runs, whose tank phases
    agree only as far as their lines do, so their magnitudes are added: the
    worst case of two coherent tones. The phasor sum is printed beside it."""
    return sideband_dbc(abs(found["vtune"]) + abs(found["kickback"]))


def bench(header, netlist, root, folder, volts, duties=()):
    # Codes, the oscillator alone's VTUNE for 5.0 GHz and its gain there, from
    # the preset's probes, which the loop and model benches run at the corner too
    before = children_cpu()
    fit = oscillator.preset(header, netlist, root, folder)
    cpu = {"preset": children_cpu() - before}
    codes, preset, gain = fit["codes"], fit["vtune"], fit["gain"]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:

        # Walking run: the deck's own frequency, tank line and sampler null
        for name, delay in (("walk", WALK_DELAY), ("walk_wide", WIDE_WALK * WALK_DELAY)):
            stop = START + (WALK_CYCLES - 1) * (T_REF + delay) + 1e-9
            jobs = [submit(pool, name, spur_deck(header, netlist, root, codes, preset, stop, START, "locked",
                                                 period=T_REF + delay), folder)]
            collect(jobs, cpu)
            walked = walk_figures(folder / name / "waves.txt", volts, preset, gain)
            if walked["null"] is not None:
                break
        else:
            raise SimulationError(f"the walking runs' samples span {np.ptp(walked['offsets']) * 1e12:.2f} ps, "
                                  "too little to fit the sampler's null")
        vtune = preset + (F_TARGET - walked["frequency"]) / gain
        line = moved_line(walked["line"], F_TARGET)
        cycles = SETTLE_CYCLES + READ_CYCLES
        held_reference = placed_start(line, walked["sample_delay"], walked["null"] - cycles / 2 * HELD_WALK)

        # Twin with VTUNE held, its samples sweeping across the walking run's
        # null, which they refine for the locked run: the walk's three samples
        # alone left the locked run 140 to 210 mV off the null at tt.
        stop = held_reference + (cycles + 0.2) * (T_REF - HELD_WALK)
        jobs = [submit(pool, "held", spur_deck(header, netlist, root, codes, vtune, stop, held_reference, "held",
                                               period=T_REF - HELD_WALK), folder)]
        collect(jobs, cpu)
        # The held twin's own line places the locked run: the walking run's,
        # moved 17.5 MHz, missed the held twin's crossings by 7 ps at tt,
        # where the held and locked lines agreed within 1.3 ps.
        offsets, held, line, delay = held_samples(folder / "held" / "waves.txt", volts, held_reference)
        null = local_null(offsets, held)
        ref_start = placed_start(line, delay, null)

        stop = ref_start + (SETTLE_CYCLES + READ_CYCLES + 0.2) * T_REF
        jobs = [submit(pool, "locked", spur_deck(header, netlist, root, codes, vtune, stop, ref_start, "locked"),
                       folder)]
        # The same pair at other reference duty cycles, each placed as at 50 %
        for duty in duties:
            for mode, period in (("locked", T_REF), ("held", T_REF - HELD_WALK)):
                begin = ref_start if mode == "locked" else held_reference
                stop = begin + (cycles + 0.2) * period
                jobs.append(submit(pool, f"{mode}_duty{duty:g}", spur_deck(header, netlist, root, codes, vtune, stop,
                                                                          begin, mode, duty / 100, period), folder))
        collect(jobs, cpu)

    found = parts(folder, "locked", "held", (ref_start, held_reference), gain, volts)
    figures = {"warm_coarse": codes[0], "warm_fine": codes[1], "vtune_alone_v": preset, "vtune_lock_v": vtune,
               "kv_mhz_per_v": gain / 1e6, "deck_offset_mhz": (walked["frequency"] - F_TARGET) / 1e6,
               "walk_null_ps": walked["null"] * 1e12, "sampler_null_ps": null * 1e12,
               "lock_held_mv": found["lock_held"] * 1e3,
               "lock_tank_offset_mhz": (found["lock_tank"] - F_TARGET) / 1e6,
               "held_tank_offset_mhz": (found["held_tank"] - F_TARGET) / 1e6,
               "vtune_ripple_mv": abs(found["ripple"]) * 1e3,
               "spur_vtune_dbc": sideband_dbc(found["vtune"]),
               "spur_kickback_dbc": sideband_dbc(found["kickback"]),
               "spur_phasor_dbc": sideband_dbc(found["vtune"] + found["kickback"]),
               "spur_lock_edges_dbc": sideband_dbc(found["lock"]),
               "ref_spur_dbc": total(found)}
    figures["spur_lock_edges_gap_db"] = figures["spur_lock_edges_dbc"] - figures["ref_spur_dbc"]
    for duty in duties:
        other = parts(folder, f"locked_duty{duty:g}", f"held_duty{duty:g}", (ref_start, held_reference), gain, volts)
        figures[f"spur_vtune_duty{duty:g}_dbc"] = sideband_dbc(other["vtune"])
        figures[f"spur_kickback_duty{duty:g}_dbc"] = sideband_dbc(other["kickback"])
        figures[f"spur_lock_edges_duty{duty:g}_dbc"] = sideband_dbc(other["lock"])
        figures[f"ref_spur_duty{duty:g}_dbc"] = total(other)
    return figures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.spur")
    parser.add_argument("--duty", type=float, nargs="*", default=[],
                        help="also run the locked pair at these REF_IN duty cycles, %%")
    arguments = parser.parse_args(argv)
    if any(not 20 <= duty <= 80 for duty in arguments.duty):
        parser.error(f"duty cycles {arguments.duty} lie outside 20 to 80 %")

    # The chain yields the cores to the loop bench, whose serial runs end the
    # sign-off run, save for the preset's probes, which the loop bench shares
    background(keep=oscillator.PRESET_RUNS)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    volts = float(os.environ["SIGNOFF_VDD"])
    figures, cpu = bench(header, netlist, Path.cwd().resolve(), folder, volts, arguments.duty)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
