# ==============================================================================
# merged_banks.py               Bank units merged by their code-line driver
# ==============================================================================
import re
from pathlib import Path

UNIT_NAME  = re.compile(r"^x[a-z]+?(\d+)(?:_[a-z]+)?$", re.IGNORECASE)
# Kit devices that take an instance multiplier, and the kit's resistors,
# which ignore it and are repeated instead. A joined device also takes the
# count as the kit's mismatch multiplier, so under mismatch it draws the
# spread of the mean of that many units.
MULTIPLIED = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_", "sky130_fd_pr__cap_mim_")
REPEATED   = ("sky130_fd_pr__res_",)


def statements(text):
    """SPICE lines with their continuations joined, comments and blanks left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """The statements of subcircuit `name` in a netlist, from .subckt to .ends."""
    lines = statements(text)
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines {name} {len(starts)} times")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise ValueError(f"{name} has no .ends")
    return lines[starts[0]:ends[0] + 1]


def template(line, index):
    """A unit's device line with its index in names and nodes as {unit}."""
    token = re.compile(rf"^([a-z_]*?){index}([a-z_]*)$", re.IGNORECASE)
    return " ".join(token.sub(r"\1{unit}\2", field) for field in line.split())


def merged(text, name, drivers):
    """Subcircuit `name` of a netlist with the units whose code lines share a
    driver (`drivers`, one node a unit) and whose devices are the same joined
    into one unit, as `name`_merged with the same ports. A joined unit keeps
    the first unit's nodes and code line; its transistors and capacitors take
    the count as their multiplier, and its resistors are repeated."""
    units = len(drivers)
    lines = subcircuit(text, name)
    header, body = lines[0], lines[1:-1]
    kept, shapes = [], {}
    for line in body:
        found = UNIT_NAME.match(line.split()[0])
        if found:
            shapes.setdefault(int(found[1]), []).append(template(line, found[1]))
        else:
            kept.append(line)
    if sorted(shapes) != list(range(units)):
        raise ValueError(f"{name} holds {len(shapes)} units, not the {units} that the drivers name")

    groups = {}
    for unit in range(units):
        groups.setdefault((drivers[unit].lower(), tuple(shapes[unit])), []).append(unit)
    joined = []
    for (_, shape), members in groups.items():
        count = len(members)
        for line in shape:
            device = line.replace("{unit}", str(members[0]))
            model = next((field for field in device.split() if field.lower().startswith("sky130_fd_pr__")), "")
            if count == 1:
                joined.append(device)
            elif model.lower().startswith(MULTIPLIED):
                joined.append(f"{device} m={count} mult={count}")
            elif model.lower().startswith(REPEATED):
                fields = device.split()
                joined += [" ".join([f"{fields[0]}_{copy}", *fields[1:]]) for copy in range(count)]
            else:
                raise ValueError(f"{name}: no rule to join units holding {device}")
    renamed = header.split()
    renamed[1] = f"{name}_merged"
    return "\n".join([" ".join(renamed), *kept, *joined, ".ends"])


def oscillator_lines(root, netlist, coarse_drivers, fine_drivers):
    """Deck lines that define the oscillator of circuits/vco.spice on banks
    merged for these code-line drivers, in place of including that file."""
    text = Path(netlist).read_text()
    wrapper = Path(root, "circuits", "vco.spice").read_text()
    for name in ("bank_coarse", "bank_fine"):
        if len(re.findall(rf"\b{name}\b", wrapper)) != 1:
            raise ValueError(f"circuits/vco.spice does not instantiate {name} exactly once")
        wrapper = re.sub(rf"\b{name}\b", f"{name}_merged", wrapper)
    return ["* oscillator on its banks, units of one driver joined",
            merged(text, "bank_coarse", coarse_drivers), merged(text, "bank_fine", fine_drivers), wrapper]
