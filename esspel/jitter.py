# ==============================================================================
# jitter.py                     Phase-noise and jitter budgets of both modes
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from esspel import deck, edges, loop_model
from esspel import oscillator as tank

CARRIER         = 5.0e9
BAND            = (10e3, 40e6)
GRID_DECADE     = 50
SHARES          = ("vco", "detector", "pump", "filter", "bias")
FALLBACK_SHARES = ("vco", "pump", "filter", "bias", "divider")

# Noise decks
NOISE_SWEEP    = "dec 20 1e3 1e10"
SAMPLER_SWEEP  = "dec 20 1e3 1e12"
BIAS_POINTS    = 16

# Charge kicks on the oscillator
STEP           = 2e-12
SETTLE         = 2e-9
KICKS          = 16
KICK_SPACING   = 5
# A kick lands 0.382 of a period later in the cycle than the one before, so
# that a period off the carrier's still spreads the kicks over the cycle. The
# 16 kicks leave no hole wider than KICK_GAP from 196.5 to 201.3 ps.
KICK_WALK      = 0.382
KICK_CHARGE    = 20e-15
KICK_EDGE      = 1e-12
KICK_FLAT      = 2e-12
PRE_CYCLES     = 2.5
POST_CYCLES    = (1.5, 4.5)
HARMONICS      = 4
# Widest hole between kick phases that the Fourier fit may bridge, in cycles
KICK_GAP       = 0.2
# The kick run starts with the tank held 0.1 V apart about its running common
# mode, as the vco bench does. A start at 0.9 V lifts the common mode by 0.15
# to 0.26 V and leaves the amplitude 7 to 8 % high and still falling through
# the kicks.

# Free-running probes


class BudgetError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Integration of a phase-noise profile
# ------------------------------------------------------------------------------
def _segment_area(f0, f1, s0, s1):
    """Area under a power law through (f0, s0) and (f1, s1)."""
    ratio = f1 / f0
    exponent = np.log(s1 / s0) / np.log(ratio) + 1.0
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    general = s0 * f0 * (ratio ** safe - 1.0) / safe
    return np.where(flat, s0 * f0 * np.log(ratio), general)


def check_profile(frequency, level):
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(level, dtype=float)
    if frequency.ndim != 1 or frequency.shape != level.shape or len(frequency) < 2:
        raise BudgetError("a profile needs two matching columns of two rows or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(level))):
        raise BudgetError("a profile holds values that are not finite")
    if frequency[0] <= 0.0:
        raise BudgetError("offset frequencies must be positive")
    if np.any(np.diff(frequency) <= 0.0):
        raise BudgetError("offset frequencies must increase")
    return frequency, level


def check_band(band):
    low, high = (float(end) for end in band)
    if not (math.isfinite(low) and math.isfinite(high)) or low <= 0.0:
        raise BudgetError("the band needs two positive, finite ends")
    if low >= high:
        raise BudgetError(f"the band's ends are swapped or equal ({low:g} Hz, {high:g} Hz)")
    return low, high


def integrated_phase(frequency, level, band=BAND):
    """Phase variance in rad^2: 2*10^(L/10) over the band, with L taken as
    straight between the profile's points on a log frequency axis."""
    frequency, level = check_profile(frequency, level)
    low, high = check_band(band)
    if low < frequency[0] or high > frequency[-1]:
        raise BudgetError(f"the profile spans {frequency[0]:g} to {frequency[-1]:g} Hz, short of the band")
    points = max(2, int(math.ceil(GRID_DECADE * math.log10(high / low)))) + 1
    grid = np.logspace(math.log10(low), math.log10(high), points)
    density = 2.0 * 10.0 ** (np.interp(np.log10(grid), np.log10(frequency), level) / 10.0)
    return float(np.sum(_segment_area(grid[:-1], grid[1:], density[:-1], density[1:])))


def rms_jitter(frequency, level, carrier=CARRIER, band=BAND):
    """Integrated rms jitter in seconds."""
    if not (math.isfinite(carrier) and carrier > 0.0):
        raise BudgetError("the carrier must be a positive frequency")
    return math.sqrt(integrated_phase(frequency, level, band)) / (2 * math.pi * carrier)


def read_profile(path):
    """Offset frequency in Hz and L(f) in dBc/Hz, two columns; # starts a comment."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise BudgetError(f"{path}:{number}: expected two columns")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BudgetError(f"{path}:{number}: not a number") from None
    if not rows:
        raise BudgetError(f"{path}: no data")
    data = np.array(rows)
    try:
        return check_profile(data[:, 0], data[:, 1])
    except BudgetError as error:
        raise BudgetError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
def kick_schedule(period, start=SETTLE, count=KICKS, spacing=KICK_SPACING):
    return start + np.arange(count) * (spacing + KICK_WALK) * period


def kick_source(starts, charge):
    current = charge / (KICK_FLAT + KICK_EDGE)
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + KICK_EDGE, current),
                   (start + KICK_EDGE + KICK_FLAT, current), (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def kick_shifts(rising, falling, starts, width=2 * KICK_EDGE + KICK_FLAT):
    """Phase of each kick in the cycle (0 at the rising zero crossing of TP - TN)
    and the phase it moved the oscillator by, in rad.

    Crossings before the kick and a few cycles after it are fitted with one
    period and its drift, a step at the kick and an offset between rising and
    falling edges.
    """
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    times = np.concatenate([rising, falling])
    is_rising = np.concatenate([np.ones(len(rising)), np.zeros(len(falling))])
    order = np.argsort(times)
    times, is_rising = times[order], is_rising[order]
    if len(rising) < 4:
        raise BudgetError("too few crossings to measure the period")
    period = float(np.median(np.diff(rising)))

    phases, shifts = [], []
    for start in starts:
        end = start + width
        before = (times > start - PRE_CYCLES * period) & (times < start)
        after = (times > end + POST_CYCLES[0] * period) & (times < end + POST_CYCLES[1] * period)
        if before.sum() < 3 or after.sum() < 4:
            raise BudgetError(f"too few crossings around the kick at {start * 1e9:.3f} ns")
        chosen = before | after
        index = np.nonzero(chosen)[0].astype(float)
        index -= index[0]
        design = np.column_stack([np.ones(len(index)), index, index ** 2,
                                  after[chosen].astype(float), is_rising[chosen]])
        solution, *_ = np.linalg.lstsq(design, times[chosen], rcond=None)
        half_period = solution[1] + 2 * solution[2] * index[before[chosen]][-1]
        last_rise = rising[rising <= start + width / 2]
        if len(last_rise) == 0:
            raise BudgetError("a kick comes before the first rising crossing")
        phases.append(((start + width / 2 - last_rise[-1]) / (2 * half_period)) % 1.0)
        shifts.append(-2 * math.pi * solution[3] / (2 * half_period))
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases in [0, 1)."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if len(phases) < 2 * harmonics + 1:
        raise BudgetError(f"{len(phases)} samples are too few for {harmonics} harmonics")

    def basis(x):
        columns = [np.ones_like(x)]
        for n in range(1, harmonics + 1):
            columns += [np.cos(2 * math.pi * n * x), np.sin(2 * math.pi * n * x)]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(phases), values, rcond=None)
    return lambda x: basis(np.asarray(x, dtype=float)) @ coefficients


def oscillator_phase_noise(offsets, sensitivity, white, flicker):
    """One-sided phase-noise density S_phi in rad^2/Hz of a free-running oscillator.

    sensitivity  ISF over charge at the bias points, rad/C, on an even grid of one period
    white        white current density into the tank at each bias point, A^2/Hz
    flicker      signed flicker current amplitude of each device, A/sqrt(Hz),
                 shaped (device, point, offset)

    White noise folds in from every harmonic through the ISF's rms value, and
    flicker noise comes up through the DC term of the ISF times each device's
    own modulation. Devices are independent and add in power.
    """
    offsets = np.asarray(offsets, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float).reshape(-1, len(sensitivity), len(offsets))
    if white.shape != sensitivity.shape:
        raise BudgetError("white noise and ISF need the same bias points")
    if np.any(white < 0.0):
        raise BudgetError("a noise density is negative")
    thermal = np.mean(sensitivity ** 2 * white)
    upconverted = np.sum(np.mean(sensitivity[None, :, None] * flicker, axis=1) ** 2, axis=0)
    return (thermal + upconverted) / (2 * math.pi * offsets) ** 2


def _densities(differential, into_p, into_n):
    differential, into_p, into_n = (np.asarray(value, dtype=float) for value in (differential, into_p, into_n))
    if not (differential.shape == into_p.shape == into_n.shape):
        raise BudgetError("the three noise currents of a device differ in shape")
    if np.any(differential < 0.0) or np.any(into_p < 0.0) or np.any(into_n < 0.0):
        raise BudgetError("a noise density is negative")
    return differential, into_p, into_n


def relative_sign(differential, into_p, into_n):
    """+1 when a device drives TP and TN with the same sign, from its squared
    densities at any number of bias points and frequencies. The sign follows
    from |i_p - i_n|^2 = |i_p|^2 + |i_n|^2 - 2 i_p i_n.

    The sign is decided once for the device over the whole cycle. Where the
    pair is fully steered one current is near zero, the cross term is lost in
    rounding, and a decision at that bias point alone flips at random."""
    differential, into_p, into_n = _densities(differential, into_p, into_n)
    return 1.0 if np.sum(into_p + into_n - 4 * differential) >= 0.0 else -1.0


def signed_flicker(differential, into_p, into_n, relative=None):
    """Signed differential flicker amplitude of one device at one bias point,
    from its squared densities over frequency: the differential current
    (i_p - i_n)/2 and the currents into TP and TN.

    .noise gives no sign, so the device is taken to reach each tank node with
    one sign through the cycle (`relative`, decided at this point alone when
    not given). The sign of the result is decided once over the whole sweep,
    since the transfer is real at these offsets and a decision at each
    frequency flips on rounding where one current is small.
    """
    differential, into_p, into_n = _densities(differential, into_p, into_n)
    if relative is None:
        relative = relative_sign(differential, into_p, into_n)
    sign = 1.0 if np.sum(np.sqrt(into_p) - relative * np.sqrt(into_n)) >= 0.0 else -1.0
    return sign * np.sqrt(differential)


# ------------------------------------------------------------------------------
# ngspice noise tables
# ------------------------------------------------------------------------------
def read_noise(path):
    """Frequency and every output noise vector of a noise1 plot written by
    wrdata with wr_singlescale and wr_vecnames, as densities in V/sqrt(Hz)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"{path}: {error}") from None
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise BudgetError(f"{path}: the columns do not match the names")
    if header[0] != "frequency" or "onoise_spectrum" not in header:
        raise BudgetError(f"{path}: not a noise table")
    # The kit gives a fully-on switch with no drain bias a negative channel
    # noise at some corners, which ngspice writes as nan in that component
    # alone. Components are never read, so only the vectors in use must be
    # numbers.
    used = [0, header.index("onoise_spectrum")]
    if not np.all(np.isfinite(data[:, used])):
        raise BudgetError(f"{path}: a value is not a number")
    if np.any(data < 0.0):
        raise BudgetError(f"{path}: a noise density is negative")
    frequency = data[:, 0]
    if len(frequency) < 2 or frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise BudgetError(f"{path}: frequency does not increase")
    return frequency, {name: data[:, index] for index, name in enumerate(header)
                       if name.startswith("onoise")}


FLICKER = re.compile(r"[._]1overf$")


def device_noise(vectors):
    """Total and flicker density squared (V^2/Hz) of every device, by name."""
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum" and not name.startswith("onoise_total")}
    devices = {}
    for name in names:
        parent = re.sub(r"[._][^._]+$", "", name)
        if parent in names:
            continue
        flicker = [vectors[child] for child in (f"{name}.1overf", f"{name}_1overf") if child in vectors]
        total = vectors[name] ** 2
        flicker = flicker[0] ** 2 if flicker else np.zeros_like(total)
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise BudgetError(f"{name}: a value is not a number")
        devices[name] = (total, flicker)
    if not devices:
        raise BudgetError("the noise table holds no device contributions")
    return devices


def instance(device):
    """The deck's top-level instance that holds a device."""
    match = re.match(r"onoise[._][a-z]+\.([^.]+)", device)
    return match[1] if match else device.split("_", 1)[-1]


def grouped(devices, groups, default=None):
    """Devices gathered by share through their top-level instance."""
    shares = {}
    for name, noise in devices.items():
        share = groups.get(instance(name), default)
        if share is None:
            raise BudgetError(f"{name} belongs to no share")
        shares.setdefault(share, {})[name] = noise
    return shares


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _includes(header, netlist, root, title, parents=()):
    netlist_text = Path(netlist).read_text()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {root}/{parent}" for parent in parents]
    lines.append(deck.kit_cell("sky130_fd_sc_hd__inv_1", netlist_text))
    return lines


def oscillator(header, netlist, root, codes, vtune, title):
    """The oscillator with its coil, bias and tank loads, as in the vco bench."""
    coarse, fine = codes
    coarse_nodes = deck.bank_nodes(coarse, deck.COARSE_UNITS, "cin", "cout")
    fine_nodes = deck.bank_nodes(fine, deck.FINE_UNITS, "fin", "fout")
    lines = _includes(header, netlist, root, title, ["benches/coil.spice"])
    lines += deck.oscillator_lines(root, netlist, coarse_nodes, fine_nodes)
    lines += ["* supplies and bias",
              "vdd     vdd     0  {vdd}",
              "vdd_vco vdd_vco 0  {vdd}",
              "vpd     pd      0  0",
              "xbias   vdd 0 pd nb pb bias_cgm"]

    lines.append("* oscillator, coil and tank loads")
    lines += deck.oscillator_instance("vdd_vco", coarse_nodes, fine_nodes)
    lines += ["xcoil   tp tn 0 coil",
              "vsclk   sclk 0 0",
              "xsspd   tp tn sclk vsp vsn vdd 0 pb sspd",
              "xdiv4   tp tn div_p div_n vdd 0 pb cml_div4",
              "cdiv_p  div_p 0 10f",
              "cdiv_n  div_n 0 10f",
              "xbuffer tp tn out_p out_n vdd 0 pb cml_buffer",
              "cout_p  out_p 0 150f",
              "cout_n  out_n 0 150f"]

    lines.append("* tuning voltage and codes")
    lines.append(f"vtune   vtune 0 dc {vtune:.4f} ac 1")
    lines += ["vcin    cin  0 {vdd}", "vcout   cout 0 0", "vfin    fin  0 {vdd}", "vfout   fout 0 0"]
    return lines


def transient(lines, stop, saved, output, step, start):
    return "\n".join(lines + [
        start,
        ".options method=trap klu gminsteps=0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {step:.3e} {stop:.4e} 0 {step:.3e}",
        f"wrdata {output} {saved}",
        ".endc", ".end"]) + "\n"


def noise(lines, outputs, source, sweep):
    """One .noise a named output, each spectrum written to NAME.txt."""
    # KLU breaks .noise, so these decks keep the default sparse solver.
    control = [".options gminsteps=0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # every noise analysis adds a spectrum plot and a summary plot
    for index, (name, output) in enumerate(outputs.items()):
        control += [f"noise {output} {source} {sweep} 1", f"setplot noise{2 * index + 1}", f"wrdata {name}.txt all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


# ------------------------------------------------------------------------------
# Oscillator runs
# ------------------------------------------------------------------------------
def _swing(path):
    time, tp, tn = edges.read_table(path, ["time", "v(tp)", "v(tn)"])
    return time, tp, tn


def check_coverage(phases, gap=KICK_GAP):
    """Fails when the kicks leave a hole in the cycle wider than `gap`, as they
    do when the oscillator runs where each kick walks half a cycle."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if len(phases) == 0:
        raise BudgetError("no kick phases")
    widest = float(np.max(np.diff(np.append(phases, phases[0] + 1.0))))
    if widest > gap:
        raise BudgetError(f"the kicks leave {widest:.3f} of the cycle without a sample")
    return widest


def impulse_sensitivity(header, netlist, root, folder, codes, vtune, kicks=KICKS, step=STEP, settle=SETTLE):
    """Charge kicks in one transient: the ISF in rad/C at the kicks' phases,
    the tank voltages at bias points through one undisturbed period, and the
    period."""
    period = 1 / CARRIER
    starts = kick_schedule(period, settle, kicks)
    stop = starts[-1] + (KICK_SPACING + 1) * period
    lines = oscillator(header, netlist, root, codes, vtune, "Esspel oscillator charge kicks")
    lines += ["* charge kicks from TN into TP", f"ikick tn tp pwl({kick_source(starts, KICK_CHARGE)})"]
    folder = Path(folder) / "isf"
    deck.run(transient(lines, stop, "v(tp) v(tn)", "waves.txt", step, tank.held_start()), folder, "isf")

    time, tp, tn = _swing(folder / "waves.txt")
    swing = tp - tn
    rising, falling = edges.crossings(time, swing), edges.crossings(time, swing, rising=False)
    phases, shifts = kick_shifts(rising, falling, starts)
    check_coverage(phases)
    early = rising[rising < starts[0]][-6:]
    if len(early) < 6:
        raise BudgetError("fewer than five periods before the first kick")
    measured = float(np.mean(np.diff(early)))

    quiet = rising[rising + measured < starts[0]]
    points = quiet[-1] + measured * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = np.column_stack([np.interp(points, time, tp), np.interp(points, time, tn)])
    # common mode at the rising crossing, where a locked sampler holds the tank
    common = float(np.interp(quiet[-1], time, (tp + tn) / 2))
    np.savetxt(folder / "isf.txt", np.column_stack([phases, shifts / KICK_CHARGE]),
               header="phase_in_cycle isf_rad_per_coulomb")
    return {"period": measured, "phases": phases, "isf": shifts / KICK_CHARGE,
            "bias": bias, "common": common}


def tank_noise(header, netlist, root, folder, codes, vtune, bias):
    """Device noise currents into the tank with TP and TN held at each bias point:
    the difference of the holding currents over two, and each of them alone."""
    outputs = {"differential": "v(sense_d)", "into_p": "v(sense_p)", "into_n": "v(sense_n)"}
    tables = []
    for index, (v_p, v_n) in enumerate(bias):
        lines = oscillator(header, netlist, root, codes, vtune, "Esspel tank noise at a bias point")
        lines += ["* tank held at the bias point, its currents sensed in ohms",
                  f"vhold_p  tp 0 {v_p:.5f}", f"vhold_n  tn 0 {v_n:.5f}",
                  "hhalf_p  half_p  0 vhold_p 0.5", "hhalf_n  half_n  0 vhold_n 0.5",
                  "esense_d sense_d 0 half_p half_n 1",
                  "hsense_p sense_p 0 vhold_p 1", "hsense_n sense_n 0 vhold_n 1"]
        name = f"tank_{index:02d}"
        deck.run(noise(lines, outputs, "vtune", NOISE_SWEEP), Path(folder) / name, name)
        tables.append({key: read_noise(Path(folder) / name / f"{key}.txt") for key in outputs})
    return tables


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def sampler_noise(header, netlist, root, folder, common, vtune):
    """Differential noise on the hold capacitors with the sampler tracking a held
    tank, loaded by the pump's inputs. Its integral is the sampled variance."""
    lines = _includes(header, netlist, root, "Esspel sampler noise")
    lines += ["vdd   vdd  0 {vdd}", "vpd   pd   0 0", "xbias vdd 0 pd nb pb bias_cgm",
              "* tank held at the lock point, sampler tracking",
              f"vtp   tp   0 dc {common:.5f} ac 1", f"vtn   tn   0 {common:.5f}",
              "vsclk sclk 0 {vdd}",
              "xsspd tp tn sclk vsp vsn vdd 0 pb sspd",
              "xsscp vsp vsn pul pulb en vtune vdd 0 nb pb sscp",
              "vpul  pul  0 {vdd}", "vpulb pulb 0 0", "ven   en   0 {vdd}",
              f"vvt   vtune 0 {vtune:.4f}"]
    name = "sampler_noise"
    deck.run(noise(lines, {"noise": "v(vsp,vsn)"}, "vtp", SAMPLER_SWEEP), Path(folder) / name, name)
    return read_noise(Path(folder) / name / "noise.txt")


def pump_noise(header, netlist, root, folder, common, vtune):
    """Short-circuit noise current into VTUNE from the pump, switched on to VTUNE
    with its inputs balanced, and from the filter in its sampling setting."""
    lines = _includes(header, netlist, root, "Esspel pump and filter noise")
    lines += ["vdd    vdd  0 {vdd}", "vpd    pd   0 0", "xbias  vdd 0 pd nb pb bias_cgm",
              "* detector held balanced, pump on",
              f"vsp    vsp  0 dc {common:.5f} ac 1", f"vsn    vsn  0 {common:.5f}",
              "vpul   pul  0 {vdd}", "vpulb  pulb 0 0", "ven    en   0 {vdd}",
              "xsscp  vsp vsn pul pulb en vtune vdd 0 nb pb sscp",
              "* filter in sampling mode",
              "vfb    fb     0 0", "vpre   preset 0 0", "vmid   vmid   0 {vdd/2}",
              "xfilter vtune fb preset vmid vdd 0 loop_filter",
              "* VTUNE held, its current sensed in ohms",
              f"vvt    vtune 0 {vtune:.4f}", "hsense sense 0 vvt 1"]
    name = "pump_noise"
    deck.run(noise(lines, {"noise": "v(sense)"}, "vsp", NOISE_SWEEP), Path(folder) / name, name)
    return read_noise(Path(folder) / name / "noise.txt")


def helper_pump_noise(header, netlist, root, folder, vtune):
    """Short-circuit noise current into VTUNE from the helper pump in its
    fallback setting, with UPO and DNO both high as in the PFD's reset pulse,
    and from the filter in its fallback setting."""
    lines = _includes(header, netlist, root, "Esspel helper pump and filter noise, fallback")
    lines += ["vdd    vdd  0 {vdd}", "vpd    pd   0 0", "xbias  vdd 0 pd nb pb bias_cgm",
              "* both pulses on, fallback current",
              "vupo   upo  0 dc {vdd} ac 1", "vdno   dno  0 {vdd}", "vfb    fb   0 {vdd}",
              "xpump  upo dno fb vtune vdd 0 nb pb fll_cp",
              "* filter in fallback mode",
              "vpre   preset 0 0", "vmid   vmid   0 {vdd/2}",
              "xfilter vtune fb preset vmid vdd 0 loop_filter",
              "* VTUNE held, its current sensed in ohms",
              f"vvt    vtune 0 {vtune:.4f}", "hsense sense 0 vvt 1"]
    name = "helper_pump_noise"
    deck.run(noise(lines, {"noise": "v(sense)"}, "vupo", NOISE_SWEEP), Path(folder) / name, name)
    return read_noise(Path(folder) / name / "noise.txt")


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------
NEEDED          = ("amplitude_v", "gm_ua_per_v", "tp_ns", "r1_kohm", "c1_pf", "c2_pf")
FALLBACK_NEEDED = ("icp_fallback_ua", "r1_fallback_kohm", "c1_pf", "c2_pf", "pfd_reset_ns", "divider_delay_ns")


def _oscillator_gain(parameters, vtune, needed):
    for name in needed:
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BudgetError(f"parameter {name} is missing or not a positive number")
    for name in ("window_v", "kv_mhz_per_v"):
        if not (isinstance(parameters.get(name), list) and len(parameters[name]) == 2):
            raise BudgetError(f"parameter {name} must hold two values")
    kv = loop_model.kv_at(parameters, vtune)
    if not (math.isfinite(kv) and kv > 0):
        raise BudgetError(f"the oscillator gain at {vtune:.3f} V is {kv:g} Hz/V")
    return kv


def loop_values(parameters, vtune):
    """K_loop in A/rad, Kv in Hz/V, R1, C1, C2 and the loop delay, from the
    model's parameter set at the corner."""
    kv = _oscillator_gain(parameters, vtune, NEEDED)
    p = parameters
    return {"k_loop": loop_model.k_loop(p), "kv": kv, "r1": p["r1_kohm"] * 1e3, "c1": p["c1_pf"] * 1e-12,
            "c2": p["c2_pf"] * 1e-12, "delay": loop_model.REFERENCE_PERIOD / 2 + p["tp_ns"] * 1e-9,
            "duty": p["tp_ns"] * 1e-9 / loop_model.REFERENCE_PERIOD, "amplitude": p["amplitude_v"]}


def fallback_loop_values(parameters, vtune):
    """The same values for the helper alone: K_loop = Icp/(2 pi 32) in A/rad of
    VCO phase, R1 in its fallback setting, the divider path's delay, and the
    share of each reference period in which both pump pulses are on."""
    kv = _oscillator_gain(parameters, vtune, FALLBACK_NEEDED)
    p = parameters
    return {"k_loop": loop_model.fallback_k_loop(p), "kv": kv, "r1": p["r1_fallback_kohm"] * 1e3,
            "c1": p["c1_pf"] * 1e-12, "c2": p["c2_pf"] * 1e-12, "delay": p["divider_delay_ns"] * 1e-9,
            "duty": p["pfd_reset_ns"] * 1e-9 / loop_model.REFERENCE_PERIOD}


def transfers(offsets, loop):
    gain = loop_model.open_loop_gain(offsets, loop["k_loop"], loop["kv"], loop["r1"], loop["c1"],
                                     loop["c2"], loop["delay"])
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def oscillator_shares(offsets, isf, tables, groups, bound=False):
    """Free-running S_phi of the oscillator, by share. With `bound`, each device's
    flicker is taken with |ISF| and its own magnitude, which holds for any sign."""
    fit = fourier_fit(isf["phases"], isf["isf"])
    sensitivity = fit(np.arange(len(tables)) / len(tables))
    if bound:
        sensitivity = np.abs(sensitivity)
    carrier = 1 / isf["period"]
    noise = [{key: device_noise(vectors) for key, (_, vectors) in table.items()} for table in tables]
    names = set(noise[0]["differential"])
    if any(set(point[key]) != names for point in noise for key in point):
        raise BudgetError("the bias points' noise tables name different devices")
    relative = {name: relative_sign(*([point[key][name][1] for point in noise]
                                      for key in ("differential", "into_p", "into_n")))
                for name in names}

    shares = {}
    for point, table in enumerate(tables):
        frequency = table["differential"][0]
        for share, devices in grouped(noise[point]["differential"], groups, "vco").items():
            entry = shares.setdefault(share, {"white": np.zeros(len(tables)), "flicker": {}})
            for name, (total, flicker) in devices.items():
                white = max(0.0, float(np.interp(math.log10(carrier), np.log10(frequency), total - flicker)))
                entry["white"][point] += white
                if bound:
                    amplitude = np.sqrt(flicker)
                else:
                    amplitude = signed_flicker(flicker, noise[point]["into_p"][name][1],
                                               noise[point]["into_n"][name][1], relative[name])
                row = np.interp(np.log10(offsets), np.log10(frequency), amplitude)
                entry["flicker"].setdefault(name, np.zeros((len(tables), len(offsets))))[point] = row
    return {share: oscillator_phase_noise(offsets, sensitivity, entry["white"],
                                          np.array(list(entry["flicker"].values())))
            for share, entry in shares.items()}


def in_band_shares(offsets, sampler, pump, loop):
    """Input-referred S_phi of the detector, pump, filter and the bias through the
    pump, before the loop's low-pass."""
    frequency, vectors = sampler
    density = vectors["onoise_spectrum"] ** 2
    variance = float(np.sum(_trapezoid(frequency, density)))
    # one independent sample a reference period, referred to phase by the tank's slope
    shares = {"detector": np.full(len(offsets), 2 * variance / (loop["amplitude"] ** 2 * deck.F_REF))}

    frequency, vectors = pump
    groups = {"xsscp": "pump", "xbias": "bias", "xfilter": "filter"}
    for share, devices in grouped(device_noise(vectors), groups).items():
        total = sum(noise[0] for noise in devices.values())
        flicker = sum(noise[1] for noise in devices.values())
        white = np.clip(total - flicker, 0.0, None)
        if share == "filter":
            current = total
        else:
            # the pump reaches VTUNE only during the pulse
            current = loop["duty"] * white + loop["duty"] ** 2 * flicker
        density = np.interp(np.log10(offsets), np.log10(frequency), current)
        shares[share] = density / loop["k_loop"] ** 2
    return shares, variance


def gated(offsets, frequency, density, duty, reference=deck.F_REF):
    """One-sided density at the offsets of a noise current let through a gate
    of the given duty once a reference period. Harmonic k of the gate, of
    power (duty sinc(k duty))^2, moves the density by k times the reference,
    so broadband noise comes through as duty times its density and noise far
    slower than the reference as duty squared."""
    offsets, frequency, density = (np.asarray(value, dtype=float) for value in (offsets, frequency, density))
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BudgetError("a gated noise needs matching frequency and density columns")
    if np.any(density < 0.0) or frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise BudgetError("a gated noise must be a positive density over increasing frequency")
    if offsets[0] < frequency[0] or offsets[-1] > frequency[-1]:
        raise BudgetError("the offsets lie outside the gated noise's sweep")
    if not 0.0 < duty <= 1.0:
        raise BudgetError(f"a gate's duty of {duty:g} is outside 0 to 1")

    harmonics = np.arange(-math.floor(frequency[-1] / reference), math.floor(frequency[-1] / reference) + 1)
    shifted = np.abs(offsets[:, None] - harmonics[None, :] * reference)
    inside = (shifted >= frequency[0]) & (shifted <= frequency[-1])
    level = np.exp(np.interp(np.log(np.where(inside, shifted, frequency[0])), np.log(frequency),
                             np.log(np.maximum(density, 1e-300))))
    weight = (duty * np.sinc(harmonics * duty)) ** 2
    return np.sum(np.where(inside, level * weight[None, :], 0.0), axis=1)


def helper_shares(offsets, pump, loop):
    """Input-referred S_phi of the helper pump, the bias behind it and the
    filter in fallback mode. The pump and its bias reach VTUNE only during
    the PFD's reset pulse, the filter always."""
    frequency, vectors = pump
    shares = {}
    for share, devices in grouped(device_noise(vectors), {"xpump": "pump", "xbias": "bias",
                                                          "xfilter": "filter"}).items():
        total = sum(noise[0] for noise in devices.values())
        if share == "filter":
            current = np.interp(np.log10(offsets), np.log10(frequency), total)
        else:
            current = gated(offsets, frequency, total, loop["duty"])
        shares[share] = current / loop["k_loop"] ** 2
    return shares


def _trapezoid(x, y):
    return (x[1:] - x[:-1]) * (y[1:] + y[:-1]) / 2


def sampling_budget(header, netlist, root, folder, parameters, codes, vtune):
    """Jitter over 10 kHz to 40 MHz in sampling mode, by source, in ps rms.

    Every figure is an estimate from simulated sensitivities and device noise,
    since ngspice devices are silent in transient; the reference is left out."""
    loop_values(parameters, vtune)
    return combine(folder, sampling_runs(header, netlist, root, folder, codes, vtune), parameters, vtune)


def sampling_runs(header, netlist, root, folder, codes, vtune):
    """The simulations of the budget, which need the codes and VTUNE but no loop parameter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(root)
    isf = impulse_sensitivity(header, netlist, root, folder, codes, vtune)
    return {"isf":     isf,
            "tables":  tank_noise(header, netlist, root, folder, codes, vtune, isf["bias"]),
            "sampler": sampler_noise(header, netlist, root, folder, isf["common"], vtune),
            "pump":    pump_noise(header, netlist, root, folder, isf["common"], vtune)}


def combine(folder, runs, parameters, vtune):
    """The budget's figures from its simulations and the loop's parameters."""
    folder = Path(folder)
    loop = loop_values(parameters, vtune)
    isf, tables, sampler, pump = runs["isf"], runs["tables"], runs["sampler"], runs["pump"]

    offsets = tables[0]["differential"][0]
    offsets = offsets[offsets <= 1e9]
    free = oscillator_shares(offsets, isf, tables, {"xbias": "bias"})
    bound = oscillator_shares(offsets, isf, tables, {"xbias": "bias"}, bound=True)
    low_pass, high_pass = transfers(offsets, loop)
    inputs, variance = in_band_shares(offsets, sampler, pump, loop)

    shaped = {share: np.zeros(len(offsets)) for share in SHARES}
    for share, density in free.items():
        shaped[share] += density * high_pass
    for share, density in inputs.items():
        shaped[share] += density * low_pass
    total = sum(shaped.values())

    figures = {"jitter_sampling_ps": rms_jitter(offsets, _dbc(total), 1 / isf["period"]) * 1e12}
    for share in SHARES:
        figures[f"jitter_{share}_ps"] = rms_jitter(offsets, _dbc(shaped[share]), 1 / isf["period"]) * 1e12
    # the same budget with every device's flicker taken at |ISF|
    bounded = sum(bound.values()) * high_pass + sum(inputs.values()) * low_pass
    figures["jitter_flicker_bound_ps"] = rms_jitter(offsets, _dbc(bounded), 1 / isf["period"]) * 1e12
    figures["free_run_1mhz_dbc"] = float(np.interp(6.0, np.log10(offsets), _dbc(sum(free.values()))))
    figures["locked_1mhz_dbc"] = float(np.interp(6.0, np.log10(offsets), _dbc(total)))
    figures["sampled_noise_uv"] = math.sqrt(variance) * 1e6
    figures["isf_dc_ratio"] = _dc_ratio(isf)

    write_table(folder / "phase_noise.txt", offsets, free, shaped, total)
    plot(folder / "phase_noise.png", offsets, shaped, total, sum(free.values()), folder)
    return figures


def fallback_runs(header, netlist, root, folder, vtune, amplitude, common):
    """The fallback budget's own simulations: the helper pump and filter at
    VTUNE, and the divider path on a tank of the given differential peak and
    common mode."""
    # imported here, since divider_noise builds on this module
    from esspel import divider_noise

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {"pump":    helper_pump_noise(header, netlist, Path(root), folder, vtune),
            "divider": divider_noise.divider_runs(header, netlist, Path(root), folder / "divider", amplitude, common)}


def fallback_combine(folder, runs, fallback, parameters, vtune):
    """Jitter over 10 kHz to 40 MHz in fallback mode, by source, in ps rms.

    The oscillator's noise comes from the sampling budget's runs and is
    high-passed by the fallback loop. The helper pump, the filter, the bias
    behind the pump and the divided edge's time, taken as phase at the
    oscillator, are low-passed by it. The reference is left out."""
    from esspel import divider_noise

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop = fallback_loop_values(parameters, vtune)
    isf, tables = runs["isf"], runs["tables"]

    offsets = tables[0]["differential"][0]
    offsets = offsets[offsets <= 1e9]
    free = oscillator_shares(offsets, isf, tables, {"xbias": "bias"})
    bound = oscillator_shares(offsets, isf, tables, {"xbias": "bias"}, bound=True)
    low_pass, high_pass = transfers(offsets, loop)
    inputs = helper_shares(offsets, fallback["pump"], loop)
    timing, edge = divider_noise.divider_spectrum(offsets, fallback["divider"], parameters["temperature_c"], folder)
    inputs["divider"] = (2 * math.pi * loop_model.NOMINAL) ** 2 * timing

    shaped = {share: np.zeros(len(offsets)) for share in FALLBACK_SHARES}
    for share, density in free.items():
        shaped[share] += density * high_pass
    for share, density in inputs.items():
        shaped[share] += density * low_pass
    total = sum(shaped.values())

    carrier = 1 / isf["period"]
    figures = {"jitter_fallback_ps": rms_jitter(offsets, _dbc(total), carrier) * 1e12}
    for share in FALLBACK_SHARES:
        figures[f"jitter_fallback_{share}_ps"] = rms_jitter(offsets, _dbc(shaped[share]), carrier) * 1e12
    bounded = sum(bound.values()) * high_pass + sum(inputs.values()) * low_pass
    figures["jitter_fallback_flicker_bound_ps"] = rms_jitter(offsets, _dbc(bounded), carrier) * 1e12
    figures["fallback_locked_1mhz_dbc"] = float(np.interp(6.0, np.log10(offsets), _dbc(total)))
    figures["divided_edge_jitter_fs"] = edge * 1e15

    write_table(folder / "phase_noise_fallback.txt", offsets, free, shaped, total, "fallback")
    plot(folder / "phase_noise_fallback.png", offsets, shaped, total, sum(free.values()), folder, "fallback")
    return figures


def _dbc(density):
    return 10 * np.log10(np.maximum(density, 1e-300) / 2)


def _dc_ratio(isf):
    fit = fourier_fit(isf["phases"], isf["isf"])
    grid = fit(np.arange(256) / 256)
    return float(abs(np.mean(grid)) / math.sqrt(np.mean(grid ** 2)))


def write_table(path, offsets, free, shaped, total, mode="sampling"):
    names = ["offset_hz", "total_dbc"] + [f"{share}_dbc" for share in shaped] + ["free_run_dbc"]
    columns = [offsets, _dbc(total)] + [_dbc(density) for density in shaped.values()] + [_dbc(sum(free.values()))]
    np.savetxt(path, np.column_stack(columns), fmt="%.6g",
               header=f"Model estimate of L(f) in {mode} mode, written by esspel/jitter.py\n" + " ".join(names))


def plot(path, offsets, shaped, total, free, source, mode="sampling"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.semilogx(offsets, _dbc(total), color="black", linewidth=2, label="total, locked")
    for share, density in shaped.items():
        axes.semilogx(offsets, _dbc(density), label=share)
    axes.semilogx(offsets, _dbc(free), color="grey", linestyle="--", label="oscillator, free running")
    axes.axvspan(*BAND, color="0.92", zorder=0)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(max(-200, float(np.min(_dbc(total))) - 40), float(np.max(_dbc(free))) + 10)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    corner = os.environ.get("SIGNOFF_CORNER")
    axes.set_title(f"Phase noise by source, {mode} mode" + (f", {corner}" if corner else "") + " (model estimate)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Description": f"Generated by esspel/jitter.py from {source}"})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m esspel.jitter",
                                     description="rms jitter of a phase-noise profile")
    parser.add_argument("profile", help="two columns: offset frequency in Hz, L(f) in dBc/Hz")
    parser.add_argument("--carrier", type=float, default=CARRIER, help="Hz")
    parser.add_argument("--band", type=float, nargs=2, default=list(BAND), metavar=("LOW", "HIGH"), help="Hz")
    options = parser.parse_args(arguments)
    try:
        frequency, level = read_profile(options.profile)
        jitter = rms_jitter(frequency, level, options.carrier, options.band)
    except (OSError, BudgetError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    print(f"jitter_ps = {jitter * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
