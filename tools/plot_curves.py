#!/usr/bin/env python3
"""Datasheet curves from transistor simulation."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kotar import measure, post  # noqa: E402
from kotar.measure import MeasureError  # noqa: E402

RANGES = (("r50", "50 ohm range"), ("r200", "200 ohm range"))
THD_LIMIT = -40.0
THD_LEVEL = 0.5
LEVEL_BAND = 0.01
GAIN_BAND_DB = 0.1


def conditions(folder):
    """Return the corner line of a run folder and the netlist of its core."""
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    first = deck.read_text().splitlines()[0]
    if not first.startswith("* run at "):
        raise MeasureError(f"{deck} does not start with '* run at'")
    extracted = "kotar_core, extracted" in cells.read_text()
    core = "extracted core" if extracted else "schematic core"
    return first[len("* run at "):], core


def title(what, folder):
    corner, core = conditions(folder)
    return f"{what} at {corner}\ntransistor simulation, {core}"


def save(figure, out):
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


def thd(folder, out):
    runs = sorted(path for path in folder.iterdir() if path.is_dir())
    if not runs:
        raise MeasureError(f"{folder} holds no run of the sweep")
    if len({conditions(run) for run in runs}) != 1:
        raise MeasureError(f"the runs in {folder} are not all at one corner and netlist")

    # Measure every level in both ranges
    points = {case: [] for case, _ in RANGES}
    for run in runs:
        for case, _ in RANGES:
            swing, distortion = post.tone_distortion(run / f"thd_sweep_{case}.dat")
            points[case].append((swing, distortion))
            print(f"{run.name} {case}: {swing * 1e3:.1f} mVpp, {distortion:.2f} dBc")

    figure, axis = plt.subplots(figsize=(7, 4.2))
    for (case, label), marker in zip(RANGES, ("o", "s")):
        swing, distortion = np.array(sorted(points[case])).T
        nearest = int(np.argmin(np.abs(swing - THD_LEVEL)))
        label += f": {distortion[nearest]:.1f} dBc at {swing[nearest] * 1e3:.0f} mVpp"

        # Find where the curve first rises through the limit
        levels, rising = measure.crossings(swing, distortion, THD_LIMIT)
        if np.any(rising):
            label += f", {THD_LIMIT:.0f} dBc at {levels[rising][0] * 1e3:.0f} mVpp"
        print(label)
        axis.plot(swing * 1e3, distortion, marker=marker, markersize=4, label=label)
    axis.axhline(THD_LIMIT, color="red", linestyle="--", linewidth=1, label="limit at 500 mVpp")
    axis.axvline(THD_LEVEL * 1e3, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("output level, peak to peak on the 1 kohm, 2 pF load (mVpp)")
    axis.set_ylabel("THD, harmonics 2 to 9 (dBc)")
    axis.set_title(title("THD at 5 MHz against output level", runs[0]), fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    save(figure, out)


def startup(folder, out):
    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(9, 5.2))
    cases = (("startup.dat", True, "ramp with PD low, PD high from 40 to 50 us"),
             ("startup_pdramp.dat", False, "ramp with PD high, PD released at 40 us"))
    for column, (name, with_ramp, heading) in enumerate(cases):
        (time, idd, vout, _, pdx), events = post.startup_file(folder / name, with_ramp)
        current, output = axes[0, column], axes[1, column]
        current.plot(time * 1e6, idd * 1e3, linewidth=1)
        output.plot(time * 1e6, vout, linewidth=1, color="tab:green")

        # Shade PD high
        high = pdx > np.max(pdx) / 2
        for axis in (current, output):
            axis.fill_between(time * 1e6, 0, 1, where=high, color="gray", alpha=0.15,
                              transform=axis.get_xaxis_transform(), linewidth=0,
                              label="PD high")
            axis.grid(True, alpha=0.3)

        # Mark each event and where it has settled
        settles = []
        for event in events:
            at, settle = event["at"], event["settle"]
            kind = "ramp" if event["kind"] == "ramp" else "release"
            settles.append(f"{settle * 1e6:.1f} us after the {kind}")
            print(f"{name}: {kind} at {at * 1e6:.2f} us, settled after {settle * 1e6:.2f} us")
            if event["kind"] == "release":
                print(f"{name}: {event['current'] * 1e6:.0f} uA with PD high before the release")
            for axis in (current, output):
                axis.axvline(at * 1e6, color="black", linestyle=":", linewidth=1,
                             label="ramp end or PD release")
                axis.axvline((at + settle) * 1e6, color="red", linestyle="--", linewidth=1,
                             label="settled")
        current.set_title(f"{heading}\nsettled {' and '.join(settles)}", fontsize=9)
        current.set_ylabel("VDD current (mA)")
        output.set_ylabel("OUT (V)")
        output.set_xlabel("time (us)")

    # List each kind of mark once
    handles, labels = axes[1, 1].get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes[1, 1].legend(unique.values(), unique.keys(), loc="lower right", fontsize=8)
    figure.suptitle(title("Start-up and PD release", folder), fontsize=10)
    figure.tight_layout()
    save(figure, out)


def overload(folder, out):
    figure, axes = plt.subplots(4, 2, sharex=True, figsize=(9, 8))
    for column, (case, label) in enumerate(RANGES):
        # draw the 1 Vpp burst, the clamp level of a diode T/R switch
        record = post.overload_file(folder / f"overload_{case}_high.dat")
        time, result = record["time"] * 1e6, record["result"]
        rise, fall = record["rise"] * 1e6, record["fall"] * 1e6
        recovered = fall + result["recovery"] * 1e6
        ends = result["ends"] * 1e6
        print(f"{case}: burst {rise:.2f} to {fall:.2f} us, level back after "
              f"{result['level_recovery'] * 1e6:.2f} us, gain after "
              f"{result['gain_recovery'] * 1e6:.2f} us, recovered after "
              f"{result['recovery'] * 1e6:.2f} us, pad swing "
              f"{np.ptp(record['vpad']) * 1e3:.0f} mVpp, load from {np.min(record['vload']):.3f} to {np.max(record['vload']):.3f} V")
        pad, load, level, gain = axes[:, column]
        pad.plot(time, record["vpad"], linewidth=0.6)
        load.plot(time, record["vload"], linewidth=0.6, color="tab:green")

        # Show the window means and pilot gain against their bands
        error = 100 * (result["means"] / result["level"] - 1)
        level.plot(ends, error, color="tab:green")
        level.axhspan(-100 * LEVEL_BAND, 100 * LEVEL_BAND, color="green", alpha=0.12)
        gain.plot(ends, result["deviation_db"], color="tab:purple")
        gain.axhspan(-GAIN_BAND_DB, GAIN_BAND_DB, color="purple", alpha=0.12)
        level.set_ylim(-10, 10)
        gain.set_ylim(-1, 1)

        for axis in axes[:, column]:
            axis.axvspan(rise, fall, color="red", alpha=0.12, linewidth=0)
            axis.axvline(recovered, color="red", linestyle="--", linewidth=1)
            axis.grid(True, alpha=0.3)
        pad.set_title(f"{label}, recovered {result['recovery'] * 1e6:.2f} us after the burst",
                      fontsize=9)
        pad.set_ylabel("pad (V)")
        load.set_ylabel("load (V)")
        level.set_ylabel("load, 1 us mean\nfrom idle (%)")
        gain.set_ylabel("pilot gain, 1 us\nfrom idle (dB)")
        gain.set_xlabel("time (us)")
        gain.set_xlim(time[0], time[-1])
    figure.suptitle(title("Overload burst of 1 Vpp on the pad and recovery", folder), fontsize=10)
    figure.tight_layout()
    save(figure, out)


PLOTS = {"thd": thd, "startup": startup, "overload": overload}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("folder", type=Path,
                        help="run folder of the bench, or for thd the sweep's bench folder")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()
    if not args.folder.is_dir():
        print(f"plot_curves: {args.folder} is not a folder", file=sys.stderr)
        return 1
    try:
        PLOTS[args.plot](args.folder, args.out)
    except MeasureError as error:
        print(f"plot_curves {args.plot}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
