"""Drawn core wiring: cut counts."""

import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "kotar_core.gds"
TOP = "kotar_core"

# least cuts that the core wiring note's figures assume
REQUIRED = {
    "divider_link_end_via1": 40,
    "divider_terminal_via1": 40,
    "rf_e_via1": 180,
    "rf_vss_via1": 140,
    "q1_base_via": 217,
    "q1_ring_side_cont": 18,
}
RF_UNITS = 4
Q1_DEVICES = 5

VIA1, VIA2, VIA3, CONT = (19, 0), (29, 0), (49, 0), (6, 0)
METAL2 = (10, 0)
NET_LABEL = (10, 25)

# the divider's links as the schematic names them, and its two terminals
LINKS = ([f"r1_{k}" for k in range(1, 6)] + ["d"] + [f"r2a_{k}" for k in range(1, 5)] + ["m"]
         + [f"r2b_{k}" for k in range(1, 34)])
TERMINALS = ["vss", "x"]


class Drawn:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no drawn core at {path}")
        library = gdstk.read_gds(str(path))
        tops = [cell for cell in library.cells if cell.name == TOP]
        if not tops:
            raise ValueError(f"{path} has no cell {TOP}")
        self.top = tops[0]
        self.boxes = {}
        for polygon in self.top.get_polygons(depth=0):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            self.boxes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
        self.labels = [(label.text, label.origin) for label in self.top.get_labels(depth=0)
                       if (label.layer, label.texttype) == NET_LABEL]
        self.places = {}
        for reference in self.top.references:
            self.places.setdefault(reference.cell.name, []).append(tuple(reference.origin))

    def cuts(self, layer, x0, y0, x1, y1):
        """Cut centres of one layer inside a rectangle."""
        found = []
        for a, b, c, d in self.boxes.get(layer, []):
            x, y = (a + c) / 2, (b + d) / 2
            if x0 <= x <= x1 and y0 <= y <= y1:
                found.append((x, y))
        return found

    def track(self, name):
        """The smallest Metal2 rectangle under a net label."""
        points = [origin for text, origin in self.labels if text == name]
        if len(points) != 1:
            raise ValueError(f"{len(points)} labels for {name}")
        x, y = points[0]
        under = [b for b in self.boxes.get(METAL2, []) if b[0] <= x <= b[2] and b[1] <= y <= b[3]]
        if not under:
            raise ValueError(f"no Metal2 track under the label {name}")
        return min(under, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


def fields(points):
    """Group cut centres into fields along x, splitting where the gap exceeds a cut pitch."""
    groups = []
    for x, y in sorted(points):
        if groups and x - groups[-1][-1][0] <= 0.55:
            groups[-1].append((x, y))
        else:
            groups.append([(x, y)])
    return [len(group) for group in groups]


def failures(path):
    """Every count below its requirement, as readable lines."""
    drawn = Drawn(path)
    found = []

    # divider links: two equal fields each, and every link the same
    ends = {}
    for name in LINKS:
        counts = fields(drawn.cuts(VIA1, *drawn.track(name)))
        if len(counts) != 2:
            found.append(f"link {name} has {len(counts)} Via1 fields, not 2")
            continue
        ends[name] = counts
        for count in counts:
            if count < REQUIRED["divider_link_end_via1"]:
                found.append(f"link {name} has an end with {count} Via1 cuts")
    if len({count for counts in ends.values() for count in counts}) > 1:
        found.append("divider links differ in their cut counts")

    # the divider's terminals: R1's VSS end on its own track, and X
    for name in TERMINALS:
        counts = fields(drawn.cuts(VIA1, *drawn.track(name)))
        if len(counts) != 1 or counts[0] < REQUIRED["divider_terminal_via1"]:
            found.append(f"terminal {name} has Via1 fields {counts}")

    # Rf heads
    rf = drawn.places.get("kotar_core_rf", [])
    if len(rf) != RF_UNITS:
        found.append(f"{len(rf)} Rf units drawn")
    for x, y in rf:
        e = len(drawn.cuts(VIA1, x, y + 1.87, x + 10, y + 6.5))
        vss = len(drawn.cuts(VIA1, x, y - 4.0, x + 10, y - 0.43))
        if e < REQUIRED["rf_e_via1"]:
            found.append(f"Rf unit at {x:.2f} has {e} Via1 cuts on its E side")
        if vss < REQUIRED["rf_vss_via1"]:
            found.append(f"Rf unit at {x:.2f} has {vss} Via1 cuts on its VSS side")

    # Q1: base stacks below each device, contacts on both sides of its ring
    q1 = drawn.places.get("kotar_core_q1", [])
    if len(q1) != Q1_DEVICES:
        found.append(f"{len(q1)} Q1 devices drawn")
    for x, y in q1:
        for layer, name in ((VIA1, "Via1"), (VIA2, "Via2"), (VIA3, "Via3")):
            count = len(drawn.cuts(layer, x - 0.975, y - 4.9, x + 17.625, y - 1.02))
            if count < REQUIRED["q1_base_via"]:
                found.append(f"Q1 at {x:.2f} has {count} {name} cuts to its base")
        for x0, x1 in ((x - 3.15, x - 2.65), (x + 19.3, x + 19.8)):
            count = len(drawn.cuts(CONT, x0, y - 3.13, x1, y + 3.58))
            if count < REQUIRED["q1_ring_side_cont"]:
                found.append(f"Q1 at {x:.2f} has {count} contacts on its ring side at {x0:.2f}")
    return found


def test_drawn_core_has_its_cuts():
    print(f"checking {GDS}")
    assert failures(GDS) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        failures(tmp_path / "kotar_core.gds")


def test_fields_split_at_gaps():
    points = [(0.0, 0.0), (0.48, 0.0), (0.96, 0.0), (1.64, 0.0), (2.12, 0.0)]
    assert fields(points) == [3, 2]
    assert fields(list(reversed(points))) == [3, 2]
    assert fields([]) == []


def test_short_link_field_is_caught(tmp_path):
    # copy the layout script and its PCells, plant the fault, draw, count
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "kotar_core.py", tmp_path / "layout")
    shutil.copy(ROOT / "layout" / "pcell.py", tmp_path / "layout")
    pcells = ROOT / "build" / "gds" / "pcells"
    if not pcells.is_dir():
        pytest.fail(f"no PCells at {pcells}: run make layout first")
    shutil.copytree(pcells, tmp_path / "build" / "gds" / "pcells")
    patch = ROOT / "tests" / "faults" / "divider_link_cuts.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    out = tmp_path / "kotar_core.gds"
    print("drawing the core with one short link field")
    subprocess.run([sys.executable, str(tmp_path / "layout" / "kotar_core.py"), "--out", str(out)],
                   check=True, capture_output=True)
    found = failures(out)
    assert any("link r2a_2" in line for line in found), found
    assert "divider links differ in their cut counts" in found
