"""Corner, deck writer and runner shared by the transistor benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import dram  # noqa: E402

UI = dram.UI
PERIOD = 2 * UI

# TIME STEP
# Each kind of deck has its own maximum internal step (design notes, lane bench). The read, write and pulse decks
# take the largest that kept their bits and eye within 1 mV of a 1 ps run. The lane's strobe table keeps its
# delays within 1.5 ps, and the model's 40-code delay table runs at 3 ps for its cost. The decks write ngspice's
# own timepoints, because with "interp" and an output step finer than the internal one ngspice 45 wrote a
# truncated record.
MAX_STEP = {"pulse": 3e-12, "strobe": 2e-12, "delay": 3e-12, "serialiser": 3e-12, "read": 3e-12, "write": 3e-12,
            "slow": 5e-12, "ramp": 4e-12}


class DeckError(RuntimeError):
    pass


# CORNER

class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddq = float(os.environ["SIGNOFF_VDDQ"])
        except KeyError as missing:
            raise DeckError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DeckError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)


def bits_of(code, width):
    if not 0 <= code < (1 << width):
        raise DeckError(f"code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def tie(code, width, high="vtie"):
    """Nodes for a static code, MSB first: a logic 1 is the tie-high net."""
    return " ".join(high if bit else "0" for bit in bits_of(code, width))


def wires(nets):
    return "\n".join(f"Cw_{net} {net} 0 {{0.15f*wire*cspread}}" for net in nets)


# DECKS

def deck(corner, name, title, body, stop, vectors, channel=None, kind=None, uic=False, netlist=None):
    includes = [f".include {corner.header}", f".include {netlist or corner.netlist}"]
    if channel:
        includes.append(f".include {channel}")
    step = f"{MAX_STEP[kind or name] * 1e12:g}"
    return "\n".join([
        title,
        *includes,
        ".option rshunt=1e9 klu",
        body,
        f".tran {step}p {stop:.4g} 0 {step}p" + (" uic" if uic else ""),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        f"wrdata {name}.dat {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ])


# MERGED UNITS
# Without mismatch a run of identical devices on the same nets is one device with a multiplier, and a run of
# identical subcircuit instances is one instance of a copy of that subcircuit with every element multiplied. Only
# lines equal in everything but the unit number merge, so a unit wired apart from its group stays on its own, and a
# sampled device never merges. The copies scale each element themselves, because ngspice 45 does not pass an
# instance's own m on to the kit's OSDI devices (the ODT as one leg of m = 6 drew half its current).
UNIT = re.compile(r"([NX]\w*?)(\d+)\s+(\S.*)")
SAMPLED = re.compile(r"\b(delvto|delvtrand)\s*=", re.I)
MULTIPLIER = re.compile(r"\bm\s*=\s*(\d+)\b", re.I)
COPY = "__x"


def subcircuits(lines):
    """Name, header index and .ends index of every subcircuit, in order."""
    spans = []
    for index, line in enumerate(lines):
        opened = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opened:
            end = next((later for later in range(index + 1, len(lines))
                        if lines[later].lower().startswith(".ends")), None)
            if end is None:
                raise DeckError(f"subcircuit {opened[1]} has no .ends")
            spans.append((opened[1].lower(), index, end))
    return spans


def instance_cell(line):
    """The subcircuit that an X line names: its last field that is not a parameter."""
    return [field for field in line.split() if "=" not in field][-1].lower()


def with_cell(line, cell, other):
    """The X line with the subcircuit it names, cell, replaced by other."""
    fields = line.split()
    fields[len(fields) - 1 - [field.lower() for field in reversed(fields)].index(cell)] = other
    return " ".join(fields)


def multiplied(line, factor):
    match = MULTIPLIER.search(line)
    if match:
        return f"{line[:match.start()]}m={int(match[1]) * factor}{line[match.end():]}"
    return f"{line} m={factor}"


def merged_units(netlist_text, cells=None):
    """The netlist with each run of identical units inside the named subcircuits (every one if None) merged."""
    lines = netlist_text.splitlines()
    spans = subcircuits(lines)
    names = [name for name, _, _ in spans]
    if cells is not None:
        for cell in cells:
            if names.count(cell.lower()) != 1:
                raise DeckError(f"{names.count(cell.lower())} {cell} subcircuits in the cells")
    bodies = {name: [line.strip() for line in lines[start + 1:end]] for name, start, end in spans}
    headers = {name: lines[start] for name, start, _ in spans}

    def sampled(name):
        return any(SAMPLED.search(line) or (line[:1].upper() == "X" and instance_cell(line) in bodies
                                            and sampled(instance_cell(line))) for line in bodies[name])

    def merged(body):
        groups = {}
        for index, line in enumerate(body):
            match = UNIT.fullmatch(line)
            if (not match or "$" in match[3] or MULTIPLIER.search(match[3]) or SAMPLED.search(match[3])
                    or (match[1][:1].upper() == "X" and (instance_cell(line) not in bodies
                                                         or sampled(instance_cell(line))))):
                continue
            groups.setdefault((match[1], match[3]), []).append(index)
        result = list(body)
        for members in groups.values():
            if len(members) < 2:
                continue
            first = body[members[0]]
            if first[:1].upper() == "X":
                cell = instance_cell(first)
                result[members[0]] = with_cell(first, cell, copy(cell, len(members)))
            else:
                result[members[0]] = f"{first} m={len(members)}"
            for index in members[1:]:
                result[index] = None
        return [line for line in result if line is not None]

    copies = {}

    def copy(cell, factor):
        """A copy of cell with every element multiplied by factor, added once to the netlist."""
        name = f"{cell}{COPY}{factor}"
        if name in bodies:
            raise DeckError(f"the cells already hold a subcircuit {name}")
        if name not in copies:
            copies[name] = None
            scaled = []
            for line in merged(bodies[cell]):
                kind = line[:1].upper()
                if not line or kind == "*":
                    scaled.append(line)
                elif kind in "NRC":
                    scaled.append(multiplied(line, factor))
                elif kind == "X":
                    child = instance_cell(line)
                    base, _, times = child.partition(COPY)
                    if base not in bodies:
                        raise DeckError(f"{cell}: no subcircuit {base} in the cells")
                    scaled.append(with_cell(line, child, copy(base, factor * (int(times) if times else 1))))
                else:
                    raise DeckError(f"{cell}: cannot multiply {line!r}")
            header = headers[cell].split()
            header[1] = name
            copies[name] = [" ".join(header), *scaled, ".ends"]
        return name

    chosen = set(names) if cells is None else {cell.lower() for cell in cells}
    output = list(lines)
    for name, start, end in reversed(spans):
        if name in chosen:
            output[start + 1:end] = merged(bodies[name])
    for text in copies.values():
        output += text
    return "\n".join(output) + "\n"


def merged_netlist(corner):
    """The corner's cells with identical units merged, for decks without mismatch."""
    path = corner.folder / "cells_merged.spice"
    path.write_text(merged_units(corner.netlist.read_text()))
    return path


def run(corner, name, text):
    """Run one deck in the corner's folder; any ngspice error or a missing output fails the bench.

    ngspice's messages go to stderr and the deck's own echo lines to stdout, so the two are kept in separate files
    to stop a message landing in the middle of an echoed line.
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    messages = corner.folder / f"{name}.err"
    path.write_text(text)
    with open(log, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=out, stderr=err)
    content = log.read_text(errors="replace") + "\n" + messages.read_text(errors="replace")
    bad = [line for line in content.splitlines()
           if any(key in line.lower() for key in ("error", "aborted", "timestep too small", "singular"))
           and "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        raise DeckError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3])}")
    # a deck that asks for KLU and runs without it would take the slower solver unnoticed
    if re.search(r"^\.option .*\bklu\b", text, re.M) and "Using KLU" not in content:
        raise DeckError(f"{name}: ngspice did not take the KLU solver")
    record = corner.folder / f"{name}.dat"
    transient = re.search(r"^\.tran \S+ (\S+)", text, re.M)
    if transient:
        ends_at(record, float(transient[1]))
    return record


def ends_at(record, stop):
    """Refuse a waveform record that stops short of the transient's end."""
    try:
        last = record.read_text().rstrip().splitlines()[-1].split()[0]
        reached = float(last)
    except (OSError, IndexError, ValueError):
        raise DeckError(f"{record.name}: no readable record") from None
    if reached < stop * (1 - 1e-6):
        raise DeckError(f"{record.name}: the record ends at {reached:.4g} s of {stop:.4g} s")


def supply(name, node, volts):
    return f"V{name} {node} 0 {volts:.6g}"


def supplies(corner, names_core, names_io):
    return [supply(name, f"vdd_{name}" if name != "tie" else "vtie", corner.vdd) for name in names_core] + [
        supply(f"q{name}", f"vddq_{name}", corner.vddq) for name in names_io]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def echoed_rows(corner, name, key, fields, codes):
    """Rows 'KEY code value...' that a deck's control section echoed, by code; every code must be there once."""
    pattern = re.compile(rf"{key} (\d+)" + rf" ({NUMBER})" * fields)
    rows = {}
    for line in (corner.folder / f"{name}.log").read_text(errors="replace").splitlines():
        if line.startswith(f"{key} "):
            match = pattern.fullmatch(line.strip())
            if not match or int(match[1]) in rows:
                raise DeckError(f"{name}: unreadable line {line!r}")
            rows[int(match[1])] = [float(value) for value in match.groups()[1:]]
    if sorted(rows) != sorted(codes):
        raise DeckError(f"{name}: {len(rows)} of {len(codes)} codes solved")
    return rows


def control_deck(corner, title, body, steps):
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", ".option rshunt=1e9",
                      body, ".control", "set num_threads=1", "option numdgt=9", *steps, ".endc", ".end", ""])


def bisected(bounds, search, where):
    """Mid-point of a bisection's final bounds; a search that never left an end of its range has no answer."""
    low, high = bounds
    if not -search < low < high < search:
        raise DeckError(f"{where}: the threshold lies outside +-{search * 1e3:g} mV")
    return (low + high) / 2


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
