"""Bench post-processing into figures."""

import contextlib
import os
import re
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


def read_wrdata(path, scale, columns=None, rows=2, names=None):
    """Return the vector names and the data of an ngspice wrdata file.

    The file must be written after set wr_vecnames and set wr_singlescale:
    a header line of vector names, then one row per point with the scale
    first. A complex vector takes two columns, real then imaginary, both
    under its name. Lines starting with # before the header are skipped.
    When names is given, the vectors after the scale must be exactly
    those, in that order.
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
    header = lines[0]
    if header[0] != scale:
        raise MeasureError(f"{path.name} starts with '{header[0]}', not a '{scale}' header")
    if columns is not None and len(header) != columns:
        raise MeasureError(f"{path.name} has {len(header)} columns, {columns} expected")
    if names is not None and header[1:] != list(names):
        raise MeasureError(
            f"{path.name} has the columns '{' '.join(header[1:])}', "
            f"'{' '.join(names)}' expected"
        )

    # Parse the rows
    data = np.empty((len(lines) - 1, len(header)))
    for number, fields in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise MeasureError(
                f"{path.name} line {number + 2} has {len(fields)} fields, {len(header)} expected"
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
    return header, data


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


# Allow for the last time point landing just short of the planned stop
END_SLACK = 1e-9


def check_end(path, time, planned):
    """Fail if the record stops before its planned end."""
    if time[-1] < planned - END_SLACK:
        raise MeasureError(
            f"{path.name} ends at {time[-1] * 1e6:.6g} us, before its planned end "
            f"at {planned * 1e6:.6g} us"
        )


# Benches


THD_COLUMNS = ("vload", "vd", "im4", "vsdmf", "vsdm4",
               "vceq3a1", "vceq3a2", "vceq3a3", "vceq3a4")
THD_SWING = 0.5
THD_SWING_TOLERANCE = 0.05
THD_END = 36e-6


def thd(folder):
    """Distortion at 500 mVpp, with the swing and headroom of the fold and output."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path = folder / f"thd_{case}.dat"
        _, data = read_wrdata(path, "time", rows=10, names=THD_COLUMNS)
        time = data[:, 0]
        check_end(path, time, THD_END)
        with reading(path):
            amplitudes = measure.harmonics(time, data[:, 1], TONE)
            start = time[-1] - 10 * PERIOD
            check_steps(path, time, start, time[-1])
            window = {name: measure.clip(time, column, start, time[-1])[1]
                      for name, column in zip(THD_COLUMNS, data[:, 1:].T)}

            # Check the load swing
            swing = np.ptp(window["vload"])
            if abs(swing / THD_SWING - 1) > THD_SWING_TOLERANCE:
                raise MeasureError(
                    f"the load swings {swing * 1e3:.4g} mVpp over the last 10 periods, "
                    f"{THD_SWING * (1 - THD_SWING_TOLERANCE) * 1e3:.0f} to "
                    f"{THD_SWING * (1 + THD_SWING_TOLERANCE) * 1e3:.0f} mVpp needed"
                )

            units = [f"vceq3a{k}" for k in range(1, 5)]
            lowest = min(units, key=lambda name: np.min(window[name]))
            figures += [
                (f"thd_{case}_dbc", measure.thd_dbc(amplitudes)),
                (f"d_swing_{case}_vpp", np.ptp(window["vd"])),
                (f"m4_min_{case}_ma", np.min(window["im4"]) * 1e3),
                (f"mf_vsd_min_{case}_v", np.min(window["vsdmf"])),
                (f"m4_vsd_min_{case}_v", np.min(window["vsdm4"])),
                (f"q3a_vce_min_{case}_v", np.min(window[lowest])),
            ]
        notes.append(f"{path.name}: fundamental {amplitudes[0] * 1e3:.4g} mV, load "
                     f"{swing * 1e3:.4g} mVpp over {start * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                     f"least Vce on q3a{lowest[-1]}")
    return figures, notes


NOISE_POINTS_MHZ = (1, 2, 5, 10, 20, 40)


def noise_files(case, point):
    """Return the spectrum and shares file names of one range at one point."""
    if point == TONE / 1e6:
        return f"noise_{case}.dat", f"noise_shares_{case}.txt"
    return f"noise_{case}_{point}mhz.dat", f"noise_shares_{case}_{point}mhz.txt"


def noise(folder):
    """Noise figure over the band from the input-referred noise.

    The 5 MHz point is also printed under its plain name, which the
    specification's rows read.
    """
    figures, notes = [], []
    for case, resistance in (("r50", 50.0), ("r200", 200.0)):
        for point in NOISE_POINTS_MHZ:
            spectrum, shares_file = noise_files(case, point)
            path = folder / spectrum
            _, data = read_wrdata(path, "frequency", rows=1, names=["inoise_spectrum"])
            target = point * 1e6
            nearest = int(np.argmin(np.abs(data[:, 0] - target)))
            frequency, inoise = data[nearest]
            if abs(frequency / target - 1) > 1e-3:
                raise MeasureError(f"{path.name} has no point at {point} MHz")
            figure = measure.noise_figure_db(inoise, resistance)
            if target == TONE:
                figures.append((f"nf_{case}_db", figure))
            figures.append((f"nf_{case}_{point}mhz_db", figure))
            notes.append(f"{path.name}: {inoise * 1e9:.4g} nV/sqrt(Hz) at the source")

            # List the largest shares of the output noise
            path = folder / shares_file
            with reading(path):
                contributions = read_print(path)
                if "onoise_spectrum" not in contributions:
                    raise MeasureError("no onoise_spectrum line")
                total = contributions.pop("onoise_spectrum")
                generators = {name[len("onoise_"):]: value
                              for name, value in contributions.items()
                              if name.startswith("onoise_")}
                shares = measure.noise_shares(generators, total)
            notes.append(f"{path.name}: largest shares of the output noise power: " + ", ".join(
                f"{device} {100 * share:.1f}%" for device, share in shares[:NOISE_SHARES_LISTED]))
    return figures, notes


NOISE_SHARES_LISTED = 12


def read_print(path):
    """Return the name = value lines of an ngspice print as a dict."""
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name.strip():
            raise MeasureError(f"{path.name} line {number} is not name = number")
    if not values:
        raise MeasureError(f"{path.name} is empty")
    return values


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


# The signal loop's sweep must reach below the servo's crossover
LOW_BAND_START = 100.0


def distance_from_180(phase):
    """Return how far a phase in degrees lies from -180 degrees, modulo 360."""
    return np.abs(np.mod(phase, 360.0) - 180.0)


def signal_loop_case(path):
    """Return the margins of a signal loop swept from 100 Hz.

    Below the servo's crossover T may start anywhere around the circle, so
    each crossing's margin is 180 degrees plus the phase of T wrapped into
    (-360, 0], and the low band's margin is the least distance of the phase
    from -180 degrees at any point below the top crossover where |T| is
    above 1. Returns the worst crossing margin, the top crossover, the low
    band's margin, the frequency and T, and the crossings.
    """
    frequency, ratio = read_loop(path)
    with reading(path):
        if frequency[0] > LOW_BAND_START * (1 + 1e-6):
            raise MeasureError(f"the sweep starts at {frequency[0]:.6g} Hz, "
                               f"above {LOW_BAND_START:g} Hz")
        magnitude = np.log(np.abs(ratio))
        if magnitude[0] <= 0:
            raise MeasureError(f"|T| is {np.abs(ratio[0]):.4g} at the lowest frequency, "
                               "not above 1")
        if magnitude[-1] >= 0:
            raise MeasureError(f"|T| is still {np.abs(ratio[-1]):.4g} at the highest frequency")

    # Interpolate each crossing between its neighbours, in log frequency
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    logf = np.log(frequency)
    above = magnitude > 0
    crossings = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossover = np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
        at = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((float(crossover), float(180.0 - np.mod(-at, 360.0))))
    top = crossings[-1][0]

    # Take the low band's worst point
    band = above & (frequency < top)
    low_band = float(np.min(distance_from_180(phase[band])))
    worst = min(margin for _, margin in crossings)
    return worst, top, low_band, frequency, ratio, crossings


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
        margins, low_bands, case_figures = [], [], []
        for case in cases:
            path = folder / f"loop_{case}.dat"
            worst, crossover, low_band, frequency, ratio, crossings = signal_loop_case(path)
            with reading(path):
                t40 = measure.magnitude_db_at(frequency, ratio, 40e6)
            margins.append(worst)
            low_bands.append(low_band)
            case_figures += [(f"pm_{case}_deg", worst), (f"fc_{case}_mhz", crossover / 1e6),
                             (f"pm_low_band_{case}_deg", low_band), (f"t40_{case}_db", t40)]
            for frequency_at, margin in crossings:
                notes.append(f"{path.name}: crossing at {frequency_at / 1e6:.4g} MHz, "
                             f"margin {margin:.2f} deg")
        figures.append((f"pm_{group}_deg", min(margins)))
        figures.append((f"pm_low_band_{group}_deg", min(low_bands)))
        figures += case_figures

    path = folder / "loop_bias.dat"
    worst, crossover, _, _, crossings = loop_case(path)
    figures += [("pm_bias_deg", worst), ("fc_bias_khz", crossover / 1e3)]
    for frequency_at, margin in crossings:
        notes.append(f"{path.name}: crossing at {frequency_at / 1e3:.4g} kHz, "
                     f"margin {margin:.2f} deg")
    return figures, notes


EDGE_GUARD = 10e-9


def startup_file(path, with_ramp):
    """Read one startup file and settle the ramp and every PD release in it.

    Returns the columns (time, idd, vout, vddx, pdx) and the events in
    order, each a dict with kind ("ramp" or "release"), at and settle in
    seconds, and for a release the current drawn with PD fully high before it.
    """
    _, data = read_wrdata(path, "time", rows=10, names=["idd", "vout", "vddx", "pdx"])
    time, idd, vout, vddx, pdx = data.T
    events = []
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
        if with_ramp:
            if np.interp(ramp_end, time, pdx) >= high / 2:
                raise MeasureError("PD is high at the end of the supply ramp")
            settle = measure.startup_settle(time, idd, vout, ramp_end, following(ramp_end))
            events.append({"kind": "ramp", "at": ramp_end, "settle": settle})

        # Measure every release, and the current before it with PD fully high
        marks = np.append(middles, ramp_end)
        for release, start in zip(middles[~rising], starts[~rising]):
            earlier = marks[marks < release]
            if earlier.size and start - np.max(earlier) < 1e-6:
                raise MeasureError(
                    f"PD is high for only {(start - np.max(earlier)) * 1e6:.3g} us "
                    f"before the release at {release * 1e6:.4g} us"
                )
            current = measure.mean_over(time, idd, start - 1e-6, start)
            settle = measure.startup_settle(time, idd, vout, release, following(release))
            events.append({"kind": "release", "at": release, "settle": settle,
                           "current": current})
    return data.T, events


# Planned stop of each startup record and the supply ramp it holds
STARTUP_FILES = {
    "startup.dat": (70e-6, 10e-6),
    "startup_pdramp.dat": (60e-6, 10e-6),
    "startup_ramp1us.dat": (25e-6, 1e-6),
    "startup_ramp100us.dat": (125e-6, 100e-6),
}
RAMP_FIGURES = {1e-6: "ramp_settle_1us_us", 10e-6: "ramp_settle_us", 100e-6: "ramp_settle_100us_us"}


def ramp_file(path):
    """Read a startup file with PD low throughout and settle its supply ramp."""
    _, data = read_wrdata(path, "time", rows=10, names=["idd", "vout", "vddx", "pdx"])
    time, idd, vout, vddx, pdx = data.T
    with reading(path):
        supply = measure.mean_over(time, vddx, time[-1] - 1e-6, time[-1])
        if np.max(pdx) > 0.1 * supply:
            raise MeasureError("PD goes high in a record of a ramp with PD low")
        ramp_end = measure.first_reach(time, vddx, 0.999 * supply)
        settle = measure.startup_settle(time, idd, vout, ramp_end, time[-1])
    return ramp_end, settle


def pd_load_peak(path):
    """Return the largest voltage across the load from the first PD edge to the end."""
    _, data = read_wrdata(path, "time", rows=10, names=["idd", "vout", "vddx", "pdx"])
    time, _, vout, vddx, pdx = data.T
    with reading(path):
        _, starts, _ = measure.edges(time, pdx, np.max(pdx))
        after = time >= starts[0]
        load = vddx[after] - vout[after]
        peak = int(np.argmax(np.abs(load)))
    return abs(load[peak]), time[after][peak]


def startup(folder):
    """Settling after each supply ramp and after each power-down release, and the load's peak."""
    notes = []
    ramp_settles, pd_settles, pd_currents, load_peaks = {}, [], [], []
    for name, (planned, ramp) in STARTUP_FILES.items():
        path = folder / name
        _, data = read_wrdata(path, "time", rows=10, names=["idd", "vout", "vddx", "pdx"])
        check_end(path, data[:, 0], planned)
        if name in ("startup_ramp1us.dat", "startup_ramp100us.dat"):
            at, settle = ramp_file(path)
            ramp_settles[ramp] = settle
            notes.append(f"{name}: ramp ends at {at * 1e6:.4g} us, settles in "
                         f"{settle * 1e6:.4g} us")
            continue
        _, events = startup_file(path, with_ramp=name == "startup.dat")
        for event in events:
            at, settle = event["at"], event["settle"]
            if event["kind"] == "ramp":
                ramp_settles[ramp] = settle
                notes.append(f"{name}: ramp ends at {at * 1e6:.4g} us, "
                             f"settles in {settle * 1e6:.4g} us")
            else:
                pd_currents.append(event["current"])
                pd_settles.append(settle)
                notes.append(f"{name}: PD release at {at * 1e6:.4g} us, settles in "
                             f"{settle * 1e6:.4g} us, {event['current'] * 1e6:.4g} uA before it")
        peak, at = pd_load_peak(path)
        load_peaks.append(peak)
        notes.append(f"{name}: largest load voltage after the first PD edge {peak:.4g} V "
                     f"at {at * 1e6:.4g} us")

    figures = [(RAMP_FIGURES[ramp], ramp_settles[ramp] * 1e6) for ramp in sorted(RAMP_FIGURES)]
    figures += [
        ("pd_settle_us", max(pd_settles) * 1e6),
        ("wake_us", max(pd_settles) * 1e6),
        ("pd_idd_ua", max(pd_currents) * 1e6),
        ("pd_load_peak_v", max(load_peaks)),
    ]
    return figures, notes


VCE_END = 86e-6
MOS_KINDS = ("vds", "vgs", "vgd")
DEVICE = r"[A-Za-z0-9_.]+"

# Keep the two files of one run to the same time range
SAME_TIME = 1e-12


def vce_stress(path):
    """Return the time, npn names, Vce columns and tone column of vce.dat."""
    names, data = read_wrdata(path, "time", rows=2)
    if names[-1] != "tone":
        raise MeasureError(f"{path.name} ends with the column '{names[-1]}', not 'tone'")
    devices = names[1:-1]
    if not devices:
        raise MeasureError(f"{path.name} has no vce column")
    for device in devices:
        if not re.fullmatch("vce_" + DEVICE, device):
            raise MeasureError(f"{path.name} column '{device}' is not named vce_DEVICE")
    if len(set(devices)) != len(devices):
        raise MeasureError(f"{path.name} names a device twice")
    check_end(path, data[:, 0], VCE_END)
    return data[:, 0], [device[4:] for device in devices], data[:, 1:-1], data[:, -1]


def mos_stress(path):
    """Return the time and, per kind, each device's column of mos.dat."""
    names, data = read_wrdata(path, "time", rows=2)
    columns = {kind: {} for kind in MOS_KINDS}
    for column, name in enumerate(names[1:], start=1):
        match = re.fullmatch(f"({'|'.join(MOS_KINDS)})_({DEVICE})", name)
        if not match:
            raise MeasureError(
                f"{path.name} column '{name}' is not named vds_DEVICE, vgs_DEVICE or vgd_DEVICE"
            )
        kind, device = match.groups()
        if device in columns[kind]:
            raise MeasureError(f"{path.name} names {kind}_{device} twice")
        columns[kind][device] = data[:, column]
    devices = sorted(set().union(*columns.values()))
    if not devices:
        raise MeasureError(f"{path.name} has no device column")
    for device in devices:
        for kind in MOS_KINDS:
            if device not in columns[kind]:
                raise MeasureError(f"{path.name} has no {kind}_{device} column")
    check_end(path, data[:, 0], VCE_END)
    return data[:, 0], columns


def vce(folder):
    """Collector-emitter voltage of every npn and the LV MOS voltages."""
    path = folder / "vce.dat"
    time, devices, vces, tone = vce_stress(path)
    mos_path = folder / "mos.dat"
    mos_time, mos = mos_stress(mos_path)
    if abs(mos_time[0] - time[0]) > SAME_TIME or abs(mos_time[-1] - time[-1]) > SAME_TIME:
        raise MeasureError(
            f"{mos_path.name} runs from {mos_time[0] * 1e6:.6g} to {mos_time[-1] * 1e6:.6g} us "
            f"and {path.name} from {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us"
        )

    # Find the two tone windows
    _, rising = measure.crossings(time, tone, 0.5)
    if list(rising) != [True, False, True, False]:
        raise MeasureError(
            f"{path.name} tone column has {len(rising)} edges, not exactly two tone windows"
        )
    playing = tone >= 0.5

    # Take the largest Vce over the record and the least during the tones
    row, column = np.unravel_index(np.argmax(vces), vces.shape)
    figures = [("vce_max_v", vces[row, column])]
    notes = [f"{path.name}: largest on {devices[column]} at {time[row] * 1e6:.4g} us"]
    during = vces[playing]
    row, column = np.unravel_index(np.argmin(during), during.shape)
    figures.append(("vce_min_tone_v", during[row, column]))
    notes.append(f"{path.name}: least during a tone on {devices[column]} at "
                 f"{time[playing][row] * 1e6:.4g} us")

    # Take the largest magnitude of each MOS voltage
    for kind in MOS_KINDS:
        names = sorted(mos[kind])
        magnitudes = np.abs(np.column_stack([mos[kind][name] for name in names]))
        row, column = np.unravel_index(np.argmax(magnitudes), magnitudes.shape)
        figures.append((f"lv_{kind}_max_v", magnitudes[row, column]))
        notes.append(f"{mos_path.name}: largest |{kind}| on {names[column]} at "
                     f"{mos_time[row] * 1e6:.4g} us")
    return figures, notes


SETTLE_END = 66e-6
SETTLE_RANGE_EDGES = 4


def settle(folder):
    """Settling of the 5 MHz amplitude after each RANGE edge."""
    path = folder / "settle.dat"
    _, data = read_wrdata(path, "time", rows=10, names=["vload", "rangex", "pdx"])
    time, vload, rangex, pdx = data.T
    check_end(path, time, SETTLE_END)
    notes, settles = [], []
    with reading(path):
        check_steps(path, time, time[0], time[-1])

        # Find the RANGE and PD edges
        middles, starts = {}, {}
        for name, values in (("rangex", rangex), ("pdx", pdx)):
            high = np.max(values)
            if high <= 0:
                raise MeasureError(f"{name} never goes high")
            middles[name], starts[name], _ = measure.edges(time, values, high)
        if middles["rangex"].size != SETTLE_RANGE_EDGES:
            raise MeasureError(
                f"rangex has {middles['rangex'].size} edges, {SETTLE_RANGE_EDGES} expected"
            )

        # End each window where the next RANGE or PD edge starts
        bounds = np.sort(np.concatenate((starts["rangex"], starts["pdx"])))
        centres, amplitude = measure.sliding_tone(time, vload, TONE)
        for edge in middles["rangex"]:
            later = bounds[bounds > edge]
            end = later[0] if later.size else time[-1]
            settle_time, final = measure.amplitude_settle(centres, amplitude, PERIOD, edge, end)
            settles.append(settle_time)
            notes.append(f"{path.name}: edge at {edge * 1e9:.0f} ns, settles in "
                         f"{settle_time * 1e9:.1f} ns to {final * 1e3:.4g} mV")
    return [("range_settle_ns", max(settles) * 1e9)], notes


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


MAIN_END = 44e-6


def main_function(folder):
    """Echo gain, fit residual and peak through the transducer model."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path = folder / f"main_{case}.dat"
        _, data = read_wrdata(path, "time", rows=10, names=["vpad", "vload"])
        time, vpad, vload = data.T
        check_end(path, time, MAIN_END)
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


OVERLOAD_END = 42e-6
PILOT = 2e6
QUIET = 4e-6
OVERLOAD_CASES = ("r50", "r200")
OVERLOAD_LEVELS = ("low", "high")

# The high burst is sized for 1 Vpp on the pad, measured after its first 300 ns
OVERLOAD_PAD_VPP = 1.0
OVERLOAD_PAD_TOLERANCE = 0.1
OVERLOAD_PAD_SETTLE = 300e-9


def overload_file(path):
    """Read one overload file and measure its recovery and the quiet residual after it.

    Returns a dict with the columns (time, vpad, vload, burst), the burst's
    rise and fall, overload_recovery's result, quiet (the residual in Vpp)
    and pad (the pad's peak-to-peak over the burst after its first 300 ns).
    """
    _, data = read_wrdata(path, "time", rows=10, names=["vpad", "vload", "burst"])
    time, vpad, vload, burst = data.T
    check_end(path, time, OVERLOAD_END)
    with reading(path):
        # Find the burst
        edges, rising = measure.crossings(time, burst, 0.5)
        if list(rising) != [True, False]:
            raise MeasureError(
                f"the burst column has {len(edges)} edges, not exactly one burst"
            )
        rise, fall = edges
        if fall - rise <= OVERLOAD_PAD_SETTLE:
            raise MeasureError(f"the burst lasts only {(fall - rise) * 1e9:.0f} ns")
        pad = float(np.ptp(measure.clip(time, vpad, rise + OVERLOAD_PAD_SETTLE, fall)[1]))

        # Measure the recovery and the residual once the load is quiet
        result = measure.overload_recovery(time, vpad, vload, PILOT, rise, fall)
        recovered = fall + result["recovery"]
        quiet_start = time[-1] - QUIET
        if quiet_start < recovered:
            raise MeasureError(
                f"the quiet window starts at {quiet_start * 1e6:.4g} us, before the "
                f"load recovers at {recovered * 1e6:.4g} us"
            )
        quiet = measure.tone_fit_residual(time, vload, PILOT, quiet_start, time[-1])
    return {"time": time, "vpad": vpad, "vload": vload, "burst": burst,
            "rise": rise, "fall": fall, "result": result, "quiet": quiet, "pad": pad}


def overload(folder):
    """Recovery after a 5 MHz burst far above full scale at two levels, and the quiet residual."""
    figures, notes, recoveries, quiets = [], [], [], []
    for case in OVERLOAD_CASES:
        for level in OVERLOAD_LEVELS:
            path = folder / f"overload_{case}_{level}.dat"
            record = overload_file(path)
            result, quiet, pad = record["result"], record["quiet"], record["pad"]

            # Check that the high burst reached its level on the pad
            if level == "high" and abs(pad / OVERLOAD_PAD_VPP - 1) > OVERLOAD_PAD_TOLERANCE:
                raise MeasureError(
                    f"{path.name}: the pad swings {pad:.4g} Vpp during the burst, "
                    f"{OVERLOAD_PAD_VPP * (1 - OVERLOAD_PAD_TOLERANCE):.3g} to "
                    f"{OVERLOAD_PAD_VPP * (1 + OVERLOAD_PAD_TOLERANCE):.3g} Vpp needed"
                )
            recoveries.append(result["recovery"])
            quiets.append(quiet)
            figures += [
                (f"overload_recovery_{case}_{level}_us", result["recovery"] * 1e6),
                (f"overload_quiet_{case}_{level}_mvpp", quiet * 1e3),
                (f"overload_pad_{case}_{level}_vpp", pad),
            ]
            notes.append(f"{path.name}: burst {record['rise'] * 1e6:.4g} to "
                         f"{record['fall'] * 1e6:.4g} us with {pad:.3g} Vpp on the pad, idle "
                         f"level {result['level'] * 1e3:.4g} mV and pilot gain "
                         f"{20 * np.log10(abs(result['gain'])):.2f} dB, level back after "
                         f"{result['level_recovery'] * 1e6:.4g} us, gain after "
                         f"{result['gain_recovery'] * 1e6:.4g} us")
    figures += [
        ("overload_recovery_us", max(recoveries) * 1e6),
        ("overload_quiet_mvpp", max(quiets) * 1e3),
    ]
    return figures, notes


# Distortion against level, for the datasheet curve


def tone_distortion(path):
    """Return the load swing in Vpp and the THD in dBc over the last 10 periods."""
    _, data = read_wrdata(path, "time", rows=10, names=["vload"])
    time, vload = data.T
    check_end(path, time, THD_END)
    with reading(path):
        amplitudes = measure.harmonics(time, vload, TONE)
        start = time[-1] - 10 * PERIOD
        check_steps(path, time, start, time[-1])
        swing = float(np.ptp(measure.clip(time, vload, start, time[-1])[1]))
        return swing, measure.thd_dbc(amplitudes)


def thd_sweep(folder):
    """Load swing and distortion of one level of the sweep, in both ranges."""
    figures, notes = [], []
    for case in ("r50", "r200"):
        path = folder / f"thd_sweep_{case}.dat"
        swing, distortion = tone_distortion(path)
        figures += [(f"load_{case}_vpp", swing), (f"thd_{case}_dbc", distortion)]
        notes.append(f"{path.name}: {swing * 1e3:.4g} mVpp on the load, {distortion:.2f} dBc")
    return figures, notes


POWER_START = 40e-6
POWER_END = 45e-6


def power(folder):
    """Idle power and VDD current, averaged over 40 to 45 us after the ramp."""
    path = folder / "power.dat"
    _, data = read_wrdata(path, "time", names=["supply_power", "supply_current"])
    time, supply_power, supply_current = data.T
    check_end(path, time, POWER_END)
    with reading(path):
        watts = measure.mean_over(time, supply_power, POWER_START, POWER_END)
        amperes = measure.mean_over(time, supply_current, POWER_START, POWER_END)
    note = f"{path.name}: averaged over {POWER_START * 1e6:g} to {POWER_END * 1e6:g} us"
    return [("power_mw", watts * 1e3), ("idd_ma", amperes * 1e3)], [note]


IREF_COLUMNS = ("vload", "vpad", "vpin", "idd")


def iref(folder):
    """Gain at 5 MHz, IREF's pin voltage and the supply current at one reference current."""
    path = folder / "iref.dat"
    _, data = read_wrdata(path, "time", rows=10, names=IREF_COLUMNS)
    time = data[:, 0]
    check_end(path, time, THD_END)
    with reading(path):
        start = time[-1] - 10 * PERIOD
        check_steps(path, time, start, time[-1])
        load = measure.harmonics(time, data[:, 1], TONE)[0]
        pad = measure.harmonics(time, data[:, 2], TONE)[0]
        if pad <= 0 or load <= 0:
            raise MeasureError("the pad or the load carries no 5 MHz tone")
        pin = measure.mean_over(time, data[:, 3], start, time[-1])
        current = measure.mean_over(time, data[:, 4], start, time[-1])
    figures = [("iref_gain_r50_db", 20 * np.log10(load / pad)),
               ("iref_pin_v", pin), ("iref_idd_ma", current * 1e3)]
    return figures, [f"{path.name}: {load * 2e3:.4g} mVpp on the load"]


BENCHES = {
    "gain": gain,
    "thd": thd,
    "noise": noise,
    "loop": loop,
    "startup": startup,
    "vce": vce,
    "settle": settle,
    "main": main_function,
    "overload": overload,
    "thd_sweep": thd_sweep,
    "power": power,
    "iref": iref,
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
