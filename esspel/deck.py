# ==============================================================================
# deck.py                       The IP as ngspice decks for the loop runs
# ==============================================================================
import fcntl
import fnmatch
import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from esspel import edges
from esspel.merged_banks import oscillator_lines, statements

F_REF          = 156.25e6
T_REF          = 1 / F_REF
N_DIV          = 32
F_TARGET       = N_DIV * F_REF
REF_EDGE       = 100e-12
CLEAR_LENGTH   = 60e-9
STEP_PS        = 20.0
MAX_STEP       = 4e-12
COARSE_UNITS   = 63
FINE_UNITS     = 63
# Bias rails saved beside the tank, VTUNE and the logic levels
RAILS          = {"nb": "xtop.nb", "pb": "xtop.pb", "nbv": "xtop.xvco.xcore.nbv"}
KIT_CELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Priority
# ------------------------------------------------------------------------------
# Runs off the loop bench's critical chain yield their cores to it
BACKGROUND_NICE = 10
PRIORITY        = threading.local()
# The setting of a thread that has none of its own
PROCESS         = {"nice": 0, "keep": frozenset()}


def lower_priority(keep=()):
    """Every ngspice run that this thread starts from now on runs at
    BACKGROUND_NICE, except the runs named in `keep` (names or shell
    patterns). Used as a pool's initializer, so the setting holds for each of
    the pool's threads."""
    PRIORITY.nice = BACKGROUND_NICE
    PRIORITY.keep = frozenset(keep)


def background(keep=()):
    """The same for every thread of the process that has no setting of its
    own, the threads that pools start inside other calls among them."""
    PROCESS.update(nice=BACKGROUND_NICE, keep=frozenset(keep))


def niceness(name):
    """The nice increment of the run `name` started from this thread."""
    nice, keep = (PRIORITY.nice, PRIORITY.keep) if hasattr(PRIORITY, "nice") else (PROCESS["nice"], PROCESS["keep"])
    if any(fnmatch.fnmatchcase(name, pattern) for pattern in keep):
        return 0
    return nice


def nice_prefix(name):
    """The command prefix that starts the run `name` at its niceness."""
    increment = niceness(name)
    return ["nice", "-n", str(increment)] if increment else []


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def kit_cell(name, netlist_text):
    if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist_text):
        return ""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", KIT_CELLS.read_text())
    if not match:
        raise SimulationError(f"kit cell {name} not found in {KIT_CELLS}")
    return match[0] + "\n"


def reference_edges(start, stop, shift, step_at=None, step=0.0):
    """Rising edges of the reference generator: a phase step of `step` seconds
    from the first edge at or after `step_at`."""
    times = start + shift + T_REF * np.arange(int((stop - start) / T_REF) + 2)
    if step_at is not None:
        times = np.where(times >= step_at, times + step, times)
    return times[times < stop]


def reference_pwl(rising, stop):
    """The generator's PWL points. An edge that runs past `stop` is cut at
    `stop` at its interpolated level, because ngspice only warns on
    non-increasing time points and then drives a wrong source."""
    points = [(0.0, 0.0)]
    if len(rising) == 0:
        return "0 0 1 0"
    for time in rising:
        fall = time + T_REF / 2
        points += [(time, 0.0), (time + REF_EDGE, 1.0), (fall, 1.0), (fall + REF_EDGE, 0.0)]
    points.append((np.inf, points[-1][1]))
    kept = [point for point in points if point[0] < stop]
    after = points[len(kept)]
    before = kept[-1]
    level = before[1] if not np.isfinite(after[0]) else \
        before[1] + (after[1] - before[1]) * (stop - before[0]) / (after[0] - before[0])
    kept.append((stop, level))
    return " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in kept)


def level_source(name, high_from=None, high_until=None, high=False):
    """A logic level as the logic would drive it: a kit inverter, fed at the
    opposite level."""
    node = name.lower()
    if high_until is None and high_from is None:
        source = f"dc {{vdd*{0 if high else 1}}}"
    elif high_until is not None:
        source = f"pwl(0 0 {high_until:.4e} 0 {high_until + REF_EDGE:.4e} {{vdd}})"
    else:
        source = f"pwl(0 {{vdd}} {high_from:.4e} {{vdd}} {high_from + REF_EDGE:.4e} 0)"
    return [f"vdrive_{node} drive_{node} 0 {source}",
            f"xdrive_{node} drive_{node} 0 0 vddlogic vddlogic {node} sky130_fd_sc_hd__inv_1"]


def thermometer(code, units):
    """Levels of a thermometer bank's code lines: unit k is closed, its line
    high, when k < code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= units:
        raise ValueError(f"code {code!r} lies outside 0 to {units}")
    return [unit < code for unit in range(units)]


def bank_nodes(code, units, high, low):
    """The node of each code line when the lines share one driver a level."""
    return [high if closed else low for closed in thermometer(code, units)]


def carry_up(codes, carry):
    """The codes after a drift carry up from `codes`, as drift tracking takes
    it at the top of the fine code: one coarse unit more and carry - 1 fine
    units fewer."""
    coarse, fine = codes
    if not (0 <= coarse < COARSE_UNITS and 1 <= carry and carry - 1 <= fine <= FINE_UNITS):
        raise SimulationError(f"no carry up of {carry} fine units from codes {codes}")
    return coarse + 1, fine + 1 - carry


def carry_down(codes, carry):
    """The codes after a drift carry down from `codes`, as drift tracking
    takes it at the bottom of the fine code: one coarse unit fewer and
    carry - 1 fine units more."""
    coarse, fine = codes
    if not (0 < coarse <= COARSE_UNITS and 1 <= carry and 0 <= fine <= FINE_UNITS + 1 - carry):
        raise SimulationError(f"no carry down of {carry} fine units from codes {codes}")
    return coarse - 1, fine - 1 + carry


def moved_nodes(code, moved, units, high, low, move):
    """The node of each code line of a bank that moves from `code` to
    `moved`: the lines that keep their level share one driver a level, and
    the lines that change share the driver `move`."""
    before, after = thermometer(code, units), thermometer(moved, units)
    return [move if closed != later else (high if closed else low) for closed, later in zip(before, after)]


def code_drivers(codes, moved, at):
    """Driver lines and the code-line nodes of both banks for codes that
    move to `moved` at `at` (None holds them at `codes` on the same drivers,
    so that a held twin has the deck of its moving twin). With `moved` None
    every line shares one driver a level."""
    (coarse, fine), lines, nodes = codes, [], []
    later_coarse, later_fine = codes if moved is None else moved
    lines += level_source("CIN", high=True) + level_source("COUT", high=False)
    lines += level_source("FIN", high=True) + level_source("FOUT", high=False)
    for bank, code, later, units in (("c", coarse, later_coarse, COARSE_UNITS), ("f", fine, later_fine, FINE_UNITS)):
        if later == code:
            nodes += bank_nodes(code, units, f"{bank}in", f"{bank}out")
            continue
        # One direction a bank: a rising code closes units, a falling one opens them
        rising = later > code
        name = f"{bank.upper()}MOVE"
        if at is None:
            lines += level_source(name, high=not rising)
        else:
            lines += level_source(name, high_from=at) if rising else level_source(name, high_until=at)
        nodes += moved_nodes(code, later, units, f"{bank}in", f"{bank}out", name.lower())
    return lines, nodes


def continued(head, nodes, tail, width=16):
    """An instance statement: `head`, then `nodes` on continuation lines of
    `width` each, then `tail` on a line of its own."""
    return [head] + ["+ " + " ".join(nodes[index:index + width]) for index in range(0, len(nodes), width)] \
        + [f"+ {tail}"]


def oscillator_instance(supply, coarse_nodes, fine_nodes):
    """The oscillator on the tank nodes tp and tn, in the port order of
    circuits/vco.spice."""
    if len(coarse_nodes) != COARSE_UNITS or len(fine_nodes) != FINE_UNITS:
        raise ValueError(f"{len(coarse_nodes)} coarse and {len(fine_nodes)} fine code lines")
    return continued(f"xvco tp tn vtune {supply} 0 pb", [*coarse_nodes, *fine_nodes], "vco")


# Blocks that the settling run replaces with the behavioural oscillator and divider
CARRIER_BLOCKS = ("xvco", "xdiv4", "xd2s", "xdiv8", "xout")
CARRIER_OSDI   = Path(__file__).resolve().parents[1] / "build" / "model" / "vco_carrier.osdi"
CARRIER_PORTS  = ["vdd", "0", "ref_in", "coil_p", "coil_n", "pd", "en", "dzen", "dzwide", "dzclr", "fb",
                  "preset", "drst", "hi", "lo", "dzflag", "ref", "div", "theta"]


def settling_top(root):
    """esspel_top with its oscillator, dividers and output stage replaced by
    the behavioural carrier; every other instance is copied unchanged."""
    lines = statements(Path(root, "circuits", "esspel_top.spice").read_text())
    if not lines or not lines[0].lower().startswith(".subckt esspel_top"):
        raise SimulationError("circuits/esspel_top.spice does not begin with .subckt esspel_top")
    body = [line for line in lines[1:] if not line.lower().startswith(".ends")]
    dropped = [line.split()[0].lower() for line in body if line.split()[0].lower() in CARRIER_BLOCKS]
    if sorted(dropped) != sorted(CARRIER_BLOCKS):
        raise SimulationError(f"esspel_top holds {dropped} of the replaced blocks {list(CARRIER_BLOCKS)}")
    kept = [line for line in body if line.split()[0].lower() not in CARRIER_BLOCKS]
    ports = "VDD VSS REF_IN COIL_P COIL_N PD EN DZEN DZWIDE DZCLR FB PRESET DRST HI LO DZFLAG REF DIV THETA"
    return "\n".join([f".subckt esspel_settling {ports}", *kept,
                      "ncarrier VTUNE COIL_P COIL_N DIV DRST THETA VDD VSS carrier", ".ends"])


def carrier_model(carrier):
    return ".model carrier vco_carrier " + " ".join(f"{name}={value:.6g}" for name, value in carrier.items())


def deck(header, netlist, root, codes, stop, vtune=0.9, preset=None, ref_start=None, release=None,
         close=None, step_at=None, carrier=None, control=None, theta=0.0, rtop=None, clear_until=None,
         moved=None, move_at=None, fallback=False, warm=True, dzwide=True, clear=True, stimulus=()):
    """The whole IP with its coil and loads. VTUNE starts at `vtune`, and the
    filter's C1 at `vtune - rtop` when `rtop` is given; VTUNE is held at VMID
    through the preset switch until `preset`. The reference starts at
    `ref_start`, with a phase step of STEP_PS from the first edge at or after
    `step_at`, the divider leaves reset at `release` and the SSCP is enabled
    at `close`; None leaves each off for the whole run. The dead zone's flag
    is held clear until `clear_until`, by default CLEAR_LENGTH after `close`.
    With `carrier` (the parameters of vco_carrier) the oscillator and
    dividers are behavioural, and the excess phase starts at `theta` cycles.
    `control` replaces the plain run and write. With `moved`, the code
    lines that differ between `codes` and `moved` get drivers of their own,
    which change at `move_at` (None holds them). With `fallback` the mode bit
    is set (FB high: R1 at its fallback value and the helper's fallback
    current) and the dead zone is off, as the logic leaves them in fallback
    mode; the SSCP then stays off (`close` None). With `warm` False the deck
    holds no .ic, so the run starts from the DC operating point, and `vtune`
    is not used. `dzwide` False holds the wide dead zone off, `clear` False
    holds DZCLR low for the whole run, and `stimulus` adds bench sources to
    the deck."""
    if fallback and close is not None:
        raise ValueError("fallback mode leaves the SSCP off, so a fallback deck has no close time")
    if not warm and (carrier is not None or rtop is not None):
        raise ValueError("a deck from the DC operating point has no behavioural oscillator and no filter start")
    netlist_text = Path(netlist).read_text()
    lines = ["Esspel closed loop on transistors" if carrier is None else "Esspel settling run",
             f".include {header}", f".include {netlist}"]
    if carrier is None:
        driven, code_nodes = code_drivers(codes, moved, move_at)
        lines += oscillator_lines(root, netlist, code_nodes[:COARSE_UNITS], code_nodes[COARSE_UNITS:])
        lines += [f".include {root}/circuits/esspel_top.spice", f".include {root}/benches/coil.spice"]
    else:
        if not CARRIER_OSDI.is_file():
            raise SimulationError(f"{CARRIER_OSDI} is missing; build it with make model")
        lines += [settling_top(root), carrier_model(carrier)]
    lines.append(kit_cell("sky130_fd_sc_hd__inv_1", netlist_text))

    lines += ["* supplies", "vdd vdd 0 {vdd}", "vlogic vddlogic 0 {vdd}"]

    rising = np.array([]) if ref_start is None else reference_edges(ref_start, stop, 0.0, step_at, STEP_PS * 1e-12)
    lines += ["* reference generator, 50 Ohm", f"vgen gen 0 pwl({reference_pwl(rising, stop)})",
              "rgen gen ref_in 50", "cpad ref_in 0 0.3p"]

    if carrier is None:
        lines += ["* coil and output load", "xcoil coil_p coil_n 0 coil", "cload_p out_p 0 150f", "cload_n out_n 0 150f"]

    lines.append("* logic levels through kit inverters")
    lines += level_source("PD")
    lines += level_source("EN", high_from=close) if close is not None else level_source("EN")
    lines += level_source("DZEN", high=not fallback)
    lines += level_source("DZWIDE", high=dzwide)
    if clear:
        lines += level_source("DZCLR", high_until=(close or 0.0) + CLEAR_LENGTH if clear_until is None else clear_until)
    else:
        lines += level_source("DZCLR")
    lines += level_source("FB", high=fallback)
    lines += level_source("PRESET", high_until=preset) if preset is not None else level_source("PRESET")
    lines += level_source("DRST", high_until=release) if release is not None else level_source("DRST", high=True)

    if carrier is None:
        # The units of each bank share one driver for each level, and the
        # units that a code step moves share one more.
        lines += driven
        ports = ["vdd", "0", "ref_in", "coil_p", "coil_n", "out_p", "out_n",
                 "pd", "en", "dzen", "dzwide", "dzclr", "fb", "preset", "drst", "hi", "lo", "dzflag", "ref", "div",
                 *code_nodes]
        top = "esspel_top"
    else:
        ports, top = CARRIER_PORTS, "esspel_settling"
    lines += continued("xtop " + " ".join(ports[:15]), ports[15:], top)

    if not warm:
        extra = ""
    elif carrier is None:
        lines += ["* warm start: preset tuning voltage, a small tank imbalance",
                  f".ic v(xtop.vtune)={vtune:.6f} v(coil_p)=0.95 v(coil_n)=0.85",
                  "* the matched CML latches would rest at their balanced point",
                  ".ic v(xtop.xdiv4.master1_p)={vdd} v(xtop.xdiv4.master1_n)={vdd-0.4}",
                  ".ic v(xtop.xdiv4.master2_p)={vdd} v(xtop.xdiv4.master2_n)={vdd-0.4}"]
        extra = ""
    else:
        # The excess phase is an integrator with no DC solution.
        lines += ["* warm start: preset tuning voltage, excess phase",
                  f".ic v(xtop.vtune)={vtune:.4f} v(theta)={theta:.6f}"]
        extra = " v(theta)"
    if rtop is not None:
        lines += ["* loop filter in lock", f".ic v(xtop.xfilter.rtop)={rtop:.6f}"]
    saved = "v(coil_p) v(coil_n) v(xtop.vtune) v(xtop.xfilter.rtop) v(ref) v(div) v(dzflag) v(hi) v(lo) v(xtop.sclk) " \
            + " ".join(f"v({node})" for node in RAILS.values() if carrier is None or node != RAILS["nbv"]) \
            + extra + (" v(xtop.div4)" if carrier is None else "") + " i(vdd)"
    if control is None:
        control = ["run", f"wrdata waves.txt {saved}"]
    else:
        control = [line.replace("{saved}", saved) for line in control]
    lines += list(stimulus)
    lines += [f".save {saved}",
              ".options method=trap klu",
              f".tran {MAX_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              ".control"]
    if carrier is not None:
        lines.append(f"pre_osdi {CARRIER_OSDI}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", rising


def chunk_stops(end, chunk):
    """Pause times every `chunk` seconds, strictly increasing and at least
    half a chunk below `end`, where the last resume runs to."""
    if not (end > 0 and chunk > 0):
        raise ValueError(f"chunks of {chunk} s to {end} s")
    return [index * chunk for index in range(1, int(np.ceil(end / chunk - 0.5)))]


def chunked_control(stops, end, message):
    """Runs the transient in counted chunks, printing `message` with the
    time reached after each, then resumes once to `end` and writes the
    waves. A resume after the end would restart the transient from zero."""
    if any(later <= earlier for earlier, later in zip(stops, stops[1:])) or (stops and stops[-1] >= end):
        raise ValueError(f"pause times {stops} must rise strictly and stay below the end {end}")
    lines = []
    for index, stop in enumerate(stops):
        lines += ["delete all", f"stop when time > {stop:.6e}", "run" if index == 0 else "resume",
                  f"echo \"{message} {stop * 1e9:.0f} ns\""]
    lines += ["delete all", "resume" if stops else "run", f"echo \"{message} {end * 1e9:.0f} ns\""]
    return lines + ["wrdata waves.txt {saved}"]


def settling_control(first, chunk, chunks, cycles, limit_ps):
    """Runs the transient until the excess phase has moved by less than
    `limit_ps` over the last `cycles` reference cycles, checked after `first`
    and every `chunk` seconds after it, for at most `chunks` chunks. The
    phase is read two steps before each stop, because a pause can fall just
    short of its stop time and a measure past the end fails."""
    back = cycles * T_REF
    return ["stop when time > " + f"{first:.4e}", "run",
            "let chunk = 0", f"let ending = {first:.6e}", "let settled = 0",
            f"while chunk < {chunks}",
            f"  let present = ending - {2 * MAX_STEP:.3e}",
            "  meas tran theta_end find v(theta) at=$&present",
            f"  let earlier = present - {back:.6e}",
            "  meas tran theta_back find v(theta) at=$&earlier",
            f"  let drift = abs(theta_end - theta_back)/{F_TARGET:.6e}*1e12",
            "  echo \"settling chunk $&chunk at $&ending s: drift $&drift ps\"",
            f"  if drift < {limit_ps}",
            "    let settled = 1",
            "    break",
            "  end",
            "  delete all",
            f"  let ending = ending + {chunk:.6e}",
            "  stop when time > $&ending",
            "  resume",
            "  let chunk = chunk + 1",
            "end",
            "echo \"settling end $&ending s settled $&settled\"",
            "wrdata waves.txt {saved}"]


def run(text, folder, name, progress=None, may_fail=()):
    """Runs a deck in its own folder and fails on any ngspice error. Output
    lines that start with `progress` are passed on as they come. A failed
    measure named in `may_fail` is not counted, as in the bench's own
    configuration. The run starts at the thread's priority (`niceness`).
    A deck that another bench of the same sign-off run has run or is running
    is not run twice (`shared`)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    prefix = nice_prefix(name)
    if progress is None:
        def simulate():
            done = subprocess.run([*prefix, "ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True)
            return done.stdout + done.stderr, done.returncode
        log, returncode = shared(text, folder, simulate)
    else:
        log, returncode = streamed([*prefix, "stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], folder, progress)
    (folder / f"{name}.log").write_text(log)
    allowed = re.compile(rf"^\s*error: measure\s+({'|'.join(map(re.escape, may_fail))})\s", re.I) if may_fail else None
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open"
                     r"|too (few|many) parameters|non-increasing pwl", line, re.I)
           and not (allowed and allowed.match(line))]
    # A resume past the end starts the transient again from zero
    if re.search(r"(?im)^\s*resume\b", text) and log.count("Initial Transient Solution") > 1:
        bad.append("the transient restarted from zero")
    if returncode or bad:
        raise SimulationError(f"{name}: ngspice exit {returncode}: {' / '.join(bad[:3])}; see {folder / name}.log")
    return log


# ------------------------------------------------------------------------------
# Runs shared between benches
# ------------------------------------------------------------------------------
# The loop and model benches fit the same blocks and tune the same oscillator
# at a corner. A deck is known by its text with each included file's text in
# place of its path, comment lines left out, so the same deck from two benches
# runs once: the first bench runs it under a lock, and the other waits for it
# and takes a copy of its folder. The store lies in the sign-off run's own
# folder (SHARED_STORE beside the benches' folders), which signoff empties at
# each run, so no run takes another run's results.
SHARED_STORE = "shared_runs"
INCLUDE      = re.compile(r"(?im)^\.include\s+(\S+)\s*$")


def deck_key(text):
    """The digest of a deck with every .include line replaced by its file's
    text, comment lines left out; a missing file keeps its path."""
    def content(match):
        path = Path(match[1])
        if not path.is_file():
            return match[0]
        kept = "\n".join(line for line in path.read_text().splitlines() if not line.startswith("*"))
        return ".include sha256:" + hashlib.sha256(kept.encode()).hexdigest()
    return hashlib.sha256(INCLUDE.sub(content, text).encode()).hexdigest()


def shared_store():
    """The store of the sign-off run that this bench belongs to, or None
    outside a sign-off run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return None
    parents = Path(folder).resolve().parents
    return parents[1] / SHARED_STORE if len(parents) > 1 else None


def shared(text, folder, simulate, store=None):
    """The log and exit code of a deck run in `folder` by `simulate`, or, if
    a bench of the same sign-off run has run the same deck, a copy of that
    run's folder and its log. A run that fails leaves nothing in the store,
    so the next bench runs the deck itself."""
    store = shared_store() if store is None else store
    if store is None:
        return simulate()
    store.mkdir(parents=True, exist_ok=True)
    key = deck_key(text)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = store / f"{key}.json"
        if record.is_file():
            found = json.loads(record.read_text())
            source = Path(found["folder"])
            if source != Path(folder).resolve():
                shutil.copytree(source, folder, dirs_exist_ok=True)
            return found["log"], 0
        log, returncode = simulate()
        if returncode == 0:
            temporary = store / f"{key}.tmp"
            temporary.write_text(json.dumps({"folder": str(Path(folder).resolve()), "log": log}))
            temporary.replace(record)
        return log, returncode


def streamed(command, folder, progress):
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        lines = []
        for line in process.stdout:
            lines.append(line)
            if line.startswith(progress):
                print(line.rstrip(), flush=True)
        process.wait()
    return "".join(lines), process.returncode
