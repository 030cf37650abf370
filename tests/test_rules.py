"""Layout rule script tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules_cases as cases  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
METALS = tuple(cases.METALS)


def run(path, *options):
    """Run the script as the sign-off does and return its exit code, figures and error output."""
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *options],
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return result.returncode, figures, result.stderr


def counts(path, *options):
    code, figures, errors = run(path, *options)
    assert code == 0, errors
    return figures


def expect(figures, lu_b=0, **metals):
    """Check every figure, the metals not named having no violation."""
    wanted = {"lu_b_violations": lu_b}
    for metal in METALS:
        wanted[f"wide_metal_{metal}_violations"] = metals.get(metal, 0)
    wanted["wide_metal_violations"] = sum(metals.values())
    assert figures == wanted


# LU.b

@pytest.mark.parametrize(
    "far_edge, violations",
    [(19.9, 0), (20.0, 0), (20.1, 1)],
)
def test_lu_b_along_x(tmp_path, far_edge, violations):
    path = cases.lu_b_along_x(tmp_path, "lu_b", far_edge)
    expect(counts(path), lu_b=violations)


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_diagonal(tmp_path, distance, violations):
    path = cases.lu_b_diagonal(tmp_path, "lu_b_diagonal", distance)
    expect(counts(path), lu_b=violations)


@pytest.mark.parametrize("far_edge, violations", [(19.9, 0), (20.1, 2)])
def test_lu_b_both_sides(tmp_path, far_edge, violations):
    path = cases.lu_b_both_sides(tmp_path, "lu_b_both", far_edge)
    expect(counts(path), lu_b=violations)


def test_lu_b_nwell_exempt(tmp_path):
    path = cases.lu_b_along_x(tmp_path, "lu_b_nwell", 20.1, nwell=True)
    expect(counts(path), lu_b=0)


def test_lu_b_any_portion(tmp_path):
    path = cases.lu_b_long_strip(tmp_path, "lu_b_strip", 5.0, 25.0)
    expect(counts(path), lu_b=1)


# Metal1

@pytest.mark.parametrize(
    "wide_width, run, space, violations",
    [
        (0.31, 1.1, 0.22, 0),
        (0.31, 1.1, 0.21, 1),
        (0.31, 0.9, 0.21, 0),
        (0.31, 1.0, 0.21, 0),
        (0.30, 1.1, 0.21, 0),
        (10.1, 10.1, 0.60, 0),
        (10.1, 10.1, 0.59, 1),
        (10.1, 10.0, 0.59, 0),
        (10.0, 10.1, 0.59, 0),
    ],
)
def test_metal1(tmp_path, wide_width, run, space, violations):
    path = cases.beside(tmp_path, "metal1", "metal1", wide_width, run, space, 0.2)
    expect(counts(path), metal1=violations)


def test_metal1_between(tmp_path):
    path = cases.between(tmp_path, "metal1_between", "metal1", 0.31, 1.1, 0.21, 0.2)
    expect(counts(path), metal1=2)


def test_metal1_two_wide(tmp_path):
    path = cases.two_wide(tmp_path, "metal1_two_wide", "metal1", 0.31, 1.1, 0.21)
    expect(counts(path), metal1=1)


def test_metal1_both_rules(tmp_path):
    path = cases.beside(tmp_path, "metal1_both", "metal1", 10.1, 10.1, 0.21, 0.2)
    expect(counts(path), metal1=1)


# Metal2 to Metal5

@pytest.mark.parametrize("metal", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize(
    "wide_width, run, space, violations",
    [
        (0.40, 1.1, 0.24, 0),
        (0.40, 1.1, 0.23, 1),
        (0.40, 0.9, 0.23, 0),
        (0.39, 1.1, 0.23, 0),
        (10.1, 10.1, 0.60, 0),
        (10.1, 10.1, 0.59, 1),
    ],
)
def test_metal_n(tmp_path, metal, wide_width, run, space, violations):
    path = cases.beside(tmp_path, metal, metal, wide_width, run, space, 0.2)
    expect(counts(path), **{metal: violations})


def test_metal3_between(tmp_path):
    path = cases.between(tmp_path, "metal3_between", "metal3", 0.40, 1.1, 0.23, 0.2)
    expect(counts(path), metal3=2)


# TopMetal2

@pytest.mark.parametrize(
    "wide_width, run, space, violations",
    [
        (5.1, 51, 5.0, 0),
        (5.1, 51, 4.9, 1),
        (5.1, 49, 4.9, 0),
        (5.0, 51, 4.9, 0),
    ],
)
def test_topmetal2(tmp_path, wide_width, run, space, violations):
    path = cases.beside(tmp_path, "topmetal2", "topmetal2", wide_width, run, space, 2.0)
    expect(counts(path), topmetal2=violations)


def test_topmetal2_inductor_exempt(tmp_path):
    path = cases.beside(tmp_path, "topmetal2_ind", "topmetal2", 5.1, 51, 4.9, 2.0, ind=True)
    expect(counts(path), topmetal2=0)


def test_topmetal2_two_wide(tmp_path):
    path = cases.two_wide(tmp_path, "topmetal2_two_wide", "topmetal2", 5.1, 51, 4.9)
    expect(counts(path), topmetal2=1)


# cell choice

def test_named_cell(tmp_path):
    path = cases.beside(tmp_path, "named", "metal1", 0.31, 1.1, 0.21, 0.2)
    expect(counts(path, "--cell", cases.TOP), metal1=1)


def test_unknown_cell(tmp_path):
    path = cases.beside(tmp_path, "unknown", "metal1", 0.31, 1.1, 0.21, 0.2)
    code, figures, errors = run(path, "--cell", "kotar_top")
    assert code != 0 and not figures
    assert "kotar_top" in errors


# unusable input

@pytest.mark.parametrize(
    "make",
    [
        lambda folder: Path(folder) / "missing.gds",
        cases.garbled,
        cases.truncated,
        cases.no_cell,
        cases.metal_only,
        cases.no_metal1,
    ],
    ids=["missing", "garbled", "truncated", "no_cell", "no_activ", "no_metal1"],
)
def test_unusable(tmp_path, make):
    code, figures, errors = run(make(tmp_path))
    assert code != 0
    assert not figures
    assert "error" in errors


# extracted netlist

def test_netlist_with_cell(tmp_path):
    path = cases.beside(tmp_path, "netlist", "metal1", 0.31, 1.1, 0.22, 0.2)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* extracted\n.SUBCKT {cases.TOP} a b\nR1 a b 1k\n.ends\n")
    expect(counts(path, "--netlist", str(netlist)))


@pytest.mark.parametrize("text", [None, "* extracted\n.subckt other a b\n.ends\n", "\x00\x01garbled"],
                         ids=["missing", "other_cell", "garbled"])
def test_netlist_unusable(tmp_path, text):
    path = cases.beside(tmp_path, "netlist", "metal1", 0.31, 1.1, 0.22, 0.2)
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    code, figures, errors = run(path, "--netlist", str(netlist))
    assert code != 0 and not figures
    assert "netlist" in errors


def test_netlist_empty(tmp_path):
    path = cases.beside(tmp_path, "netlist", "metal1", 0.31, 1.1, 0.22, 0.2)
    code, figures, errors = run(path, "--netlist", "")
    assert code != 0 and not figures
    assert "netlist path is empty" in errors
