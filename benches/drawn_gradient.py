#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  drawn_gradient.py    gradients across the drawn core and resistors
# ------------------------------------------------------------------------------
"""Q3 against the core units under a fixed gradient per mm, alpha shift of resistors under a 1 % sheet gradient.

Each extracted device is placed where the drawn GDS has it, a copy of the
extracted netlist gets the gradient at every device, and the block's deck runs
on the netlist as extracted and on every copy.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
READER = ROOT / "benches" / "drawn_devices.py"

TERMINALS = {"npn13g2": 3, "rppd": 2}        # c b e, and both heads
NODES = {"npn13g2": 4, "rppd": 3}            # extracted instance: c b e bn, and 1 2 bn

# A power stage placed beside the sensor is assumed to set up 10 K/mm across
# the core. The value is a design assumption of the project, not a measurement.
CORE_GRADIENT_K_PER_MM = 10.0
DIRECTIONS             = (0, 45, 90, 135)    # degrees from +x towards +y
SHEET_GRADIENT         = 0.01
ALPHA                  = 409.9 / 51.3        # R_BE at code 32 over R_PTAT
DUTY_AT_27             = 0.375
DUTY_PER_KELVIN        = 0.00125
AXES                   = ("x", "y")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class GradientError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
#  Drawn devices
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, kind, x, y, nets):
        self.kind, self.x, self.y, self.nets = kind, x, y, tuple(nets)

    def position(self, axis):
        return self.x if axis == "x" else self.y


def read_devices(path):
    """The table that drawn_devices.py writes: kind, x and y in um, terminal nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GradientError(f"cannot read the drawn devices: {error}") from None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        kind = fields[0].lower()
        if kind not in TERMINALS or len(fields) != 3 + TERMINALS[kind]:
            raise GradientError(f"{path}:{number}: not a device line: {line!r}")
        try:
            x, y = float(fields[1]), float(fields[2])
        except ValueError:
            raise GradientError(f"{path}:{number}: position is not a number: {line!r}") from None
        devices.append(Device(kind, x, y, [net.lower() for net in fields[3:]]))
    if not devices:
        raise GradientError(f"{path}: no devices")
    return devices


def draw_devices(gds, table):
    """Runs the GDS reader inside KLayout, which has the klayout.db module."""
    if not Path(gds).is_file():
        raise GradientError(f"no layout at {gds}")
    done = subprocess.run(["klayout", "-zz", "-rd", f"gds={gds}", "-rd", f"out={table}", "-r", str(READER)],
                          capture_output=True, text=True)
    if done.returncode or not Path(table).is_file():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise GradientError(f"reading {gds} failed: {message[0] if message else f'exit {done.returncode}'}")
    return read_devices(table)


# ------------------------------------------------------------------------------
#  Extracted netlist
# ------------------------------------------------------------------------------

class Instance:
    def __init__(self, name, nodes, model, line):
        self.name, self.nodes, self.model, self.line = name, tuple(nodes), model, line


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise GradientError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subckt_lines(text, name):
    """Line numbers of the subcircuit's body and its ports."""
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if start is None and len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            start, ports = number, [port.lower() for port in fields[2:]]
        elif start is not None and fields and fields[0].lower() == ".ends":
            return lines, range(start + 1, number), ports
    raise GradientError(f"the netlist holds no complete subcircuit {name}")


def read_instances(text, name):
    """Ports and the npn13G2 and rppd instances of one subcircuit."""
    lines, body, ports = subckt_lines(text, name)
    instances = []
    for number in body:
        fields = lines[number].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise GradientError(f"{name}: continued line, not read: {lines[number]!r}")
        if fields[0][0].lower() != "x":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        model = nodes.pop().lower() if nodes else ""
        if model in NODES:
            if len(nodes) != NODES[model]:
                raise GradientError(f"{name}: {model} with {len(nodes)} nodes: {lines[number]!r}")
            instances.append(Instance(fields[0], [node.lower() for node in nodes], model, number))
    if not instances:
        raise GradientError(f"{name}: no npn13G2 or rppd in the subcircuit")
    return ports, instances


# ------------------------------------------------------------------------------
#  Extracted device to drawn position
# ------------------------------------------------------------------------------
# Devices that share every net see the same voltages, so their positions form
# a set that can be handed out in any order. Segments in series form a chain
# between named nets, walked in the same direction in both views.


def match_by_nets(devices, instances, terminals):
    drawn = defaultdict(list)
    for device in devices:
        drawn[device.nets].append(device)
    extracted = defaultdict(list)
    for instance in instances:
        extracted[instance.nodes[:terminals]].append(instance)
    if sorted((nets, len(group)) for nets, group in drawn.items()) != \
            sorted((nets, len(group)) for nets, group in extracted.items()):
        missing = {nets: len(group) for nets, group in extracted.items() if len(drawn.get(nets, [])) != len(group)}
        raise GradientError(f"drawn and extracted devices differ, extracted groups not drawn as such: {missing}")
    placed = {}
    for nets, group in extracted.items():
        for instance, device in zip(group, sorted(drawn[nets], key=lambda device: (device.x, device.y))):
            placed[instance.name] = device
    return placed


def chains(edges, named):
    """Series chains of two-terminal devices: {(end, end): [[device, ...], ...]}.

    edges is a list of (device, net, net). A chain ends at a named net or at
    a net that does not join exactly two devices. The ends are taken in sorted
    order, so each chain is walked from the end whose name sorts first.
    """
    incident = defaultdict(list)
    for index, (_, first, second) in enumerate(edges):
        incident[first].append(index)
        incident[second].append(index)
    ends = {net for net, touching in incident.items() if net in named or len(touching) != 2}
    unnamed = sorted(ends - set(named))
    if unnamed:
        raise GradientError(f"chain ends on nets that have no name: {unnamed}")
    found = defaultdict(list)
    used = set()
    for start in sorted(ends):
        for index in incident[start]:
            if index in used:
                continue
            chain, net = [], start
            while True:
                used.add(index)
                device, first, second = edges[index]
                chain.append(device)
                net = second if net == first else first
                if net in ends:
                    break
                index = next(other for other in incident[net] if other != index)
            if start == net and len(chain) > 1:
                raise GradientError(f"a chain of {len(chain)} devices returns to {start}")
            found[(start, net)].append(chain)
    loose = len(edges) - len(used)
    if loose:
        raise GradientError(f"{loose} devices lie on a loop between unnamed nets")
    return found


def match_by_chains(devices, instances, ports):
    drawn_names = {net for device in devices for net in device.nets if not net.startswith("$")}
    drawn = chains([(device, *device.nets) for device in devices], drawn_names)
    extracted = chains([(instance, *instance.nodes[:2]) for instance in instances], set(ports))
    if set(drawn) != set(extracted):
        raise GradientError(f"drawn and extracted chains end on different nets: "
                            f"{sorted(set(drawn) ^ set(extracted))}")
    placed = {}
    for ends, group in extracted.items():
        lengths = sorted(len(chain) for chain in group)
        if lengths != sorted(len(chain) for chain in drawn[ends]):
            raise GradientError(f"chains between {ends[0]} and {ends[1]}: {lengths} devices extracted, "
                                f"{sorted(len(chain) for chain in drawn[ends])} drawn")
        for chain, drawn_chain in zip(sorted(group, key=len), sorted(drawn[ends], key=len)):
            for instance, device in zip(chain, drawn_chain):
                placed[instance.name] = device
    return placed


def place(devices, netlist, subckt):
    """Drawn device of every npn13G2 and rppd instance of the subcircuit."""
    ports, instances = read_instances(netlist, subckt)
    placed = {}
    for model, terminals in TERMINALS.items():
        drawn = [device for device in devices if device.kind == model]
        extracted = [instance for instance in instances if instance.model == model]
        if len(drawn) != len(extracted):
            raise GradientError(f"{len(drawn)} {model} drawn, {len(extracted)} extracted")
        if not drawn:
            continue
        if model == "npn13g2":
            placed.update(match_by_nets(drawn, extracted, terminals))
        else:
            placed.update(match_by_chains(drawn, extracted, ports))
    return instances, placed


# ------------------------------------------------------------------------------
#  Gradient and netlist copies
# ------------------------------------------------------------------------------


def linear(placed, axis, total):
    """A value for each instance, from -total/2 at the outermost device to +total/2 at the other side."""
    coordinates = [device.position(axis) for device in placed.values()]
    low, high = min(coordinates), max(coordinates)
    if high - low < 1e-6:
        raise GradientError(f"every device lies at one {axis}, so no gradient across the array")
    middle = (low + high) / 2
    return {name: total * (device.position(axis) - middle) / (high - low) for name, device in placed.items()}


def sloped(placed, angle, per_mm):
    """A value for each instance that rises by per_mm for each mm along angle, zero at the array's centre."""
    xs = [device.x for device in placed.values()]
    ys = [device.y for device in placed.values()]
    centre_x, centre_y = (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2
    cosine, sine = math.cos(math.radians(angle)), math.sin(math.radians(angle))
    along = {name: (device.x - centre_x) * cosine + (device.y - centre_y) * sine for name, device in placed.items()}
    if max(along.values()) - min(along.values()) < 1e-6:
        raise GradientError(f"every device lies at one point along {angle} degrees, so no gradient across the array")
    return {name: per_mm * distance / 1000 for name, distance in along.items()}


def with_dtemp(netlist, subckt, values):
    """The netlist with dtemp = value on each npn13G2 of the subcircuit."""
    lines, _, _ = subckt_lines(netlist, subckt)
    _, instances = read_instances(netlist, subckt)
    for instance in instances:
        if instance.model != "npn13g2":
            continue
        if re.search(r"(?i)\bdtemp\s*=", lines[instance.line]):
            raise GradientError(f"{instance.name} already has a dtemp")
        lines[instance.line] += f" dtemp={values[instance.name]:.6f}"
    return "\n".join(lines) + "\n"


def with_sheet(netlist, subckt, values):
    """The netlist with each rppd body lengthened by its local sheet factor (1 + value).

    The kit's rppd body is rsh*l/w and its heads a fixed resistance for each
    width, so scaling l is the same at DC as scaling the sheet resistance of
    that segment alone. A linear gradient along a segment averages to its
    value at the centre, where the segment is placed.
    """
    lines, _, _ = subckt_lines(netlist, subckt)
    _, instances = read_instances(netlist, subckt)
    for instance in instances:
        if instance.model != "rppd":
            continue
        line = lines[instance.line]
        found = re.findall(r"(?i)(?<=\s)l=(\S+)", line)
        if len(found) != 1:
            raise GradientError(f"{instance.name}: {len(found)} lengths, not one: {line!r}")
        length = spice_number(found[0]) * (1.0 + values[instance.name])
        lines[instance.line] = re.sub(r"(?i)(?<=\s)l=\S+", f"l={length:.9e}", line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  Reading of the core
# ------------------------------------------------------------------------------


def reading_c(dvbe, vbe3, alpha=ALPHA):
    """Reading from the DEM average of the duty cycle over the eight states."""
    duties = [alpha * value / (vbe3 + alpha * value) for value in dvbe]
    duty = sum(duties) / len(duties)
    return 27.0 + (duty - DUTY_AT_27) / DUTY_PER_KELVIN


# ------------------------------------------------------------------------------
#  Q3 against the core units
# ------------------------------------------------------------------------------
# Read back from the copy, so the figure is taken from the temperatures that
# ngspice simulates.


def written_dtemp(netlist, subckt):
    """dtemp of each npn13G2 of the subcircuit, as the copy holds it."""
    lines, _, _ = subckt_lines(netlist, subckt)
    _, instances = read_instances(netlist, subckt)
    values = {}
    for instance in instances:
        if instance.model != "npn13g2":
            continue
        found = re.findall(r"(?i)(?<=\s)dtemp\s*=\s*(\S+)", lines[instance.line])
        if len(found) != 1:
            raise GradientError(f"{instance.name}: {len(found)} dtemp values, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise GradientError(f"{instance.name}: dtemp is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise GradientError(f"{instance.name}: dtemp is {value}")
        values[instance] = value
    return values


def q3_offset(netlist, subckt):
    """Mean dtemp of Q3 less the mean over the devices of the core units, dummies left out.

    Every core unit must hold the same number of devices, so each unit
    weighs the same, as it does in the average over the eight states.
    """
    q3, units = [], defaultdict(list)
    for instance, value in written_dtemp(netlist, subckt).items():
        collector, base = instance.nodes[:2]
        unit = re.fullmatch(r"c(\d+)", collector)
        if collector == base == "vbe3":
            q3.append(value)
        elif unit and base == f"b{unit[1]}":
            units[collector].append(value)
        elif collector != "vss" or base != "vss":
            raise GradientError(f"{instance.name}: npn13G2 on {collector} and {base} is neither Q3, a core unit nor a dummy")
    if not q3 or not units:
        raise GradientError(f"{len(q3)} Q3 devices and {len(units)} core units in {subckt}")
    sizes = {collector: len(group) for collector, group in units.items()}
    if len(set(sizes.values())) != 1:
        raise GradientError(f"core units of unequal size: {sizes}")
    core = [value for group in units.values() for value in group]
    return sum(q3) / len(q3) - sum(core) / len(core)


# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise GradientError(f"{name} is not set; the bench runs under signoff")
    return value


def run_deck(name, deck, netlist, figures):
    """The deck on one netlist, in a folder of its own; returns the printed figures."""
    folder = Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    title, _, body = deck.read_text().partition("\n")
    (folder / "run.sp").write_text(f"{title}\n{header}.include {netlist}\n{body}")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal|error:)", line)
              or re.search(r"Timestep too small|simulation\(s\) aborted|failed to load|[Cc]annot open|"
                           r"operating point failed", line)]
    if done.returncode or errors:
        raise GradientError(f"{name}: ngspice failed ({errors[0] if errors else f'exit {done.returncode}'}); "
                            f"see {folder / 'run.log'}")
    values = {}
    for figure in figures:
        found = re.findall(rf"(?m)^{figure} = (\S+)\s*$", text)
        if len(found) != 1:
            raise GradientError(f"{name}: {len(found)} {figure} lines in the log, expected one")
        try:
            values[figure] = float(found[0])
        except ValueError:
            raise GradientError(f"{name}: {figure} is not a number: {found[0]!r}") from None
        if not math.isfinite(values[figure]):
            raise GradientError(f"{name}: {figure} is {found[0]}")
    return values


# ------------------------------------------------------------------------------
#  Benches
# ------------------------------------------------------------------------------


def drawn(block, kind):
    """The extracted netlist and the drawn device of each of its instances of one kind."""
    netlist_path = Path(environment("SIGNOFF_NETLIST"))
    try:
        netlist = netlist_path.read_text()
    except OSError as error:
        raise GradientError(f"cannot read the extracted netlist: {error}") from None
    folder = Path(environment("SIGNOFF_DIR"))
    devices = draw_devices(ROOT / "build" / "layout" / f"{block}.gds", folder / "drawn_devices.txt")
    _, placed = place(devices, netlist, block)
    return netlist_path, netlist, {name: device for name, device in placed.items() if device.kind == kind}


def run_copies(block, deck, figures, netlist_path, netlist, gradients, write):
    """Figures on the netlist as extracted and on one copy for each gradient."""
    folder = Path(environment("SIGNOFF_DIR"))
    results = {"none": run_deck("none", deck, netlist_path, figures)}
    copies = {}
    for name, values in gradients.items():
        copies[name] = write(netlist, block, values)
        path = folder / f"{block}_{name}.spice"
        path.write_text(copies[name])
        results[name] = run_deck(f"gradient_{name}", deck, path, figures)
    return copies, results


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values.values(), key=abs)


def fixed(value):
    return f"{round(value, 5) + 0.0:.5f}"


def core():
    netlist_path, netlist, placed = drawn("bjt_core", "npn13g2")
    gradients = {f"{angle}deg": sloped(placed, angle, CORE_GRADIENT_K_PER_MM) for angle in DIRECTIONS}
    figures = [f"dvbe{unit}" for unit in range(8)] + ["vbe3"]
    copies, results = run_copies("bjt_core", ROOT / "benches" / "core_gradient.sp", figures,
                                 netlist_path, netlist, gradients, with_dtemp)
    readings = {name: reading_c([values[f"dvbe{unit}"] for unit in range(8)], values["vbe3"])
                for name, values in results.items()}

    print(f"gradient_k_per_mm = {CORE_GRADIENT_K_PER_MM:.3f}")
    print(f"reading_c = {readings['none']:.5f}   (no gradient, bench bias)")
    offsets, shifts = {}, {}
    for name in gradients:
        offsets[name] = q3_offset(copies[name], "bjt_core")
        shifts[name] = readings[name] - readings["none"]
        print(f"q3_offset_{name}_k = {fixed(offsets[name])}")
        print(f"shift_{name}_c = {fixed(shifts[name])}")
    print(f"q3_offset_k = {fixed(worst(offsets))}")
    print(f"gradient_shift_c = {fixed(worst(shifts))}")


def resistors():
    netlist_path, netlist, placed = drawn("resistors", "rppd")
    gradients = {axis: linear(placed, axis, SHEET_GRADIENT) for axis in AXES}
    _, results = run_copies("resistors", ROOT / "benches" / "resistors_gradient.sp", ["r_ptat", "r_be", "alpha"],
                            netlist_path, netlist, gradients, with_sheet)
    print(f"alpha = {results['none']['alpha']:.7f}   (no gradient)")
    shifts = {}
    for axis in AXES:
        shifts[axis] = 100 * (results[axis]["alpha"] / results["none"]["alpha"] - 1)
        print(f"shift_{axis}_pct = {shifts[axis]:.5f}")
    print(f"gradient_shift_pct = {worst(shifts):.5f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=("bjt_core", "resistors"))
    block = parser.parse_args().block
    try:
        {"bjt_core": core, "resistors": resistors}[block]()
    except GradientError as error:
        print(f"drawn_gradient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
