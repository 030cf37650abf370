#!/usr/bin/env python3
"""Model curves against the transistors."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kotar import measure, model, model_bench  # noqa: E402
from kotar.measure import MeasureError  # noqa: E402
from kotar.model import ModelError, Sampled  # noqa: E402
from kotar.model_bench import BenchError  # noqa: E402
from kotar.post import read_print, read_wrdata  # noqa: E402

RANGES = (("r50", "50 ohm range"), ("r200", "200 ohm range"))
RESISTANCE = {"r50": 50.0, "r200": 200.0}
BAND = (0.5e6, 100e6)
CURVE_POINTS = 300
GAIN_CHECKS = (1e6, 5e6, 20e6, 40e6, 100e6)
NOISE_CHECKS = (1e6, 5e6, 20e6)
TONE = 5e6
S11_LIMIT = -10.0

# groups of the model's noise terms
SHARE_GROUPS = (
    ("Rf", ("rf",)),
    ("Q1", ("q1_base_resistance", "q1_shot")),
    ("copy unit Q5 and its Re", ("copy_unit",)),
    ("feedback units and their Re", ("feedback_units",)),
    ("fold source MF and its resistor", ("fold_source",)),
    ("R1, R2a, R2b and MR", ("r1_r2",)),
    ("stage 1 load ML and its resistor", ("stage1_load",)),
    ("termination and range switch", ("termination",)),
)
OUTSIDE = "not in the model"

# transistor devices of each term, by name in their cell or by group of the core
BLOCK_DEVICES = {
    "copy_unit": ("kotar_output", r"xq5|xre5"),
    "feedback_units": ("kotar_output", r"xq3[ab]\d+|xre3[ab]\d+"),
    "fold_source": ("kotar_output", r"xrf|xmf"),
    "stage1_load": ("kotar_gain", r"xrl|xml"),
}
CORE_DEVICES = {
    "rf": ("rf",),
    "r1_r2": ("r1", "r2a", "r2b", "mr"),
    "termination": ("termination", "range_switch"),
}

Failure = (BenchError, ModelError, MeasureError, OSError)


# Transistor points


def gain_db_at(transistor, frequency):
    """Transistor gain in dB, its complex ratio interpolated in log frequency."""
    return 20 * np.log10(np.abs(Sampled(transistor.frequency, transistor.gain)(frequency)))


def s11_db_at(transistor, resistance, frequency):
    """Transistor S11 in dB from its input impedance, interpolated in log frequency."""
    impedance = Sampled(transistor.frequency, transistor.zin)(frequency)
    return 20 * np.log10(np.abs((impedance - resistance) / (impedance + resistance)))


def read_input_noise(path, rows=2):
    """Frequency and input-referred noise in V/sqrt(Hz) of a noise file."""
    _, data = read_wrdata(path, "frequency", 2, rows=rows, names=["inoise_spectrum"])
    if np.any(data[:, 1] <= 0):
        raise MeasureError(f"{Path(path).name} holds a noise density that is not positive")
    return data[:, 0], data[:, 1]


def nf_db_at(frequency, inoise, resistance, points):
    """Noise figure at points, the noise power interpolated in log-log."""
    density = Sampled(frequency, inoise**2)(points).real
    return np.array([measure.noise_figure_db(np.sqrt(value), resistance) for value in density])


# Check the rebuilt model


def printed_figures(path):
    """The name = value lines that the bench printed."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = match[2]
    if not figures:
        raise BenchError(f"{path.name} holds no figure")
    return figures


def check_rebuild(ranges, path):
    """Fail unless the rebuilt model prints exactly what the bench printed."""
    printed = printed_figures(path)
    figures, _ = model_bench.figures_of(ranges)
    for name, value in figures:
        if name not in printed:
            raise BenchError(f"{path.name} has no {name}")
        if f"{value:.6g}" != printed[name]:
            raise BenchError(f"the rebuilt model gives {name} = {value:.6g}, "
                             f"the bench printed {printed[name]}")
    print(f"rebuilt model: {len(figures)} figures as the bench printed them")


# Noise shares


def model_shares(p, frequency=TONE):
    """The model's share of F - 1 in each group."""
    shares = dict(model.noise_shares(p, frequency))
    grouped = {label: sum(shares.pop(term) for term in terms) for label, terms in SHARE_GROUPS}
    if shares:
        raise ModelError(f"the model has terms in no group: {', '.join(shares)}")
    grouped[OUTSIDE] = 0.0
    return grouped


def device_groups(design):
    """Each transistor device's instance path with the group of its model term."""
    labels = {term: label for label, terms in SHARE_GROUPS for term in terms}
    groups = {}
    for term, (cell_name, pattern) in BLOCK_DEVICES.items():
        path = ".".join(link[0] for link in design.hierarchy(design.cell_instance(cell_name)).chain)
        devices = [element.name for element in design.cells[cell_name].elements
                   if re.fullmatch(pattern, element.name)]
        if not devices:
            raise BenchError(f"{cell_name} has no device {pattern}")
        groups.update({f"{path}.{device}": labels[term] for device in devices})
    core = design.cells["kotar_core"]
    path = ".".join(link[0] for link in design.hierarchy(design.cell_instance("kotar_core")).chain)
    for term, core_groups in CORE_DEVICES.items():
        for group in core_groups:
            groups.update({f"{path}.{element.name}": labels[term]
                           for element in model_bench.core_group(core, group)})
    for element in model_bench.npn_instances(core):
        groups[f"{path}.{element.name}"] = labels["q1_base_resistance"]
    return groups


def transistor_shares(path, groups):
    """The noise bench's device shares of the output noise, summed by group."""
    contributions = read_print(path)
    if "onoise_spectrum" not in contributions:
        raise MeasureError(f"{path.name} has no onoise_spectrum line")
    frequency = contributions.get("frequency")
    if frequency is None or abs(frequency / TONE - 1) > 1e-6:
        raise MeasureError(f"{path.name} is not at 5 MHz")
    total = contributions.pop("onoise_spectrum")
    generators = {name[len("onoise_"):]: value for name, value in contributions.items()
                  if name.startswith("onoise_")}
    grouped = {label: 0.0 for label, _ in SHARE_GROUPS}
    grouped[OUTSIDE] = 0.0
    found = set()
    for device, share in measure.noise_shares(generators, total):
        grouped[groups.get(device, OUTSIDE)] += share
        found.add(groups.get(device, OUTSIDE))

    # A group with no device means the names did not match, not a quiet group
    missing = [label for label, _ in SHARE_GROUPS if label not in found]
    if missing:
        raise MeasureError(f"{path.name} has no device of {', '.join(missing)}")
    return grouped


# Plots


def save(figure, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def differences_of(points):
    """Model less transistors at each check point, by range."""
    return {case: np.asarray(points[case]["model"]) - np.asarray(points[case]["transistors"])
            for case, _ in RANGES}


def difference_table(axis, checks, differences):
    """Model less transistors at each check point, beside the plot."""
    lines = ["model - transistors, dB", "", f"{'MHz':>5} {'50 ohm':>8} {'200 ohm':>8}"]
    for index, frequency in enumerate(checks):
        lines.append(f"{frequency / 1e6:>5g} " + " ".join(
            f"{differences[case][index]:>+8.2f}" for case, _ in RANGES))
    axis.text(1.03, 0.0, "\n".join(lines), transform=axis.transAxes, family="monospace",
              fontsize=7, ha="left", va="bottom",
              bbox=dict(boxstyle="round", facecolor="white", edgecolor="0.7"))


def curve_plot(heading, ylabel, curves, points, checks, out, title, decorate=None):
    figure, axis = plt.subplots(figsize=(9, 4.2))
    styles = (("tab:blue", "-", "o"), ("tab:orange", "--", "s"))
    for (case, label), (color, line, marker) in zip(RANGES, styles):
        frequency, level = curves[case]
        axis.semilogx(frequency / 1e6, level, color=color, linestyle=line, linewidth=1.2,
                      label=f"model, {label}")
        axis.semilogx(np.array(checks) / 1e6, points[case]["transistors"], linestyle="none",
                      marker=marker, markersize=5, markerfacecolor="none", color=color,
                      label=f"transistors, {label}")
    differences = differences_of(points)
    if decorate:
        decorate(axis)
    difference_table(axis, checks, differences)

    # Leave room for the markers at the band's ends
    axis.set_xlim(BAND[0] / 1e6 * 0.9, BAND[1] / 1e6 * 1.15)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(f"{heading} at {title}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8)
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)
    return differences


def s11_limit(axis):
    axis.axvspan(1, 40, color="gray", alpha=0.1, linewidth=0)
    axis.axhline(S11_LIMIT, color="red", linestyle="--", linewidth=1)
    axis.text(1.05, S11_LIMIT + 0.4, "limit from 1 to 40 MHz", color="red", fontsize=7)


def shares_plot(shares, totals, out, title):
    labels = [label for label, _ in SHARE_GROUPS] + [OUTSIDE]
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(9, 4.2))
    rows = np.arange(len(labels))
    for axis, (case, heading) in zip(axes, RANGES):
        for offset, source, color in ((-0.2, "model", "tab:blue"), (0.2, "transistors", "tab:gray")):
            values = [100 * shares[case][source][label] for label in labels]
            axis.barh(rows + offset, values, height=0.4, color=color,
                      label=f"{source}, F - 1 = {totals[case][source]:.3f}")
        axis.set_title(heading, fontsize=9)
        axis.set_xlabel("share of F - 1 at 5 MHz (%)")
        axis.grid(True, axis="x", alpha=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[0].set_yticks(rows, labels, fontsize=8)
    axes[0].invert_yaxis()
    figure.suptitle(f"Noise shares at 5 MHz at {title}", fontsize=10)
    figure.tight_layout()
    save(figure, out)
    plt.close(figure)


# Run


def conditions(folder):
    """Whether a run simulated the extracted core."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise BenchError(f"{cells} is missing")
    return "extracted core" if "kotar_core, extracted" in cells.read_text() else "schematic core"


def noise_run_corner(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchError(f"{deck} is missing")
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise BenchError(f"{deck} does not start with '* run at'")
    return first[len("* run at "):]


def report_points(name, points, checks):
    differences = differences_of(points)
    for case, label in RANGES:
        for index, frequency in enumerate(checks):
            print(f"{name} {label} at {frequency / 1e6:g} MHz: "
                  f"model {points[case]['model'][index]:.3f} dB, "
                  f"transistors {points[case]['transistors'][index]:.3f} dB, "
                  f"difference {differences[case][index]:+.3f} dB")


def evaluate(ranges, folder):
    """Model curves over the band, and model and transistors at the check points."""
    frequency = np.geomspace(*BAND, CURVE_POINTS)
    curves = {key: {} for key in ("gain", "s11", "nf")}
    points = {key: {} for key in ("gain", "s11", "nf")}
    checks, noise_checks = np.array(GAIN_CHECKS), np.array(NOISE_CHECKS)
    for case, _ in RANGES:
        p, transistor = ranges[case]
        resistance = RESISTANCE[case]
        noise_frequency, inoise = read_input_noise(folder / f"noise_{case}.dat")
        curves["gain"][case] = frequency, model.gain_db(p, frequency)
        curves["s11"][case] = frequency, model.s11_db(p, frequency)
        curves["nf"][case] = frequency, model.noise_figure_db(p, frequency)
        points["gain"][case] = dict(model=model.gain_db(p, checks),
                                    transistors=gain_db_at(transistor, checks))
        points["s11"][case] = dict(model=model.s11_db(p, checks),
                                   transistors=s11_db_at(transistor, resistance, checks))
        points["nf"][case] = dict(model=model.noise_figure_db(p, noise_checks),
                                  transistors=nf_db_at(noise_frequency, inoise, resistance,
                                                       noise_checks))

    # Refuse a curve or a point that is not finite
    for key in curves:
        for case, _ in RANGES:
            values = np.concatenate([curves[key][case][1], *points[key][case].values()])
            if not np.all(np.isfinite(values)):
                raise ModelError(f"{key} in the {case} range is not finite")
    return curves, points


def compare_shares(ranges, folder):
    """Model and transistor shares by group, and each one's F - 1, by range."""
    groups = device_groups(model_bench.Design.read(folder / "cells.spice"))
    shares, totals = {}, {}
    for case, label in RANGES:
        p, _ = ranges[case]
        shares[case] = dict(model=model_shares(p),
                            transistors=transistor_shares(folder / f"noise_shares_{case}.txt",
                                                          groups))
        path = folder / f"noise_{case}.dat"
        inoise = model_bench.at_tone(*read_input_noise(path, rows=1), path)
        source = 4 * measure.BOLTZMANN * measure.NOISE_TEMPERATURE * RESISTANCE[case]
        totals[case] = dict(model=float(np.real(model.noise_factor(p, TONE))) - 1,
                            transistors=inoise**2 / source)
        print(f"F - 1 at 5 MHz, {label}: model {totals[case]['model']:.3f}, "
              f"transistors {totals[case]['transistors']:.3f}")
        for group in shares[case]["model"]:
            print(f"noise share {label}, {group}: model {100 * shares[case]['model'][group]:.1f}%, "
                  f"transistors {100 * shares[case]['transistors'][group]:.1f}%")
    return shares, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the model bench at one corner")
    parser.add_argument("--noise", type=Path, required=True,
                        help="run folder of the noise bench at the same corner")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)

    try:
        # Rebuild the model from the bench's own run
        print(f"rebuilding the model from {args.folder}")
        (corner, supply, celsius), ranges = model_bench.rebuild(args.folder)
        check_rebuild(ranges, args.folder / "command.log")
        run_at = f"{corner}, {supply:g} V, {celsius:g} C"
        noise_at = noise_run_corner(args.noise)
        if noise_at != run_at:
            raise BenchError(f"the noise bench ran at {noise_at}, the model bench at {run_at}")

        curves, points = evaluate(ranges, args.folder)
        report_points("gain", points["gain"], GAIN_CHECKS)
        report_points("S11", points["s11"], GAIN_CHECKS)
        report_points("NF", points["nf"], NOISE_CHECKS)
        shares, totals = compare_shares(ranges, args.noise)

        # Draw
        title = (f"{run_at}\ncurves from the model, markers from transistor simulation "
                 f"with the {conditions(args.folder)}")
        differences = {}
        differences["gain"] = curve_plot(
            "Gain from pad to load", "gain (dB)", curves["gain"], points["gain"], GAIN_CHECKS,
            args.out / f"model_gain_{corner}.png", title)
        differences["S11"] = curve_plot(
            "S11 at the input pin", "S11 (dB)", curves["s11"], points["s11"], GAIN_CHECKS,
            args.out / f"model_s11_{corner}.png", title, decorate=s11_limit)
        differences["NF"] = curve_plot(
            "Noise figure against a 290 K source", "noise figure (dB)", curves["nf"], points["nf"],
            NOISE_CHECKS, args.out / f"model_nf_{corner}.png", title)
        shares_plot(shares, totals, args.out / f"model_noise_shares_{corner}.png",
                    f"{run_at}\nmodel against the transistor noise bench with the "
                    f"{conditions(args.noise)}")
    except Failure as error:
        print(f"plot_model_curves: {error}", file=sys.stderr)
        return 1

    for name, values in differences.items():
        largest = max(np.max(np.abs(difference)) for difference in values.values())
        print(f"largest {name} difference at the check points: {largest:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
