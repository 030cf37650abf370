"""Bench measurements."""

import numpy as np

BOLTZMANN = 1.380649e-23
NOISE_TEMPERATURE = 290.0


class MeasureError(ValueError):
    """A figure that cannot be decided from the data."""


def clip(time, values, start, stop):
    """Return the samples in [start, stop], with the end points interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s"
        )
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate(([ends[0]], values[inside], [ends[1]])),
    )


def mean_over(time, values, start, stop):
    """Return the time average of values over [start, stop]."""
    t, v = clip(time, values, start, stop)
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def largest_step(time, start, stop):
    """Return the largest time step that touches [start, stop]."""
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    return float(np.max(np.diff(time[first : last + 1])))


def uniform(time, values, start, step, count):
    """Resample values onto count points from start, step apart."""
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, values)


def crossings(time, values, level):
    """Return the times where values cross level, and whether each one rises."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


def edges(time, values, high):
    """Return the edges through half of high, where each starts, and which rise.

    An edge starts at its last 10 % crossing before the middle when it
    rises, or at its last 90 % crossing when it falls.
    """
    middles, rising = crossings(time, values, high / 2)
    lows, lows_rising = crossings(time, values, 0.1 * high)
    highs, highs_rising = crossings(time, values, 0.9 * high)
    starts = []
    for middle, up in zip(middles, rising):
        if up:
            candidates = lows[(lows <= middle) & lows_rising]
        else:
            candidates = highs[(highs <= middle) & ~highs_rising]
        starts.append(candidates[-1] if candidates.size else middle)
    return middles, np.array(starts), rising


def first_reach(time, values, level):
    """Return the first time values reach level."""
    reached = np.flatnonzero(values >= level)
    if reached.size == 0:
        raise MeasureError(f"never reaches {level:.6g}")
    k = reached[0]
    if k == 0:
        raise MeasureError(f"already at {level:.6g} on the first sample")
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def band_entry(time, values, target, tolerance):
    """Return the time values enter target +- tolerance for good, or None."""
    excess = np.abs(values - target) - tolerance
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return float(time[0])
    k = outside[-1]
    if k == len(time) - 1:
        return None
    fraction = excess[k] / (excess[k] - excess[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]))


# Distortion


def harmonics(time, values, frequency, periods=10, count=9, per_period=256):
    """Return the amplitudes of harmonics 1 to count over the last whole periods.

    The record is resampled onto a uniform grid first, because the
    transient time steps are not uniform.
    """
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise MeasureError(
            f"record is {(stop - time[0]) * 1e9:.1f} ns long, "
            f"{periods} periods need {periods / frequency * 1e9:.1f} ns"
        )
    samples = periods * per_period
    _, x = uniform(time, values, start, (stop - start) / samples, samples)
    spectrum = np.fft.rfft(x) * 2 / samples
    return np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd_dbc(amplitudes):
    """Return the distortion of harmonics 2 and up relative to the fundamental."""
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    power = np.sum(np.square(amplitudes[1:])) / amplitudes[0] ** 2
    if power <= 0:
        raise MeasureError("harmonics are exactly zero")
    return float(10 * np.log10(power))


# Noise


def noise_figure_db(inoise, resistance, temperature=NOISE_TEMPERATURE):
    """Return the noise figure from the input-referred noise in V/sqrt(Hz)."""
    source = 4 * BOLTZMANN * temperature * resistance
    return float(10 * np.log10(1 + inoise**2 / source))


def noise_shares(contributions, total, tolerance=0.02):
    """Return each device's share of the output noise power, largest first.

    contributions maps ngspice's per-generator names, without the onoise_
    prefix, to V/sqrt(Hz): a device's total is listed under its element name
    (n.xdut.xq1.qnpn13g2) and its parts under that name plus a suffix, which
    are skipped. The device totals must add up to total in power.
    """
    elements = {}
    for name, value in contributions.items():
        path, element = name.rsplit(".", 1) if "." in name else ("", name)
        elements.setdefault(path, {})[element] = value
    shares = {}
    for path, group in elements.items():
        for element, value in group.items():
            if any(element.startswith(other + "_") for other in group if other != element):
                continue
            # Drop the generator's type letter from the instance path
            device = path.split(".", 1)[-1] if path else element
            shares[device] = shares.get(device, 0.0) + value**2 / total**2
    if not shares:
        raise MeasureError("no noise contribution")
    if abs(sum(shares.values()) - 1) > tolerance:
        raise MeasureError(
            f"the contributions add up to {100 * sum(shares.values()):.1f}% of the output noise"
        )
    return sorted(shares.items(), key=lambda item: -item[1])


# Gain and bandwidth


def gain_and_bandwidth(frequency, ratios, reference=5e6):
    """Return the gain in dB at reference and the upper -3 dB frequency.

    The -3 dB point is interpolated in log frequency between the first
    point above reference that lies 3 dB down and the point before it.
    """
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency)
    frequency, level = frequency[order], 20 * np.log10(np.abs(np.asarray(ratios)[order]))
    matches = np.flatnonzero(np.isclose(frequency, reference))
    if len(matches) != 1:
        raise MeasureError(f"no point at {reference:.6g} Hz")
    first = matches[0]
    gain = float(level[first])
    edge = gain - 3
    below = np.flatnonzero(level[first:] < edge)
    if len(below) == 0:
        raise MeasureError(
            f"the gain stays within 3 dB up to the highest point, {frequency[-1]:.6g} Hz"
        )
    k = first + below[0]
    fraction = (level[k - 1] - edge) / (level[k - 1] - level[k])
    logf = np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))
    return gain, float(np.exp(logf))


# Loop stability


def return_ratio(v1, i1, v2, i2):
    """Return the return ratio T from the two runs of the loop probe.

    The loop is broken at node x by the probe of Tian et al. ("Striving
    for small-signal stability", IEEE Circuits and Devices Magazine,
    2001)::

        vt x y dc 0 ac 1
        it 0 x dc 0 ac 0

    The voltage source has its + terminal on x, the node the current
    source feeds, and y is the other side of the break. Run 1 is the AC
    analysis with vt at ac 1 and it at ac 0, run 2 the one with vt at
    ac 0 and it at ac 1. In run n, vn is v(x) and in is i(vt), the
    current entering vt at x (the ngspice sign). Then::

        W = 2 (i1 v2 - v1 i2) + v1 + i2
        T = W / (1 - W)

    T is positive at low frequency for negative feedback, and 1 + T is
    zero at the closed-loop poles. With Y the admittance matrix of the
    rest of the circuit at the ports y and x, T = (Yxy + Yyx) / (Yxx + Yyy),
    so the result does not depend on the side of the break x is placed on.
    """
    w = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    return w / (1 - w)


# Phase at the lowest frequency that still reads as negative feedback
LAG_LIMIT = -170.0
LEAD_LIMIT = 45.0


def phase_margins(frequency, ratio):
    """Return (crossover, margin in degrees) at every unity crossing of |T|.

    The margin is 180 degrees plus the phase of T, unwrapped from its
    value at the lowest frequency, so a loop with one pole has 90. The
    sweep may start above the dominant pole, and above poles of a slower
    loop nested in this one, so the phase there may lag by up to 170
    degrees. Within 10 degrees of 180 it cannot be told from positive
    feedback, and it is refused.
    """
    magnitude = np.log(np.abs(ratio))
    if magnitude[0] <= 0:
        raise MeasureError(
            f"|T| is {np.abs(ratio[0]):.4g} at the lowest frequency, not above 1"
        )
    start = np.degrees(np.angle(ratio[0]))
    if not LAG_LIMIT < start <= LEAD_LIMIT:
        raise MeasureError(
            f"T is not negative feedback at the lowest frequency ({start:.0f} deg)"
        )
    if magnitude[-1] >= 0:
        raise MeasureError(
            f"|T| is still {np.abs(ratio[-1]):.4g} at the highest frequency"
        )
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    logf = np.log(frequency)
    above = magnitude > 0
    result = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        crossover = np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        result.append((float(crossover), float(margin)))
    return result


def magnitude_db_at(frequency, ratio, target):
    """Return |T| in dB at target, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.6g} Hz is outside the sweep")
    level = 20 * np.log10(np.abs(ratio))
    return float(np.interp(np.log(target), np.log(frequency), level))


# Settling


def startup_settle(time, idd, vout, event, end, average=1e-6, idd_band=0.01,
                   vout_band=5e-3, shortest=2e-6):
    """Return the settling time after event, with the finals before end.

    Final values are the means over the last average seconds before end.
    The supply current must be positive (drawn from the supply).
    """
    if end - event < shortest:
        raise MeasureError(
            f"only {(end - event) * 1e6:.3g} us after the event at "
            f"{event * 1e6:.4g} us, {shortest * 1e6:.3g} us needed"
        )
    idd_final = mean_over(time, idd, end - average, end)
    vout_final = mean_over(time, vout, end - average, end)
    if idd_final <= 0:
        raise MeasureError(
            f"final supply current {idd_final:.4g} A is not positive "
            f"after the event at {event * 1e6:.4g} us"
        )
    entries = [
        band_entry(*clip(time, idd, event, end), idd_final, idd_band * idd_final),
        band_entry(*clip(time, vout, event, end), vout_final, vout_band),
    ]
    if None in entries or max(entries) > end - average:
        raise MeasureError(f"never settles after the event at {event * 1e6:.4g} us")
    return max(entries) - event


def sliding_tone(time, values, frequency, per_period=100):
    """Return window centres and the fundamental amplitude over one period."""
    step = 1 / (frequency * per_period)
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    if count <= per_period:
        raise MeasureError("record is shorter than one period")
    grid, x = uniform(time, values, time[0], step, count)

    # Sum the rotated samples with a running total, one window per sample
    total = np.concatenate(([0], np.cumsum(x * np.exp(-2j * np.pi * frequency * grid))))
    amplitude = 2 * np.abs(total[per_period:] - total[:-per_period]) / per_period
    centres = grid[: count - per_period + 1] + (per_period - 1) * step / 2
    return centres, amplitude


def amplitude_settle(centres, amplitude, period, event, end, band=0.01, average=4):
    """Return the settling time of the amplitude after event, before end.

    Only windows that end before end are used, and the final value is
    their mean over the last average periods.
    """
    if end - event < (average + 1) * period:
        raise MeasureError(
            f"only {(end - event) * 1e9:.0f} ns after the edge at "
            f"{event * 1e9:.0f} ns, {(average + 1) * period * 1e9:.0f} ns needed"
        )
    last = end - period / 2
    used = (centres >= event) & (centres <= last)
    final = float(np.mean(amplitude[used & (centres >= last - (average - 1) * period)]))
    if final <= 0:
        raise MeasureError(f"no tone after the edge at {event * 1e9:.0f} ns")
    entry = band_entry(centres[used], amplitude[used], final, band * final)
    if entry is None or entry > last - (average - 1) * period:
        raise MeasureError(f"amplitude never settles after the edge at {event * 1e9:.0f} ns")
    return entry - event, final


# Echo


def echo(time, pad, load, frequency, threshold=0.1, per_period=200):
    """Return the echo gain, fit residual and load peak of a tone burst.

    Returns a dict with gain_db, residual_pct, peak (V), delay (s), gain
    (the fitted scale), start and stop (the burst window, s).
    """
    period = 1 / frequency
    step = period / per_period

    # Find the burst from the pad envelope
    centres, envelope = sliding_tone(time, pad, frequency, per_period)
    peak_envelope = np.max(envelope)
    if peak_envelope <= 0:
        raise MeasureError("no burst on the pad")
    loud = np.flatnonzero(envelope >= threshold * peak_envelope)
    start, stop = centres[loud[0]], centres[loud[-1]]
    if stop - start < period:
        raise MeasureError("burst is shorter than one period")
    if loud[-1] == len(centres) - 1 or centres[loud[-1] + 1] > time[-1] - period:
        raise MeasureError("the burst on the pad has not ended a period before the record's end")
    quiet = start - period
    if quiet - time[0] < period:
        raise MeasureError("no quiet part before the burst")

    # Remove the DC of the quiet part
    pad_ac = pad - mean_over(time, pad, time[0], quiet)
    load_ac = load - mean_over(time, load, time[0], quiet)

    # Compare the tones over the burst
    count = int(np.floor((time[-1] - time[0]) / step)) + 1
    grid, pad_grid = uniform(time, pad_ac, time[0], step, count)
    _, load_grid = uniform(time, load_ac, time[0], step, count)
    burst = (grid >= start) & (grid <= stop)
    rotation = np.exp(-2j * np.pi * frequency * grid[burst])
    pad_tone = np.abs(np.sum(pad_grid[burst] * rotation))
    load_tone = np.abs(np.sum(load_grid[burst] * rotation))
    if load_tone <= 0:
        raise MeasureError("no tone on the load")

    # Find the delay from the cross-correlation peak
    size = 2 ** int(np.ceil(np.log2(2 * count)))
    correlation = np.abs(np.fft.irfft(
        np.fft.rfft(load_grid, size) * np.conj(np.fft.rfft(pad_grid, size)), size
    ))
    k = int(np.argmax(correlation))
    before, at, after = correlation[k - 1], correlation[k], correlation[(k + 1) % size]
    curvature = before - 2 * at + after
    offset = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    lag = k if k < size // 2 else k - size
    delay = (lag + offset) * step

    # Fit a scaled, delayed copy of the pad
    valid = (grid - delay >= grid[0]) & (grid - delay <= grid[-1])
    shifted = np.interp(grid[valid] - delay, grid, pad_grid)
    basis = np.column_stack((shifted, np.ones_like(shifted)))
    coefficients, *_ = np.linalg.lstsq(basis, load_grid[valid], rcond=None)
    residual = load_grid[valid] - basis @ coefficients
    reference = load_grid[valid]
    return {
        "gain_db": float(20 * np.log10(load_tone / pad_tone)),
        "residual_pct": float(100 * np.sqrt(np.mean(residual**2) / np.mean(reference**2))),
        "peak": float(np.max(np.abs(load_ac))),
        "delay": float(delay),
        "gain": float(coefficients[0]),
        "start": float(start),
        "stop": float(stop),
    }


# Overload


def tone_bin(time, values, frequency, start, stop, step=1e-9):
    """Return the complex amplitude of one tone over [start, stop] by a single-bin DFT.

    The window must hold whole periods of the tone.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} to {time[-1]:.6g} s"
        )
    count = max(int(round((stop - start) / step)), 1)
    grid, samples = uniform(time, values, start, (stop - start) / count, count)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))


def sliding_windows(time, values, frequency, start, window, stride, per_stride=50):
    """Return the ends, means and tone bins of windows from start, stride apart.

    Only windows that end inside the record are returned.
    """
    step = stride / per_stride
    per_window = int(round(window / step))
    count = int(np.floor((time[-1] - start) / step * (1 + 1e-12))) + 1
    if start < time[0] or count <= per_window:
        raise MeasureError(f"no {window * 1e6:.3g} us window fits after {start * 1e6:.6g} us")
    grid, x = uniform(time, values, start, step, count)

    # Sum each window from running totals
    totals = np.concatenate(([0], np.cumsum(x)))
    rotated = np.concatenate(([0], np.cumsum(x * np.exp(-2j * np.pi * frequency * grid))))
    first = np.arange(0, count - per_window, per_stride)
    means = (totals[first + per_window] - totals[first]) / per_window
    bins = 2 * (rotated[first + per_window] - rotated[first]) / per_window
    return grid[first] + per_window * step, means, bins


def settled_from(inside):
    """Return the index from which every entry is true, or None if the last is false."""
    outside = np.flatnonzero(~np.asarray(inside))
    if outside.size == 0:
        return 0
    if outside[-1] == len(inside) - 1:
        return None
    return int(outside[-1] + 1)


def overload_recovery(time, pad, load, pilot, rise, fall, idle=6e-6, window=1e-6,
                      stride=50e-9, level_band=0.01, gain_band_db=0.1):
    """Return the recovery of the load level and pilot gain after an overload burst.

    The idle level and pilot gain are taken over the idle seconds before
    rise. From fall on, windows of window seconds are stepped by stride,
    and the load has recovered at the end of the first window from which
    every later window holds its mean within level_band of the idle level
    (relative to its magnitude) and its pilot gain within gain_band_db of
    the idle gain. Returns a dict with level and gain (the idle values),
    level_recovery, gain_recovery and recovery (s after fall), and the
    windows' ends, means and gain deviations in dB (ends, means, deviation_db).
    """
    level = mean_over(time, load, rise - idle, rise)
    bins = {}
    for name, values in (("pad", pad), ("load", load)):
        bins[name] = tone_bin(time, values, pilot, rise - idle, rise)
        largest = np.max(np.abs(clip(time, values, rise - idle, rise)[1]))
        if abs(bins[name]) <= 1e-6 * largest:
            raise MeasureError(f"no pilot on the {name} before the burst")
    pad_idle = bins["pad"]
    gain = bins["load"] / pad_idle

    # Compare every window after the burst with the idle values
    ends, means, load_bins = sliding_windows(time, load, pilot, fall, window, stride)
    _, _, pad_bins = sliding_windows(time, pad, pilot, fall, window, stride)
    if np.any(np.abs(pad_bins) <= 1e-3 * abs(pad_idle)):
        raise MeasureError("the pilot is missing from the pad after the burst")
    deviation_db = 20 * np.log10(np.abs(load_bins / pad_bins) / abs(gain))
    result = {"level": level, "gain": gain, "ends": ends, "means": means,
              "deviation_db": deviation_db}
    for name, inside in (("level", np.abs(means - level) <= level_band * abs(level)),
                         ("gain", np.abs(deviation_db) <= gain_band_db)):
        first = settled_from(inside)
        if first is None:
            raise MeasureError(
                f"the load {name} has not recovered by {ends[-1] * 1e6:.4g} us, "
                f"the end of the last window"
            )
        result[f"{name}_recovery"] = float(ends[first] - fall)
    result["recovery"] = max(result["level_recovery"], result["gain_recovery"])
    return result


def tone_fit_residual(time, values, frequency, start, stop, step=0.25e-9):
    """Return the peak-to-peak of values less a fitted constant and tone over [start, stop].

    The fit is made on a uniform grid, so that the dense stretches of the
    record do not weigh more, and the residual is taken on the record's
    own samples.
    """
    samples_time, samples = clip(time, values, start, stop)
    count = int(round((stop - start) / step))
    grid, uniform_values = uniform(time, values, start, (stop - start) / count, count + 1)

    def basis(t):
        phase = 2 * np.pi * frequency * (t - start)
        return np.column_stack((np.ones_like(t), np.cos(phase), np.sin(phase)))

    coefficients, *_ = np.linalg.lstsq(basis(grid), uniform_values, rcond=None)
    return float(np.ptp(samples - basis(samples_time) @ coefficients))
