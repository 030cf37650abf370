"""Bench post-processing into figures."""

import contextlib
import os
import sys
from pathlib import Path

import numpy as np

from kotar import measure
from kotar.measure import MeasureError

TONE = 5e6
PERIOD = 1 / TONE

# Coarser transient steps make the linear resampling distort the tone
STEPS_PER_PERIOD = 50

USAGE = "usage: python3 -m kotar.post BENCH, with SIGNOFF_DIR set to the run folder"


def read_wrdata(path, scale, columns=None, rows=2):
    """Return the vector names and the data of an ngspice wrdata file.

    The file must be written after set wr_vecnames and set wr_singlescale:
    a header line of vector names, then one row per point with the scale
    first. A complex vector takes two columns, real then imaginary, both
    under its name. Lines starting with # before the header are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    while lines and lines[0][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    # Check the header
    names = lines[0]
    if names[0] != scale:
        raise MeasureError(f"{path.name} starts with '{names[0]}', not a '{scale}' header")
    if columns is not None and len(names) != columns:
        raise MeasureError(f"{path.name} has {len(names)} columns, {columns} expected")

    # Parse the rows
    data = np.empty((len(lines) - 1, len(names)))
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name} line {number + 2} has {len(fields)} fields, {len(names)} expected"
            )
        try:
            data[number] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number + 2} is not numeric") from None
    if not np.all(np.isfinite(data)):
        bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]
        raise MeasureError(f"{path.name} line {bad + 2} is not finite")
    if len(data) < rows:
        raise MeasureError(f"{path.name} has {len(data)} points, at least {rows} needed")
    if np.any(np.diff(data[:, 0]) <= 0):
        bad = np.flatnonzero(np.diff(data[:, 0]) <= 0)[0]
        raise MeasureError(f"{path.name} {scale} does not increase at line {bad + 3}")
    return names, data


@contextlib.contextmanager
def reading(path):
    """Prefix the file name to measurement errors."""
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(path.name):
            raise
        raise MeasureError(f"{path.name}: {error}") from None


def check_steps(path, time, start, stop, allowed=PERIOD / STEPS_PER_PERIOD):
    """Fail if the transient steps are too coarse for the tone."""
    largest = measure.largest_step(time, start, stop)
    if largest > allowed:
        raise MeasureError(
            f"{path.name} has a {largest * 1e9:.3g} ns time step, at most "
            f"{allowed * 1e9:.3g} ns needed (set the transient's maximum step)"
        )


# Benches


def thd(folder):
    """Distortion, drain swing and least M4 current at 5 MHz."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path = folder / f"thd_{case}.dat"
        _, data = read_wrdata(path, "time", 4, rows=10)
        time, vload, vd, im4 = data.T
        with reading(path):
            amplitudes = measure.harmonics(time, vload, TONE)
            start = time[-1] - 10 * PERIOD
            check_steps(path, time, start, time[-1])
            _, vd_window = measure.clip(time, vd, start, time[-1])
            _, im4_window = measure.clip(time, im4, start, time[-1])
            figures += [
                (f"thd_{case}_dbc", measure.thd_dbc(amplitudes)),
                (f"d_swing_{case}_vpp", np.ptp(vd_window)),
                (f"m4_min_{case}_ma", np.min(im4_window) * 1e3),
            ]
        notes.append(f"{path.name}: fundamental {amplitudes[0] * 1e3:.4g} mV over "
                     f"{start * 1e9:.1f} to {time[-1] * 1e9:.1f} ns")
    return figures, notes


def noise(folder):
    """Noise figure at 5 MHz from the input-referred noise."""
    figures, notes = [], []
    for case, resistance in (("r50", 50.0), ("r200", 200.0)):
        path = folder / f"noise_{case}.dat"
        _, data = read_wrdata(path, "frequency", 2, rows=1)
        nearest = int(np.argmin(np.abs(data[:, 0] - TONE)))
        frequency, inoise = data[nearest]
        if abs(frequency / TONE - 1) > 1e-3:
            raise MeasureError(f"{path.name} has no point at 5 MHz")
        figures.append((f"nf_{case}_db", measure.noise_figure_db(inoise, resistance)))
        notes.append(f"{path.name}: {inoise * 1e9:.4g} nV/sqrt(Hz) at the source")
    return figures, notes


def read_loop(path):
    """Return the frequency and the return ratio of one loop probe file."""
    names, data = read_wrdata(path, "frequency", 9, rows=10)
    if names[1::2] != names[2::2]:
        raise MeasureError(f"{path.name} columns are not four complex vectors")
    quantities = data[:, 1::2] + 1j * data[:, 2::2]
    return data[:, 0], measure.return_ratio(*quantities.T)


def loop_case(path):
    """Return the worst margin, the top crossover and the crossings of one file."""
    frequency, ratio = read_loop(path)
    with reading(path):
        crossings = measure.phase_margins(frequency, ratio)
    worst = min(margin for _, margin in crossings)
    return worst, crossings[-1][0], frequency, ratio, crossings


LOOP_CASES = {
    "r50": ("r50_ref", "r50_open", "r50_tx05", "r50_tx10", "r50_tx15"),
    "r200": ("r200_ref", "r200_open", "r200_tx"),
}


def loop(folder):
    """Phase margins of the signal loops and of the bias loop.

    Every source case must have its file, because the bench writes none
    for a case whose operating point is dead.
    """
    figures, notes = [], []
    missing = [f"loop_{case}.dat" for cases in LOOP_CASES.values() for case in cases
               if not (folder / f"loop_{case}.dat").is_file()]
    if not (folder / "loop_bias.dat").is_file():
        missing.append("loop_bias.dat")
    if missing:
        raise MeasureError(f"{', '.join(missing)} missing")

    for group, cases in LOOP_CASES.items():
        margins, case_figures = [], []
        for case in cases:
            path = folder / f"loop_{case}.dat"
            worst, crossover, frequency, ratio, crossings = loop_case(path)
            with reading(path):
                t40 = measure.magnitude_db_at(frequency, ratio, 40e6)
            margins.append(worst)
            case_figures += [(f"pm_{case}_deg", worst), (f"fc_{case}_mhz", crossover / 1e6),
                             (f"t40_{case}_db", t40)]
            for frequency_at, margin in crossings:
                notes.append(f"{path.name}: crossing at {frequency_at / 1e6:.4g} MHz, "
                             f"margin {margin:.2f} deg")
        figures.append((f"pm_{group}_deg", min(margins)))
        figures += case_figures

    path = folder / "loop_bias.dat"
    worst, crossover, _, _, crossings = loop_case(path)
    figures += [("pm_bias_deg", worst), ("fc_bias_khz", crossover / 1e3)]
    for frequency_at, margin in crossings:
        notes.append(f"{path.name}: crossing at {frequency_at / 1e3:.4g} kHz, "
                     f"margin {margin:.2f} deg")
    return figures, notes


EDGE_GUARD = 10e-9


def startup(folder):
    """Settling after the supply ramp and after each power-down release."""
    figures, notes = [], []
    ramp_settle, pd_settles, pd_currents = None, [], []
    for name in ("startup.dat", "startup_pdramp.dat"):
        path = folder / name
        _, data = read_wrdata(path, "time", 5, rows=10)
        time, idd, vout, vddx, pdx = data.T
        with reading(path):
            # Find the ramp end and the PD edges
            supply = measure.mean_over(time, vddx, time[-1] - 1e-6, time[-1])
            ramp_end = measure.first_reach(time, vddx, 0.999 * supply)
            high = np.max(pdx)
            if high <= 0:
                raise MeasureError("pdx never goes high")
            middles, starts, rising = measure.edges(time, pdx, high)
            if np.all(rising):
                raise MeasureError("no PD release")

            # End each settling window 10 ns before the next edge starts,
            # because the PD input couples into the supply through the pad
            ends = np.sort(np.append(starts - EDGE_GUARD, ramp_end))

            def following(event):
                later = ends[ends > event]
                return later[0] if later.size else time[-1]

            # Measure the ramp with PD low
            if name == "startup.dat":
                if np.interp(ramp_end, time, pdx) >= high / 2:
                    raise MeasureError("PD is high at the end of the supply ramp")
                ramp_settle = measure.startup_settle(time, idd, vout, ramp_end, following(ramp_end))
                notes.append(f"{name}: ramp ends at {ramp_end * 1e6:.4g} us, "
                             f"settles in {ramp_settle * 1e6:.4g} us")

            # Measure every release, and the current before it with PD fully high
            events = np.append(middles, ramp_end)
            for release, start in zip(middles[~rising], starts[~rising]):
                earlier = events[events < release]
                if earlier.size and start - np.max(earlier) < 1e-6:
                    raise MeasureError(
                        f"PD is high for only {(start - np.max(earlier)) * 1e6:.3g} us "
                        f"before the release at {release * 1e6:.4g} us"
                    )
                current = measure.mean_over(time, idd, start - 1e-6, start)
                settle = measure.startup_settle(time, idd, vout, release, following(release))
                pd_currents.append(current)
                pd_settles.append(settle)
                notes.append(f"{name}: PD release at {release * 1e6:.4g} us, settles in "
                             f"{settle * 1e6:.4g} us, {current * 1e6:.4g} uA before it")

    figures += [
        ("ramp_settle_us", ramp_settle * 1e6),
        ("pd_settle_us", max(pd_settles) * 1e6),
        ("pd_idd_ua", max(pd_currents) * 1e6),
    ]
    return figures, notes


def vce(folder):
    """Largest collector-emitter voltage of any npn."""
    path = folder / "vce.dat"
    names, data = read_wrdata(path, "time", rows=2)
    devices = names[1:]
    if not devices:
        raise MeasureError(f"{path.name} has no vce column")
    for device in devices:
        if not device.startswith("vce_") or len(device) == 4:
            raise MeasureError(f"{path.name} column '{device}' is not named vce_DEVICE")
    if len(set(devices)) != len(devices):
        raise MeasureError(f"{path.name} names a device twice")
    row, column = np.unravel_index(np.argmax(data[:, 1:]), data[:, 1:].shape)
    largest = data[row, column + 1]
    note = f"{path.name}: largest on {devices[column][4:]} at {data[row, 0] * 1e6:.4g} us"
    return [("vce_max_v", largest)], [note]


def settle(folder):
    """Settling of the 5 MHz amplitude after each RANGE edge."""
    path = folder / "settle.dat"
    _, data = read_wrdata(path, "time", 3, rows=10)
    time, vload, rangex = data.T
    notes, settles = [], []
    with reading(path):
        check_steps(path, time, time[0], time[-1])
        high = np.max(rangex)
        if high <= 0:
            raise MeasureError("rangex never goes high")
        middles, starts, _ = measure.edges(time, rangex, high)
        if middles.size == 0:
            raise MeasureError("no RANGE edge")
        centres, amplitude = measure.sliding_tone(time, vload, TONE)
        for edge, end in zip(middles, np.append(starts[1:], time[-1])):
            settle_time, final = measure.amplitude_settle(centres, amplitude, PERIOD, edge, end)
            settles.append(settle_time)
            notes.append(f"{path.name}: edge at {edge * 1e9:.0f} ns, settles in "
                         f"{settle_time * 1e9:.1f} ns to {final * 1e3:.4g} mV")
    return [("range_settle_ns", max(settles) * 1e9)], notes


def pad_and_load(folder, stem, case):
    """Read the time, pad and load columns of STEM_CASE.dat."""
    path = folder / f"{stem}_{case}.dat"
    _, data = read_wrdata(path, "time", 3, rows=10)
    return (path, *data.T)


def gain(folder):
    """Gain at 5 MHz and the -3 dB frequency above it from an AC sweep."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path = folder / f"gain_{case}.dat"
        names, data = read_wrdata(path, "frequency", 5, rows=10)
        if names[1:] != ["vpad", "vpad", "vload", "vload"]:
            raise MeasureError(f"{path.name} columns are {' '.join(names[1:])}, "
                               f"not complex vpad and vload")
        with reading(path):
            vpad = data[:, 1] + 1j * data[:, 2]
            vload = data[:, 3] + 1j * data[:, 4]
            if np.any(np.abs(vpad) == 0):
                raise MeasureError("the pad voltage is zero")
            level, bandwidth = measure.gain_and_bandwidth(data[:, 0], vload / vpad)
        figures += [
            (f"gain_{case}_db", level),
            (f"bw_{case}_mhz", bandwidth / 1e6),
        ]
        notes.append(f"{path.name}: {level:.3f} dB at 5 MHz, -3 dB at {bandwidth / 1e6:.4g} MHz")
    return figures, notes


def main_function(folder):
    """Echo gain, fit residual and peak through the transducer model."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path, time, vpad, vload = pad_and_load(folder, "main", case)
        with reading(path):
            check_steps(path, time, time[0], time[-1])
            result = measure.echo(time, vpad, vload, TONE)
        figures += [
            (f"echo_gain_{case}_db", result["gain_db"]),
            (f"echo_residual_{case}_pct", result["residual_pct"]),
            (f"echo_peak_{case}_v", result["peak"]),
        ]
        notes.append(f"{path.name}: burst {result['start'] * 1e6:.4g} to "
                     f"{result['stop'] * 1e6:.4g} us, delay {result['delay'] * 1e9:.3g} ns, "
                     f"fitted gain {result['gain']:.4g}")
    return figures, notes


BENCHES = {
    "gain": gain,
    "thd": thd,
    "noise": noise,
    "loop": loop,
    "startup": startup,
    "vce": vce,
    "settle": settle,
    "main": main_function,
}


def main(argv=None):
    """Print the figures of one bench, one name = number per line."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        print("benches: " + ", ".join(BENCHES), file=sys.stderr)
        return 2
    bench = args[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post {bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not Path(folder).is_dir():
        print(f"post {bench}: SIGNOFF_DIR {folder} is not a folder", file=sys.stderr)
        return 1

    # Decide every figure before printing any
    try:
        figures, notes = BENCHES[bench](Path(folder))
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
