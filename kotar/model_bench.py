"""Model bench."""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kotar import model
from kotar.measure import MeasureError, noise_figure_db
from kotar.model import ModelError, Sampled
from kotar.post import read_print, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
TONE = 5e6

# Whole decades from 0.5 MHz, so that 5 MHz is a point of every sweep
SWEEP = "dec 40 0.5meg 500meg"
NOISE_SWEEP = "dec 20 0.5meg 500meg"
LOOP_SHORT = "10u"
S11_BAND = (1e6, 40e6)

# ranges: name, RANGE level, reference resistor
RANGES = (("r50", 0, 50.0), ("r200", 1, 200.0))

# live operating point, as in the AC benches
Q1_DROP = (0.15, 0.5)
X_LEVEL = (0.6, 1.1)

# device names in the schematic cells
FOLDED_UNITS = re.compile(r"xq3a\d+")
RETURNED_UNITS = re.compile(r"xq3b\d+")
COPY_UNIT = "xq5"
STAGE1_LOAD = ("kotar_gain", ("xrl", "xml"), "c2")
FOLD_SOURCE = ("kotar_output", ("xrf", "xmf"), "f")

# Groups of the extracted core, each measured between two nets. A device
# joins a group when the nets it conducts between are the group's ends or
# its inner nets, and it touches an inner net when the group has any.
CORE_GROUPS = {
    "rf": ("e", "vss", None, ("rppd",)),
    "r1": ("d", "vss", r"r1_\d+", ("rppd",)),
    "r2a": ("d", "m", r"r2a_\d+", ("rppd",)),
    "r2b": ("x", "m", r"r2b_\d+", ("rppd",)),
    "mr": ("x", "m", None, ("sg13_hv_nmos",)),
    "termination": ("x", "vss", "t", ("rppd", "cap_cmim")),
    "range_capacitor": ("x", "s", None, ("cap_cmim",)),
    "range_switch": ("s", "vss", None, ("sg13_hv_nmos", "rhigh")),
}

ERROR_PATTERN = re.compile(
    r"error|fatal|singular matrix|timestep too small|no convergence|aborted|"
    r"can't find|cannot|unknown subckt|not available|no such|not found|unable",
    re.IGNORECASE,
)
NGSPICE_MINUTES = 10


class BenchError(RuntimeError):
    """A simulation, file or value the model cannot be built from."""


# Numbers and netlists

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Return the value of a SPICE number such as 1k, 2p or 60f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """Return the lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    model: str
    line: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    elements: tuple

    def element(self, name):
        for element in self.elements:
            if element.name == name:
                return element
        raise BenchError(f"{self.name} has no element {name}")

    def nets(self):
        return {net for element in self.elements for net in element.nets}


def parse_element(line):
    """Split an element line into name, nets and model; values stay in the line."""
    tokens = [token for token in line.lower().split() if "=" not in token]
    name = tokens[0]
    if name[0] == "x":
        return Element(name, tuple(tokens[1:-1]), tokens[-1], line)
    if name[0] in "rclv":
        return Element(name, tuple(tokens[1:3]), name[0], line)
    return Element(name, tuple(tokens[1:-1]), tokens[-1], line)


def subcircuits(text):
    """Return every subcircuit of a netlist by name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            found[current[0]] = Subcircuit(current[0], current[1], tuple(current[2]))
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(parse_element(line))
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return found


def element_value(element):
    """Return the value of an R, L or C line, written plainly or as r=."""
    tokens = element.line.lower().split()
    for token in tokens[3:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if key in ("r", "c", "l"):
                return spice_number(value)
        else:
            return spice_number(token)
    raise BenchError(f"{element.name} has no value")


@dataclass(frozen=True)
class Hierarchy:
    """Where a net of a leaf lands in the bench's node names."""

    chain: tuple

    def node(self, net):
        net = net.lower()
        if net == "0":
            return net
        for depth in range(len(self.chain) - 1, -1, -1):
            instance, nets, ports = self.chain[depth]
            if net not in ports:
                return ".".join([link[0] for link in self.chain[: depth + 1]] + [net])
            net = nets[ports.index(net)]
        return net

    def device(self, kind, *names):
        return kind + "." + ".".join([link[0] for link in self.chain] + list(names))


# The amplifier's cells


@dataclass
class Design:
    cells: dict
    netlist: Path
    leaves: list
    fixture: dict
    wiring: dict

    @classmethod
    def read(cls, netlist):
        if not netlist.is_file():
            raise BenchError(f"netlist {netlist} is missing")
        extracted = subcircuits(netlist.read_text(errors="replace"))
        cells, leaves = dict(extracted), []
        for path in sorted((ROOT / "cells").glob("kotar_*.sp")):
            found = subcircuits(path.read_text())
            if not found:
                raise BenchError(f"{path.name} defines no subcircuit")
            if not set(found) & set(extracted):
                leaves.append(path)
                cells.update(found)
        top = subcircuits((ROOT / "cells" / "kotar.sp").read_text())
        cells.update(top)
        for name in ("kotar_core", "kotar_gain", "kotar_output", "kotar_loop"):
            if name not in cells:
                raise BenchError(f"no subcircuit {name} in the netlist or cells/")
        fixture = {element.name: element for element in
                   (parse_element(line) for line in
                    logical_lines((ROOT / "benches" / "fixture.inc").read_text()))}
        wiring = {element.name: element for element in top["kotar_loop"].elements}
        return cls(cells, netlist, leaves, fixture, wiring)

    def hierarchy(self, instance):
        """The chain from the bench's top to one instance of kotar_loop."""
        loop = self.cells["kotar_loop"]
        wrapper_ports = ("in", "out", "iref", "range", "pd", "vdd", "dvdd", "vss")
        wrapper_nets = wrapper_ports + ("bs", "b", "vpf", "vpf")
        chain = [("xdut", wrapper_ports, wrapper_ports), ("xloop", wrapper_nets, loop.ports)]
        if instance:
            element = loop.element(instance)
            chain.append((instance, element.nets, self.cells[element.model].ports))
        return Hierarchy(tuple(chain))

    def cell_instance(self, cell):
        for element in self.cells["kotar_loop"].elements:
            if element.model == cell:
                return element.name
        raise BenchError(f"kotar_loop has no instance of {cell}")

    def fixture_value(self, name):
        if name not in self.fixture:
            raise BenchError(f"benches/fixture.inc has no element {name}")
        return element_value(self.fixture[name])

    def wire_value(self, net):
        """Estimated wire capacitance that cells/kotar.sp puts on a net."""
        values = [element_value(element) for element in self.wiring.values()
                  if element.model == "c" and net in element.nets]
        return sum(values)


def npn_instances(cell):
    return [element for element in cell.elements if element.model == "npn13g2"]


# ngspice


def check_log(text, deck):
    for line in text.splitlines():
        if ERROR_PATTERN.search(line):
            raise BenchError(f"{deck}: ngspice reported '{line.strip()}'")


def run_ngspice(folder, deck_name, text):
    """Write a deck, run it on one thread and fail on any error in its log."""
    deck = folder / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck_name} ran longer than {NGSPICE_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {result.returncode}, see {log.name}")
    check_log(result.stdout + result.stderr, deck_name)
    return time.monotonic() - start


def read_complex(path, names, rows=2):
    """Return the frequency and named complex columns of a wrdata file."""
    expected = [name for name in names for _ in range(2)]
    try:
        header, data = read_wrdata(path, "frequency", 1 + len(expected), rows=rows)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if [name.lower() for name in header[1:]] != [name.lower() for name in expected]:
        raise BenchError(f"{path.name} columns are {' '.join(header[1:])}, "
                         f"not {' '.join(names)} as complex pairs")
    columns = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], [columns[:, k] for k in range(len(names))]


def read_spectrum(path):
    try:
        header, data = read_wrdata(path, "frequency", 2, rows=2, names=["onoise_spectrum"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if np.any(data[:, 1] <= 0):
        raise BenchError(f"{path.name} holds a noise density that is not positive")
    return data[:, 0], data[:, 1] ** 2


def at_tone(frequency, values, path):
    nearest = int(np.argmin(np.abs(frequency - TONE)))
    if abs(frequency[nearest] / TONE - 1) > 1e-6:
        raise BenchError(f"{path} has no point at 5 MHz")
    return values[nearest]


def return_ratio(v1, i1, v2, i2):
    """Tian's return ratio from the two probe runs, as the loop bench takes it."""
    w = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return w / (1 - w)


# Decks


def voltage(op, node, name):
    if node not in op:
        raise BenchError(f"op_{name}.txt has no voltage for {node}")
    return op[node]


def includes(design, header, leaves=True, top=True):
    lines = [f".include {header}", f".include {design.netlist}"]
    if leaves:
        lines += [f".include {path}" for path in design.leaves]
    if top:
        lines += [f".include {ROOT / 'cells' / 'kotar.sp'}",
                  f".include {ROOT / 'benches' / 'fixture.inc'}"]
    return "\n".join(lines)


def amplifier_deck(design, header):
    """Whole amplifier: operating point, transistor gain and the loop with X held."""
    core = design.hierarchy(design.cell_instance("kotar_core"))
    gain_cell = design.hierarchy(design.cell_instance("kotar_gain"))
    output = design.hierarchy(design.cell_instance("kotar_output"))
    sl = gain_cell.node("sl")

    # Save the devices the model reads
    saves, lets = [], []
    for element in npn_instances(design.cells["kotar_core"]):
        device = core.device("q", element.name, "qnpn13g2")
        saves += [f"@{device}[{name}]" for name in
                  ("ic", "ib", "ie", "gm", "gx", "gpi", "cbe", "cbc", "cbep")]
        model_name = ".".join(link[0] for link in core.chain) + f".{element.name}:npn13g2_nx_vbic"
        lets.append(f"let re_{element.name} = @{model_name}[re]")
    for element in npn_instances(design.cells["kotar_output"]):
        device = output.device("q", element.name, "qnpn13g2")
        saves += [f"@{device}[{name}]" for name in ("ic", "ie", "gm", "gx")]
        model_name = ".".join(link[0] for link in output.chain) + f".{element.name}:npn13g2_nx_vbic"
        lets.append(f"let re_{element.name} = @{model_name}[re]")
    for element in core_group(design.cells["kotar_core"], "rf"):
        saves.append(f"@{core.device('n', element.name, 'nr1')}[ibody]")

    runs = []
    for name, level, resistance in RANGES:
        runs.append(f"""
* {name} range
alterparam rangesel={level}
alterparam rsource={resistance:g}
reset
save all {' '.join(saves)}
op
let q1_drop = v(vdd) - v({sl})
let x_level = v(in)
echo "model {name}: Q1 load drop $&q1_drop V, X $&x_level V"
if q1_drop < {Q1_DROP[0]} | q1_drop > {Q1_DROP[1]} | x_level < {X_LEVEL[0]} | x_level > {X_LEVEL[1]}
  echo "model {name}: ERROR operating point is not alive, no data written"
else
{chr(10).join('  ' + line for line in lets)}
  print all > op_{name}.txt
  ac {SWEEP}
  let vpad = v(in)
  let vload = -v(outl)
  let zin = v(pin) / (-i(vsrc))
  let vservo = v(xdut.vpf)
  wrdata gain_{name}.dat vpad vload zin vservo
  noise v(vddx, outl) vsrc {NOISE_SWEEP}
  * the swept noise leaves its integrated plot current, the spectrum before it
  setplot previous
  wrdata noise_{name}.dat inoise_spectrum
  alter cshort {LOOP_SHORT}
  alter @vsrc[acmag] = 0
  alter @v.xdut.vt[acmag] = 1
  alter @i.xdut.it[acmag] = 0
  ac {SWEEP}
  set run1 = $curplot
  alter @v.xdut.vt[acmag] = 0
  alter @i.xdut.it[acmag] = 1
  ac {SWEEP}
  wrdata loop_{name}.dat {{$run1}}.v(xdut.b) {{$run1}}.i(v.xdut.vt) v(xdut.b) i(v.xdut.vt)
end""")

    return f"""KOTAR model bench, whole amplifier
{includes(design, header)}

* the amplifier with Tian's probe at B
.subckt kotar_model in out iref range pd vdd dvdd vss
xloop in out iref range pd vdd dvdd vss bs b vpf vpf kotar_loop
vt b bs dc 0 ac 0
it 0 b dc 0 ac 0
.ends kotar_model

* supplies and controls
vdd vddx 0 {{vdd}}
vdvdd dvddx 0 {{dvdd}}
.param rangesel=0 rsource=50 ccouple=10n
vrange rangesrc 0 {{rangesel * dvdd}}
vpd pdsrc 0 0

* reference resistor, AC coupled as in the gain bench, noiseless as in the noise bench
* The loop runs raise cshort to hold X, which leaves the operating point as it is.
vsrc src 0 dc 0 ac 1
rsrc src srcr r={{rsource}} noisy=0
csrc srcr pin {{ccouple}}
cshort in 0 1e-18

xdut in out iref range pd vdd dvdd vss kotar_model
.include {ROOT / 'benches' / 'nodeset.inc'}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Newton first, then a 300 us transient where it fails
optran 1 1 1 50n 300u 0
* reset drops the saves, so each range saves again
{''.join(runs)}
.endc
.end
"""


def core_group(core, name):
    """Devices of one group of the extracted core."""
    end_a, end_b, inner, models = CORE_GROUPS[name]
    found = []
    for element in core.elements:
        if element.model not in models:
            continue
        if element.model.startswith("sg13_"):
            channel = {element.nets[0], element.nets[2]}
        else:
            channel = set(element.nets[:2])
        inside = {net for net in channel if inner and re.fullmatch(inner, net)}
        if not channel <= {end_a, end_b} | inside or len(channel) < 2:
            continue
        if inner and not inside:
            continue
        if not inner and channel != {end_a, end_b}:
            continue
        found.append(element)
    if not found:
        raise BenchError(f"the extracted core has no device of the group {name}")
    return found


def group_lines(core, group):
    """Device and wiring lines of one group, its ends renamed a and b.

    The extracted wiring on the group's inner nets comes along, and a
    wire to any net outside the group lands on ground. Node m's own wiring
    goes with MR, its only group without inner nets there.
    """
    end_a, end_b, inner, _ = CORE_GROUPS[group]
    elements = core_group(core, group)
    own = {net for element in elements for net in element.nets
           if inner and re.fullmatch(inner, net)}
    if group == "mr":
        own.add(end_b)
    names = {end_a: "a", end_b: "b"}
    held = sorted({net for element in elements for net in element.nets}
                  - set(names) - own)
    lines = []
    for element in elements:
        tokens = element.line.split()
        renamed = [names.get(token.lower(), token) for token in tokens[1:1 + len(element.nets)]]
        lines.append(" ".join([tokens[0]] + renamed + tokens[1 + len(element.nets):]))
    for element in core.elements:
        if element.model == "c" and set(element.nets) & own:
            nets = [names.get(net, net if net in own else "0") for net in element.nets]
            if nets[0] != nets[1]:
                lines.append(f"{element.name} {nets[0]} {nets[1]} {element_value(element):.6g}")
    return lines, held


def passives_deck(design, header, operating_points):
    """Each group of the extracted core alone, both ends held at the operating point.

    Each end is driven in turn, so every group reads as a two-port.
    """
    core = design.cells["kotar_core"]
    hierarchy = design.hierarchy(design.cell_instance("kotar_core"))
    blocks, harness, columns = [], [], []
    for group in CORE_GROUPS:
        end_a, end_b, _, _ = CORE_GROUPS[group]
        lines, held = group_lines(core, group)
        blocks.append(f".subckt group_{group} a b {' '.join(held)}\n" + "\n".join(lines)
                      + f"\n.ends group_{group}")
        for name, _, _ in RANGES:
            op = operating_points[name]
            prefix = f"{group}_{name}"
            pins = " ".join(f"{prefix}_{net}" for net in held)
            harness.append(f"x{prefix} {prefix}_a {prefix}_b {pins} group_{group}")
            for end, net in (("a", end_a), ("b", end_b)):
                harness.append(f"v{end}_{prefix} {prefix}_{end} 0 "
                               f"dc {voltage(op, hierarchy.node(net), name):.6g} ac 0")
                columns.append(f"i(v{end}_{prefix})")
            harness += [f"v{net}_{prefix} {prefix}_{net} 0 "
                        f"dc {voltage(op, hierarchy.node(net), name):.6g}" for net in held]
    runs = []
    for end in ("a", "b"):
        sources = [column[2:-1] for column in columns if column.startswith(f"i(v{end}_")]
        runs.append("\n".join(f"alter @{source}[acmag] = 1" for source in sources)
                    + f"\nac lin 1 5meg 5meg\nwrdata passives_{end}.dat {' '.join(columns)}\n"
                    + "\n".join(f"alter @{source}[acmag] = 0" for source in sources))
    return f"""KOTAR model bench, groups of the extracted core
.include {header}

{chr(10).join(blocks)}

* every group in each range, both ends and its gate held
{chr(10).join(harness)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{chr(10).join(runs)}
.endc
.end
""", columns


OUTPUT_DRIVES = ("b", "e", "d", "out", "vpf")


def output_deck(design, header, operating_points):
    """The output stage alone, every pin held at the amplifier's operating point."""
    cell = design.cells["kotar_output"]
    hierarchy = design.hierarchy(design.cell_instance("kotar_output"))
    lines, nodesets = [], []
    for name, _, _ in RANGES:
        op = operating_points[name]
        pins = [f"{name}_{port}" for port in cell.ports]
        lines.append(f"xout_{name} {' '.join(pins)} kotar_output")
        for port in cell.ports:
            level = voltage(op, hierarchy.node(port), name)
            lines.append(f"v{name}_{port} {name}_{port} 0 dc {level:.6g} ac 0")
        for net in sorted(cell.nets() - set(cell.ports) - {"0"}):
            node = hierarchy.node(net)
            if node in op:
                nodesets.append(f".nodeset v(xout_{name}.{net})={op[node]:.6g}")
    runs = []
    for drive in OUTPUT_DRIVES:
        on = "\n".join(f"alter @v{name}_{drive}[acmag] = 1" for name, _, _ in RANGES)
        off = "\n".join(f"alter @v{name}_{drive}[acmag] = 0" for name, _, _ in RANGES)
        currents = " ".join(f"i(v{name}_{port})" for name, _, _ in RANGES for port in ("e", "d", "out"))
        runs.append(f"{on}\nac {SWEEP}\nwrdata output_{drive}.dat {currents}\n{off}")
    return f"""KOTAR model bench, output stage
{includes(design, header, top=False)}

{chr(10).join(lines)}
{chr(10).join(nodesets)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
print all > output_op.txt
{chr(10).join(runs)}
.endc
.end
"""


def device_block(design, cell_name, devices, sensed):
    """Named devices of a cell, with the nets they share with the rest held."""
    cell = design.cells[cell_name]
    elements = [cell.element(name) for name in devices]
    others = {net for element in cell.elements if element.name not in devices
              for net in element.nets} | set(cell.ports)
    nets = sorted({net for element in elements for net in element.nets} & others)
    if sensed not in nets:
        raise BenchError(f"{sensed} is not a net that {' and '.join(devices)} share with {cell_name}")
    return elements, nets


def noise_deck(design, header, operating_points):
    """Drain current noise of the stage 1 load and of the fold source."""
    blocks, harness, runs = [], [], []
    for label, (cell_name, devices, sensed) in (("stage1", STAGE1_LOAD), ("fold", FOLD_SOURCE)):
        elements, nets = device_block(design, cell_name, devices, sensed)
        hierarchy = design.hierarchy(design.cell_instance(cell_name))
        blocks.append(f".subckt block_{label} {' '.join(nets)}\n"
                      + "\n".join(element.line for element in elements)
                      + f"\n.ends block_{label}")
        for name, _, _ in RANGES:
            op = operating_points[name]
            prefix = f"{label}_{name}"
            harness.append(f"x{prefix} {' '.join(f'{prefix}_{net}' for net in nets)} block_{label}")
            source = next(net for net in nets if net != sensed)
            for net in nets:
                drive = " ac 1" if net == source else ""
                level = voltage(op, hierarchy.node(net), name)
                harness.append(f"v{prefix}_{net} {prefix}_{net} 0 dc {level:.6g}{drive}")
            harness.append(f"h{prefix} {prefix}_sense 0 v{prefix}_{sensed} 1")
            runs.append(f"noise v({prefix}_sense) v{prefix}_{source} {NOISE_SWEEP}\n"
                        f"setplot previous\n"
                        f"wrdata noise_{prefix}.dat onoise_spectrum")
    return f"""KOTAR model bench, noise of the stage 1 load and the fold source
.include {header}

{chr(10).join(blocks)}

* each block at the amplifier's operating point, its drain current read by h
{chr(10).join(harness)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* a swept noise analysis leaves its integrated plot current, the spectrum before it
op
{chr(10).join(runs)}
.endc
.end
"""


# Parameters from the simulations


class Log:
    """Each parameter with the simulation it came from."""

    def __init__(self):
        self.lines = []

    def add(self, range_name, name, value, unit, origin):
        self.lines.append(f"model parameter {name} {range_name}: {value:.5g} {unit} "
                          f"(from {origin})")


def operating_point_of(path):
    try:
        values = read_print(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return {key.lower(): value for key, value in values.items()}


def operating_point(folder, name):
    """Read one range's operating point, which the deck writes only when it is alive."""
    path = folder / f"op_{name}.txt"
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so the {name} operating point failed")
    return operating_point_of(path)


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing[:4])}")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise BenchError(f"{path}: {', '.join(bad)} not finite")
    return [values[name] for name in names]


def amplifier_parameters(design, op, name, log):
    """Q1, the units, the copy ratio and the folded fraction from the amplifier's op."""
    source = f"op_{name}.txt"
    core = design.hierarchy(design.cell_instance("kotar_core"))
    output = design.hierarchy(design.cell_instance("kotar_output"))
    where = "the amplifier's operating point"
    result = {}

    # Q1, all fingers
    q1 = npn_instances(design.cells["kotar_core"])
    if not q1:
        raise BenchError("the extracted core has no npn13g2")
    total = {key: 0.0 for key in ("ic", "ib", "ie", "gm", "gx", "gpi", "cbe", "cbc", "cbep")}
    re_parallel = 0.0
    for element in q1:
        device = core.device("q", element.name, "qnpn13g2")
        names = [f"@{device}[{key}]" for key in total]
        for key, value in zip(total, require(op, names, source)):
            total[key] += value
        (re_value,) = require(op, [f"re_{element.name}"], source)
        if re_value <= 0:
            raise BenchError(f"{source}: Q1 emitter resistance {re_value} is not positive")
        re_parallel += 1 / re_value
    if total["gm"] <= 0 or total["gx"] <= 0 or total["ic"] <= 0:
        raise BenchError(f"{source}: Q1 carries no current")
    result.update(gm=total["gm"], ic=total["ic"], ib=total["ib"], rb=1 / total["gx"],
                  re=1 / re_parallel, g_pi=total["gpi"], c_pi=total["cbe"],
                  c_mu=total["cbc"] + total["cbep"])
    log.add(name, "gm", total["gm"] * 1e3, "mS", f"Q1's {len(q1)} devices, {where}")
    log.add(name, "ic", total["ic"] * 1e3, "mA", f"Q1, {where}")
    log.add(name, "ib", total["ib"] * 1e6, "uA", f"Q1, {where}")
    log.add(name, "rb", result["rb"], "ohm", f"Q1's gx in parallel, {where}")
    log.add(name, "re", result["re"], "ohm", "Q1's model card at the corner")
    log.add(name, "c_mu", result["c_mu"] * 1e15, "fF", f"Q1's cbc and cbep, {where}")
    log.add(name, "c_pi", result["c_pi"] * 1e15, "fF", f"Q1's cbe, {where}")

    # Units and copy
    units = {}
    for element in npn_instances(design.cells["kotar_output"]):
        device = output.device("q", element.name, "qnpn13g2")
        ic, ie, gm, gx = require(op, [f"@{device}[{key}]" for key in ("ic", "ie", "gm", "gx")],
                                 source)
        (re_card,) = require(op, [f"re_{element.name}"], source)
        emitter, common = (output.node(net) for net in (element.nets[2], "e"))
        v_emitter, v_common = require(op, [emitter, common], source)
        if gx <= 0:
            raise BenchError(f"{source}: {element.name} has no base conductance")
        units[element.name] = dict(ic=ic, ie=-ie, gm=gm, rb=1 / gx, device_re=re_card,
                                   re=(v_emitter - v_common) / -ie)
    folded = [unit for key, unit in units.items() if FOLDED_UNITS.fullmatch(key)]
    returned = [unit for key, unit in units.items() if RETURNED_UNITS.fullmatch(key)]
    if COPY_UNIT not in units or not folded or not returned:
        raise BenchError("kotar_output lacks the copy unit or a group of feedback units")
    copy = units[COPY_UNIT]
    every = folded + returned
    if min(unit["ie"] for unit in every + [copy]) <= 0:
        raise BenchError(f"{source}: an output unit carries no current")
    units_current = sum(unit["ie"] for unit in every)

    # Copy ratio from Rf's current, cross-checked against E's other branches
    rf_devices = core_group(design.cells["kotar_core"], "rf")
    rf_current = -sum(require(op, [f"@{core.device('n', element.name, 'nr1')}[ibody]"
                                   for element in rf_devices], source))
    q1_emitter = -total["ie"]
    balance = q1_emitter + units_current + copy["ie"]
    if abs(rf_current / balance - 1) > 2e-3:
        raise BenchError(f"{source}: Rf carries {rf_current * 1e3:.4g} mA but Q1 and the units "
                         f"give E {balance * 1e3:.4g} mA")
    n = copy["ie"] / (rf_current - q1_emitter - copy["ie"])
    f = sum(unit["ie"] for unit in folded) / units_current
    result.update(n=n, f=f, e_current=units_current + copy["ie"],
                  folded_units=len(folded), returned_units=len(returned),
                  unit_re=float(np.mean([unit["re"] for unit in every])),
                  unit_rb=float(np.mean([unit["rb"] for unit in every])),
                  unit_device_re=float(np.mean([unit["device_re"] for unit in every])),
                  copy_rb=copy["rb"], copy_device_re=copy["device_re"],
                  unit_gm=float(np.mean([unit["gm"] for unit in every])),
                  unit_current=float(np.mean([unit["ic"] for unit in every])),
                  copy_re=copy["re"], copy_gm=copy["gm"], copy_current=copy["ic"])
    log.add(name, "n", n, "", f"Q5 {copy['ie'] * 1e3:.4g} mA over Rf's {rf_current * 1e3:.4g} mA "
            f"less Q1 and Q5, {where}")
    log.add(name, "f", f, "", f"the {len(folded)} folded units' share of the units' current, {where}")
    log.add(name, "unit_re", result["unit_re"], "ohm", f"unit emitter drop over current, {where}")
    log.add(name, "unit_current", result["unit_current"] * 1e3, "mA", where)
    log.add(name, "unit_rb", result["unit_rb"], "ohm", f"the units' gx, {where}")
    log.add(name, "unit_device_re", result["unit_device_re"], "ohm",
            "the units' model card at the corner")
    log.add(name, "copy_re", copy["re"], "ohm", f"Q5's emitter drop over current, {where}")
    log.add(name, "copy_current", copy["ic"] * 1e3, "mA", where)
    return result


@dataclass(frozen=True)
class TwoPort:
    """A group driven from each end: what passes through and what each end sheds."""

    through: complex
    shunt_a: complex
    shunt_b: complex


def passive_parameters(folder, columns, name, log):
    currents = {}
    for end in ("a", "b"):
        frequency, values = read_complex(folder / f"passives_{end}.dat", columns, rows=1)
        if len(frequency) != 1 or abs(frequency[0] / TONE - 1) > 1e-6:
            raise BenchError(f"passives_{end}.dat is not the single 5 MHz point")
        currents[end] = {column: value[0] for column, value in zip(columns, values)}
    omega = 2 * np.pi * TONE
    origin = "its own deck on the extracted devices at the corner"

    def two_port(label):
        a, b = (f"i(v{end}_{label}_{name})" for end in ("a", "b"))
        through = currents["a"][b]
        if through == 0 or abs(through - currents["b"][a]) > 1e-3 * abs(through):
            raise BenchError(f"passives: the {label} group passes {through:.4g} S one way and "
                             f"{currents['b'][a]:.4g} S the other")
        return TwoPort(through, -currents["a"][a] - through, -currents["b"][b] - through)

    def group(label):
        port = two_port(label)
        return 1 / (port.through + port.shunt_a)

    result, ports = {}, {}
    for label in ("rf", "r1", "r2a", "r2b"):
        ports[label] = two_port(label)
        impedance = 1 / ports[label].through
        if impedance.real <= 0 or abs(impedance.imag) > 0.05 * impedance.real:
            raise BenchError(f"passives: {label} reads {impedance:.4g} ohm, not a resistor")
        result[label] = impedance.real
        log.add(name, label, impedance.real, "ohm", origin)

    # MR across R2b, and what node m carries
    ports["mr"] = two_port("mr")
    conductance = ports["mr"].through.real
    result["r_mr"] = 1 / conductance if conductance > 0 else np.inf
    result["c_mr"] = max(ports["mr"].through.imag / omega, 0.0)
    result["c_m"] = sum(ports[label].shunt_b.imag for label in ("r2a", "r2b", "mr")) / omega
    result["c_x_core"] = sum(ports[label].shunt_a.imag for label in ("r2b", "mr")) / omega
    result["c_d_core"] = sum(ports[label].shunt_a.imag for label in ("r1", "r2a")) / omega
    log.add(name, "r_mr", result["r_mr"], "ohm", f"MR with its gate at the operating point, {origin}")
    log.add(name, "c_mr", result["c_mr"] * 1e15, "fF", f"MR from X to m at 5 MHz, {origin}")
    log.add(name, "c_m", result["c_m"] * 1e15, "fF",
            f"node m's share of R2a, R2b, MR and its wiring at 5 MHz, {origin}")
    impedance = group("termination")
    if impedance.imag >= 0 or impedance.real < 0:
        raise BenchError(f"passives.dat: the termination reads {impedance:.4g} ohm, not a series RC")
    result.update(r_t=impedance.real, c_t=-1 / (omega * impedance.imag))
    log.add(name, "r_t", result["r_t"], "ohm", f"the termination at 5 MHz, {origin}")
    log.add(name, "c_t", result["c_t"] * 1e12, "pF", f"the termination at 5 MHz, {origin}")

    # Range capacitor and its switch, the switch as a conductance with its capacitance
    impedance = group("range_capacitor")
    if impedance.imag >= 0:
        raise BenchError(f"passives.dat: the range capacitor reads {impedance:.4g} ohm")
    result["c_s"] = -1 / (omega * impedance.imag)
    admittance = 1 / group("range_switch")
    if admittance.real <= 0 or admittance.imag < 0:
        raise BenchError(f"passives.dat: the range switch reads {admittance:.4g} S")
    result.update(g_sw=admittance.real, c_sw=admittance.imag / omega)
    log.add(name, "c_s", result["c_s"] * 1e12, "pF", f"the range capacitor at 5 MHz, {origin}")
    log.add(name, "r_sw", 1 / result["g_sw"], "ohm",
            f"the range switch with its bleed, gate at the operating point, {origin}")
    log.add(name, "c_sw", result["c_sw"] * 1e15, "fF", f"the range switch at 5 MHz, {origin}")
    return result


def output_parameters(folder, name, n, f, log):
    """Fold gain, copy transfer and port capacitances of the output stage block."""
    names = [f"i(v{rng}_{port})" for rng, _, _ in RANGES for port in ("e", "d", "out")]
    frequency, columns = read_complex(folder / "output_b.dat", names, rows=10)
    current = dict(zip(names, columns))
    emitter = current[f"i(v{name}_e)"]
    if np.any(emitter == 0):
        raise BenchError("output_b.dat: the units give E no current")

    # Units' current i_u = i_E / (1 + n)
    fold = -current[f"i(v{name}_d)"] / emitter * (1 + n) / f
    alpha = -current[f"i(v{name}_out)"] / emitter * (1 + n) / n
    k5, alpha5 = at_tone(frequency, fold, "output_b.dat"), at_tone(frequency, alpha, "output_b.dat")
    for label, value in (("k", k5), ("alpha", alpha5)):
        if not 0.5 < value.real < 1.2:
            raise BenchError(f"output_b.dat: {label} at 5 MHz is {value:.4g}, not a current gain near 1")
    origin = "the output stage alone, pins held at the operating point, AC from B"
    log.add(name, "k", abs(k5), "at 5 MHz", origin)
    log.add(name, "alpha", abs(alpha5), "at 5 MHz", origin)

    omega = 2 * np.pi * TONE
    capacitance = {}
    for port in ("d", "out"):
        port_frequency, port_columns = read_complex(folder / f"output_{port}.dat", names, rows=10)
        admittance = -at_tone(port_frequency, dict(zip(names, port_columns))[f"i(v{name}_{port})"],
                              f"output_{port}.dat")
        if admittance.imag <= 0:
            raise BenchError(f"output_{port}.dat: the {port} pin is not capacitive at 5 MHz")
        capacitance[port] = admittance.imag / omega
        log.add(name, f"c_{port} (output stage)", capacitance[port] * 1e15, "fF",
                f"the output stage alone, AC on its {port} pin")

    # Admittance at E with B held
    port_frequency, port_columns = read_complex(folder / "output_e.dat", names, rows=10)
    if not np.array_equal(port_frequency, frequency):
        raise BenchError("output_e.dat and output_b.dat are not on one sweep")
    y_e = -dict(zip(names, port_columns))[f"i(v{name}_e)"]
    if at_tone(frequency, y_e, "output_e.dat").real <= 0:
        raise BenchError("output_e.dat: the output stage takes no current from E")
    log.add(name, "y_e", at_tone(frequency, y_e, "output_e.dat").real * 1e3, "mS at 5 MHz",
            "the output stage alone, AC on its e pin with B held")

    # Fold source: current into D per volt on its gate
    port_frequency, port_columns = read_complex(folder / "output_vpf.dat", names, rows=10)
    if not np.array_equal(port_frequency, frequency):
        raise BenchError("output_vpf.dat and output_b.dat are not on one sweep")
    fold_source = dict(zip(names, port_columns))[f"i(v{name}_d)"]
    return dict(k=Sampled(frequency, fold), alpha=Sampled(frequency, alpha), y_e=Sampled(frequency, y_e),
                c_d_output=capacitance["d"], c_out_output=capacitance["out"],
                fold_source=(frequency, fold_source))


def noise_parameters(folder, name, log):
    result = {}
    for label, key, what in (("stage1", "stage1_load_noise", "stage 1 load"),
                             ("fold", "fold_source_noise", "fold source")):
        path = folder / f"noise_{label}_{name}.dat"
        frequency, density = read_spectrum(path)
        result[key] = Sampled(frequency, density)
        log.add(name, key, np.sqrt(at_tone(frequency, density, path.name)) * 1e12, "pA/sqrt(Hz)",
                f"{what} alone, .noise of its drain current at the operating point")
    return result


def extracted_capacitance(design, net, skip=()):
    """Wire capacitance that the extraction puts on a net of the core."""
    total = 0.0
    for element in design.cells["kotar_core"].elements:
        if element.model == "c" and net in element.nets:
            other = element.nets[1] if element.nets[0] == net else element.nets[0]
            if other not in skip:
                total += element_value(element)
    return total


def loop_parameters(folder, name, log):
    path = folder / f"loop_{name}.dat"
    names = ["v(xdut.b)", "i(v.xdut.vt)", "v(xdut.b)", "i(v.xdut.vt)"]
    expected = [item for item in names for _ in range(2)]
    try:
        header, data = read_wrdata(path, "frequency", 9, rows=10)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    if len(header) != 9 or any(not column.lower().endswith(item.split(".", 1)[-1].lower())
                               for column, item in zip(header[1:], expected)):
        raise BenchError(f"{path.name} columns are {' '.join(header[1:])}, not the two probe runs")
    quantities = data[:, 1::2] + 1j * data[:, 2::2]
    ratio = return_ratio(*quantities.T)
    t5 = at_tone(data[:, 0], ratio, path.name)
    if abs(t5) < 1:
        raise BenchError(f"{path.name}: |T| at 5 MHz is {abs(t5):.3g}, the loop is not closed")
    log.add(name, "T", 20 * np.log10(abs(t5)), f"dB at 5 MHz, {np.degrees(np.angle(t5)):.1f} deg",
            "Tian's probe at B with X held")
    return Sampled(data[:, 0], ratio)


@dataclass(frozen=True)
class Transistor:
    """The whole amplifier's own figures in one range."""

    frequency: np.ndarray
    gain: np.ndarray
    zin: np.ndarray
    servo: np.ndarray
    gain_db: float
    s11_max_db: float
    nf_db: float


def band_levels(frequency, levels, start, stop):
    """Levels inside [start, stop], with both ends interpolated in log frequency."""
    if frequency[0] > start or frequency[-1] < stop:
        raise BenchError(f"the sweep does not cover {start / 1e6:g} to {stop / 1e6:g} MHz")
    inside = (frequency > start) & (frequency < stop)
    ends = np.interp(np.log([start, stop]), np.log(frequency), levels)
    return np.concatenate(([ends[0]], levels[inside], [ends[1]]))


def transistor_figures(folder, name, resistance):
    path = folder / f"gain_{name}.dat"
    frequency, (vpad, vload, zin, vservo) = read_complex(path, ["vpad", "vload", "zin", "vservo"],
                                                          rows=10)
    if np.any(vpad == 0):
        raise BenchError(f"{path.name}: the pad voltage is zero")
    gain = vload / vpad
    gain_db = float(20 * np.log10(abs(at_tone(frequency, gain, path.name))))
    s11 = 20 * np.log10(np.abs((zin - resistance) / (zin + resistance)))
    s11_max = float(np.max(band_levels(frequency, s11, *S11_BAND)))

    path = folder / f"noise_{name}.dat"
    try:
        _, data = read_wrdata(path, "frequency", 2, rows=1, names=["inoise_spectrum"])
    except MeasureError as error:
        raise BenchError(str(error)) from None
    inoise = at_tone(data[:, 0], data[:, 1], path.name)
    if inoise <= 0:
        raise BenchError(f"{path.name}: the input noise is not positive")
    nf_db = float(noise_figure_db(inoise, resistance))
    return Transistor(frequency, gain, zin, vservo / vpad, gain_db, s11_max, nf_db)


def build_parameters(design, folder, name, resistance, op, columns, temperature, transistor, log):
    values = amplifier_parameters(design, op, name, log)
    values.update(passive_parameters(folder, columns, name, log))
    values.update(noise_parameters(folder, name, log))
    output = output_parameters(folder, name, values["n"], values["f"], log)
    values.update(k=output["k"], alpha=output["alpha"], y_e=output["y_e"])

    # Check that the output stage alone sits where it sits in the amplifier
    block = operating_point_of(folder / "output_op.txt")
    (alone,) = require(block, [f"v{name}_e#branch"], "output_op.txt")
    if abs(alone / values["e_current"] - 1) > 0.01:
        raise BenchError(f"the output stage alone gives E {alone * 1e3:.4g} mA, "
                         f"{values['e_current'] * 1e3:.4g} mA in the amplifier")

    # Servo: the fold source's current per volt on its gate, times the gate per volt at X
    frequency, fold_source = output["fold_source"]
    if not np.array_equal(frequency, transistor.frequency):
        raise BenchError(f"output_vpf.dat and gain_{name}.dat are not on one sweep")
    servo = fold_source * transistor.servo
    log.add(name, "servo", abs(at_tone(frequency, servo, "the servo")) * 1e6, "uS at 5 MHz",
            "the output stage alone, AC on its vpf pin, times vpf over X in the amplifier")

    # Shunts at X, D and OUT
    l_in = design.fixture_value("lin")
    c_x = (design.fixture_value("cpadin") + design.wire_value("in") + values["c_x_core"]
           + extracted_capacitance(design, "x", skip=("e", "m")))
    c_d = (design.wire_value("d") + values["c_d_core"] + extracted_capacitance(design, "d")
           + output["c_d_output"])
    c_out = design.fixture_value("cpadout") + design.wire_value("out") + output["c_out_output"]
    fixture = "benches/fixture.inc and cells/kotar.sp"
    log.add(name, "c_x", c_x * 1e15, "fF", f"{fixture} and the extracted wiring of X, less its part to E")
    log.add(name, "c_d", c_d * 1e15, "fF", f"{fixture}, the extracted wiring of D and the output stage")
    log.add(name, "c_out", c_out * 1e15, "fF", f"{fixture} and the output stage")
    load = dict(r_load=design.fixture_value("rload"), c_load=design.fixture_value("cload"),
                l_out=design.fixture_value("lout"), l_in=l_in)
    log.add(name, "load", load["r_load"], f"ohm // {load['c_load'] * 1e12:.3g} pF", fixture)

    loop = loop_parameters(folder, name, log)
    return model.Parameters(
        name=name, source_resistance=resistance, temperature=temperature, loop=loop,
        servo=Sampled(frequency, servo),
        c_x=c_x, c_d=c_d, c_out=c_out, **load,
        **{key: values[key] for key in (
            "rf", "r1", "r2a", "r2b", "r_mr", "c_mr", "c_m", "n", "f", "k", "alpha", "y_e", "r_t",
            "c_t", "c_s",
            "g_sw", "c_sw",
            "gm", "ic", "ib", "rb", "re", "g_pi", "c_pi", "c_mu", "unit_re", "unit_rb",
            "unit_device_re", "unit_gm", "unit_current", "folded_units", "returned_units",
            "copy_re", "copy_rb", "copy_device_re", "copy_gm", "copy_current", "stage1_load_noise",
            "fold_source_noise")})


# Bench


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it from signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    if not header.is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")
    try:
        celsius = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']} is not a number") from None
    return folder, header, Path(os.environ["SIGNOFF_NETLIST"]), celsius + 273.15


def progress(message):
    print(f"model: {message}", flush=True)


def simulate(design, folder, header):
    """Run the whole amplifier, then the blocks at its operating point."""
    notes = []
    progress("simulating the whole amplifier (amplifier.sp)")
    seconds = run_ngspice(folder, "amplifier.sp", amplifier_deck(design, header))
    notes.append(f"amplifier.sp: {seconds:.1f} s")
    operating_points = {name: operating_point(folder, name) for name, _, _ in RANGES}
    for deck_name, text in (("passives.sp", passives_deck(design, header, operating_points)[0]),
                            ("output.sp", output_deck(design, header, operating_points)),
                            ("noise.sp", noise_deck(design, header, operating_points))):
        progress(f"simulating the blocks at the operating point ({deck_name})")
        seconds = run_ngspice(folder, deck_name, text)
        notes.append(f"{deck_name}: {seconds:.1f} s")
    return notes


def build(design, folder, header, temperature):
    """Read every simulation back and return the model and the transistors by range."""
    log = Log()
    operating_points = {name: operating_point(folder, name) for name, _, _ in RANGES}
    _, columns = passives_deck(design, header, operating_points)
    ranges = {}
    for name, _, resistance in RANGES:
        progress(f"building the model of the {name} range")
        transistor = transistor_figures(folder, name, resistance)
        p = build_parameters(design, folder, name, resistance, operating_points[name], columns,
                             temperature, transistor, log)
        ranges[name] = (p, transistor)
    return ranges, log.lines


def run_conditions(header):
    """Corner, supply and temperature that signoff wrote into a run's header."""
    if not header.is_file():
        raise BenchError(f"{header} is missing")
    lines = header.read_text(errors="replace").splitlines()
    corner = lines[0][1:].strip() if lines and lines[0].startswith("*") else ""
    temperatures = [line.split()[1:] for line in lines if line.lower().startswith(".temp")]
    supplies = [re.fullmatch(r"\.param\s+vdd\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
                for line in lines]
    supplies = [match[1] for match in supplies if match]
    if not corner or len(temperatures) != 1 or len(temperatures[0]) != 1 or len(supplies) != 1:
        raise BenchError(f"{header.name} does not name one corner, one .temp and one vdd")
    return corner, spice_number(supplies[0]), spice_number(temperatures[0][0])


def rebuild(folder):
    """Build the model again from a finished run of the bench, without simulating.

    Returns the corner, supply and temperature, and the model and the
    transistors by range, as build gives them.
    """
    folder = Path(folder)
    header = folder / "header.spice"
    corner, supply, celsius = run_conditions(header)
    design = Design.read(folder / "cells.spice")
    ranges, _ = build(design, folder, header, celsius + 273.15)
    return (corner, supply, celsius), ranges


def figures_of(ranges):
    """The bench's figures, and the notes that explain them."""
    figures, notes, errors = [], [], []
    for name, (p, transistor) in ranges.items():
        gain = float(model.gain_db(p, TONE))
        worst, worst_frequency = model.worst_s11_db(p, *S11_BAND)
        nf = float(model.noise_figure_db(p, TONE))
        errors.append(abs(gain - transistor.gain_db))
        figures += [(f"model_gain_{name}_db", gain),
                    (f"transistor_gain_{name}_db", transistor.gain_db),
                    (f"model_s11_max_{name}_db", worst),
                    (f"transistor_s11_max_{name}_db", transistor.s11_max_db),
                    (f"model_nf_{name}_db", nf),
                    (f"transistor_nf_{name}_db", transistor.nf_db)]
        notes.append(f"model {name}: R2 {p.r2:.1f} ohm, Zin at 5 MHz "
                     f"{complex(model.zin(p, TONE)):.2f} ohm against {transistor_zin(transistor):.2f}, "
                     f"worst S11 at {worst_frequency / 1e6:.3g} MHz")
        notes.append(f"model {name}: shares of F - 1: " + ", ".join(
            f"{term} {100 * share:.1f}%" for term, share in model.noise_shares(p, TONE)))
    figures.insert(0, ("gain_error_db", max(errors)))
    for label, value in figures:
        if not np.isfinite(value):
            raise BenchError(f"{label} is not finite")
    return figures, notes


def transistor_zin(transistor):
    return complex(at_tone(transistor.frequency, transistor.zin, "the gain sweep"))


def main():
    try:
        folder, header, netlist, temperature = environment()
        design = Design.read(netlist)
        notes = simulate(design, folder, header)
        ranges, parameters = build(design, folder, header, temperature)
        figures, results = figures_of(ranges)
    except (BenchError, ModelError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for note in parameters + notes + results:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
