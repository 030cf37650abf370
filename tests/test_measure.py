"""Measurement arithmetic tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kotar import measure  # noqa: E402
from kotar.measure import MeasureError  # noqa: E402

TONE = 5e6
OMEGA = 2 * np.pi * TONE


def ragged_grid(stop, smallest, largest, seed=1):
    """Return a time grid from 0 to stop with random steps, like a transient."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2.2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# Gain and bandwidth


def one_pole(pole, gain, points_per_decade=40, stop=1e9):
    """Return an AC sweep from 5 MHz and a one-pole response on it."""
    count = int(round(np.log10(stop / 5e6) * points_per_decade)) + 1
    frequency = 5e6 * 10 ** (np.arange(count) / points_per_decade)
    return frequency, gain / (1 + 1j * frequency / pole)


def test_gain_and_bandwidth_of_one_pole():
    frequency, ratio = one_pole(50e6, 10.0)
    level, bandwidth = measure.gain_and_bandwidth(frequency, ratio)
    print(f"gain {level:.4f} dB, bandwidth {bandwidth / 1e6:.3f} MHz")
    assert level == pytest.approx(20 - 10 * np.log10(1.01), abs=1e-9)
    # 3 dB below the 5 MHz level, where 1 + (f / pole)^2 = 10^0.3 (1 + 0.01)
    assert bandwidth == pytest.approx(50e6 * np.sqrt(10**0.3 * 1.01 - 1), rel=1e-3)


@pytest.mark.parametrize("pole", [30e6, 70e6])
def test_bandwidth_follows_the_pole_both_ways(pole):
    frequency, ratio = one_pole(pole, 10.0)
    _, bandwidth = measure.gain_and_bandwidth(frequency[::-1], ratio[::-1])
    expected = np.sqrt(10**0.3 * (1 + (5e6 / pole) ** 2) - 1) * pole
    print(f"pole {pole / 1e6:g} MHz: bandwidth {bandwidth / 1e6:.3f} MHz")
    assert bandwidth == pytest.approx(expected, rel=1e-3)


def test_bandwidth_is_interpolated_in_log_frequency():
    # 20 dB to 10 MHz, then 10 dB at 100 MHz: 17 dB lies 0.3 decade above 10 MHz,
    # where a straight line in frequency would give 37 MHz.
    frequency = np.array([5e6, 10e6, 100e6])
    ratio = 10 ** (np.array([20.0, 20.0, 10.0]) / 20)
    level, bandwidth = measure.gain_and_bandwidth(frequency, ratio)
    print(f"gain {level:.3f} dB, bandwidth {bandwidth / 1e6:.3f} MHz")
    assert level == pytest.approx(20.0)
    assert bandwidth == pytest.approx(10 ** 7.3, rel=1e-9)


def test_gain_and_bandwidth_fail_when_undecided():
    frequency, ratio = one_pole(1e9, 10.0, stop=100e6)
    with pytest.raises(MeasureError, match="within 3 dB"):
        measure.gain_and_bandwidth(frequency, ratio)
    with pytest.raises(MeasureError, match="no point"):
        measure.gain_and_bandwidth(frequency[1:], ratio[1:])


# Distortion


def test_thd_of_known_harmonics():
    time = ragged_grid(2.4e-6, 0.2e-9, 1e-9)
    signal = 0.7 + 0.25 * (np.sin(OMEGA * time + 0.3)
                           + 0.01 * np.sin(2 * OMEGA * time + 1.1)
                           + 0.005 * np.cos(3 * OMEGA * time - 0.4))
    amplitudes = measure.harmonics(time, signal, TONE)
    thd = measure.thd_dbc(amplitudes)
    expected = 10 * np.log10(0.01**2 + 0.005**2)
    print(f"thd {thd:.4f} dBc, expected {expected:.4f}")
    assert amplitudes[0] == pytest.approx(0.25, rel=1e-4)
    assert amplitudes[1] == pytest.approx(0.0025, rel=1e-3)
    assert amplitudes[2] == pytest.approx(0.00125, rel=1e-3)
    assert thd == pytest.approx(expected, abs=0.01)


def test_thd_uses_the_last_periods():
    time = ragged_grid(3e-6, 0.2e-9, 1e-9)
    distorted = 0.1 * np.sin(2 * OMEGA * time) * (time < 0.9e-6)
    signal = np.sin(OMEGA * time) + distorted + 0.001 * np.sin(4 * OMEGA * time)
    thd = measure.thd_dbc(measure.harmonics(time, signal, TONE))
    print(f"thd after an early distorted stretch {thd:.3f} dBc")
    assert thd == pytest.approx(-60, abs=0.01)


@pytest.mark.parametrize("order", [2, 9])
def test_thd_of_a_single_harmonic(order):
    time = ragged_grid(2.4e-6, 0.1e-9, 0.5e-9, seed=order)
    signal = 0.9 + 0.25 * (np.sin(OMEGA * time) + 0.003 * np.sin(order * OMEGA * time + 0.7))
    amplitudes = measure.harmonics(time, signal, TONE)
    thd = measure.thd_dbc(amplitudes)
    print(f"harmonic {order} alone: thd {thd:.3f} dBc")
    assert np.argmax(amplitudes[1:]) + 2 == order
    assert thd == pytest.approx(20 * np.log10(0.003), abs=0.05)


def test_thd_fails_on_a_short_record():
    time = ragged_grid(1.5e-6, 0.2e-9, 1e-9)
    with pytest.raises(MeasureError, match="periods"):
        measure.harmonics(time, np.sin(OMEGA * time), TONE)


# Noise


def test_noise_figure_of_known_noise():
    source = 4 * 1.380649e-23 * 290 * 50
    inoise = np.sqrt(source * (10**0.3 - 1))
    nf50 = measure.noise_figure_db(inoise, 50)
    nf200 = measure.noise_figure_db(inoise, 200)
    print(f"nf {nf50:.4f} dB at 50 ohm, {nf200:.4f} dB at 200 ohm")
    assert nf50 == pytest.approx(3.0, abs=1e-9)
    assert nf200 == pytest.approx(10 * np.log10(1 + (10**0.3 - 1) / 4), abs=1e-9)


# Loop stability


def probe_runs(y):
    """Return v1, i1, v2, i2 of the probe for ports (y, x) with admittances y."""
    (yyy, yyx), (yxy, yxx) = y
    total = yyy + yyx + yxy + yxx
    determinant = yyy * yxx - yyx * yxy
    return (yyy + yxy) / total, -determinant / total, 1 / total, (yyy + yyx) / total


def test_return_ratio_of_a_two_port_either_way_round():
    rng = np.random.default_rng(7)
    y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    expected = (y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1])
    forward = measure.return_ratio(*probe_runs(y))
    backward = measure.return_ratio(*probe_runs(y[::-1, ::-1]))
    print(f"T {forward:.6f} and {backward:.6f}, expected {expected:.6f}")
    assert forward == pytest.approx(expected, rel=1e-12)
    assert backward == pytest.approx(expected, rel=1e-12)


def test_return_ratio_of_a_transconductor():
    # gm drives y from x, loaded by both sides
    gm, gy, gx = 0.1, 1e-3, 2e-3
    y = np.array([[gy, gm], [0, gx]])
    ratio = measure.return_ratio(*probe_runs(y))
    print(f"T {ratio.real:.4f}, expected {gm / (gx + gy):.4f}")
    assert ratio == pytest.approx(gm / (gx + gy), rel=1e-12)


def test_phase_margin_of_one_pole_is_90():
    frequency = np.logspace(0, 9, 181)
    ratio = 1e4 / (1 + 1j * frequency / 100)
    crossings = measure.phase_margins(frequency, ratio)
    print(f"one pole {crossings}")
    assert len(crossings) == 1
    assert crossings[0][0] == pytest.approx(1e6, rel=1e-3)
    assert crossings[0][1] == pytest.approx(90.0, abs=0.05)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(3, 9, 241)
    ratio = 100 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 5e6))
    (crossover, margin), = measure.phase_margins(frequency, ratio)
    print(f"two poles {margin:.3f} deg at {crossover / 1e6:.4f} MHz")
    assert crossover == pytest.approx(6.2476e6, rel=2e-3)
    assert margin == pytest.approx(39.588, abs=0.1)
    assert measure.magnitude_db_at(frequency, ratio, 40e6) == pytest.approx(-30.170, abs=0.01)


@pytest.mark.parametrize("start, lag, worst", [(-30, -120, 2), (-80, 70, 0)])
def test_phase_margin_takes_every_crossing(start, lag, worst):
    # |T| crosses 1 three times, with the phase lag growing or shrinking
    frequency = np.logspace(0, 6, 601)
    decade = np.log10(frequency)
    level = np.interp(decade, [0, 2, 3, 4, 6], [2, -0.5, 0.5, -0.5, -2])
    phase = np.radians(np.interp(decade, [0, 6], [start, start + lag]))
    ratio = 10**level * np.exp(1j * phase)
    crossings = measure.phase_margins(frequency, ratio)
    margins = [margin for _, margin in crossings]
    print(f"margins {np.round(margins, 2)}")
    assert len(crossings) == 3
    assert np.argmin(margins) == worst
    for crossover, margin in crossings:
        assert margin == pytest.approx(180 + start + lag * np.log10(crossover) / 6, abs=0.05)


def test_phase_margin_of_sweep_above_dominant_pole():
    # Integrator with a second pole at 10 MHz: crossover 1 MHz, margin 84.3
    frequency = np.logspace(4, 9, 501)
    ratio = 1e6 / (1j * frequency) / (1 + 1j * frequency / 1e7)
    crossover, margin = measure.phase_margins(frequency, ratio)[0]
    print(f"crossover {crossover:.4g} Hz, margin {margin:.2f} deg")
    assert crossover == pytest.approx(0.995e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.0995)), abs=0.1)


def test_phase_margin_of_sweep_above_a_nested_loop():
    # Two integrators and a zero at 3.3 MHz: T lags by 163 deg at the
    # sweep's start and crosses over at 30 MHz with 82 deg.
    zero, pole, crossover = 3.3e6, 1e9, 30e6
    corner = crossover * ((1 + (crossover / pole) ** 2) / (1 + (crossover / zero) ** 2)) ** 0.25
    frequency = np.logspace(6, np.log10(3e9), 140)
    ratio = (1 + 1j * frequency / zero) / (1j * frequency / corner) ** 2 / (1 + 1j * frequency / pole)
    start = np.degrees(np.angle(ratio[0]))
    (found, margin), = measure.phase_margins(frequency, ratio)
    expected = np.degrees(np.arctan(crossover / zero) - np.arctan(crossover / pole))
    print(f"start {start:.1f} deg, crossover {found / 1e6:.3f} MHz, margin {margin:.2f} deg, "
          f"expected {expected:.2f}")
    assert start == pytest.approx(-163.2, abs=0.1)
    assert found == pytest.approx(crossover, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("ratio, message", [
    (lambda f: 0.5 / (1 + 1j * f / 100), "lowest"),
    (lambda f: 1e4 / (1 + 1j * f / 1e6), "highest"),
    (lambda f: -1e3 / (1 + 1j * f / 100), "negative feedback"),
    (lambda f: -1e3 * np.exp(1j * np.radians(5)) / (1 + 1j * f / 1e3), "negative feedback"),
    (lambda f: -1e3 * np.exp(-1j * np.radians(60)) / (1 + 1j * f / 1e3), "negative feedback"),
    (lambda f: 1e3 * np.exp(-1j * np.radians(175)) / (1 + 1j * f / 1e3), "negative feedback"),
])
def test_phase_margin_fails_when_undecided(ratio, message):
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match=message):
        measure.phase_margins(frequency, ratio(frequency))


# Settling


@pytest.mark.parametrize("idd_tau, vout_tau", [(1e-6, 0.5e-6), (0.3e-6, 2e-6)])
def test_startup_settle_of_known_exponentials(idd_tau, vout_tau):
    event, end = 5e-6, 40e-6
    time = ragged_grid(end, 1e-9, 20e-9, seed=3)
    after = np.maximum(time - event, 0)
    idd = np.where(time < event, 0, 2e-3 * (1 + 0.5 * np.exp(-after / idd_tau)))
    vout = np.where(time < event, 0, 1.0 + 0.1 * np.exp(-after / vout_tau))
    settle = measure.startup_settle(time, idd, vout, event, end)
    expected = max(idd_tau * np.log(50), vout_tau * np.log(20))
    print(f"settles in {settle * 1e6:.4f} us, expected {expected * 1e6:.4f}")
    assert settle == pytest.approx(expected, abs=2e-9)


def test_startup_settle_fails_without_settling_or_time():
    time = ragged_grid(10e-6, 1e-9, 20e-9)
    vout = np.full_like(time, 1.0)
    drifting = 1e-3 * (1 + 0.5 * time / 10e-6)
    with pytest.raises(MeasureError, match="never settles"):
        measure.startup_settle(time, drifting, vout, 1e-6, 10e-6)
    with pytest.raises(MeasureError, match="needed"):
        measure.startup_settle(time, np.full_like(time, 1e-3), vout, 8.5e-6, 10e-6)
    with pytest.raises(MeasureError, match="not positive"):
        measure.startup_settle(time, np.full_like(time, -1e-3), vout, 1e-6, 10e-6)


def test_amplitude_settle_of_a_known_exponential():
    edge, end, tau = 1e-6, 6e-6, 400e-9
    time = ragged_grid(end, 0.2e-9, 1e-9, seed=5)
    amplitude = np.where(time < edge, 0.25,
                         0.3 - 0.05 * np.exp(-np.maximum(time - edge, 0) / tau))
    vload = 0.6 + amplitude * np.sin(OMEGA * time)
    centres, envelope = measure.sliding_tone(time, vload, TONE)
    settle, final = measure.amplitude_settle(centres, envelope, 1 / TONE, edge, end)

    # Allow for the window averaging the exponential, and for the ripple at
    # twice the tone, which can move the last band exit by 1 / (2 omega)
    half = 0.5 / TONE / tau
    expected = tau * np.log(0.05 * np.sinh(half) / half / 0.003)
    print(f"settles in {settle * 1e9:.2f} ns, expected {expected * 1e9:.2f}")
    assert np.max(np.diff(centres)) <= 10e-9
    assert final == pytest.approx(0.3, rel=1e-4)
    assert settle == pytest.approx(expected, abs=1 / (2 * OMEGA) + 1e-9)


def test_amplitude_settle_fails_without_settling():
    time = ragged_grid(3e-6, 0.2e-9, 1e-9)
    vload = (0.2 + 0.1 * time / 3e-6) * np.sin(OMEGA * time)
    centres, envelope = measure.sliding_tone(time, vload, TONE)
    with pytest.raises(MeasureError, match="never settles"):
        measure.amplitude_settle(centres, envelope, 1 / TONE, 0.5e-6, 3e-6)


# Echo


def burst(time, start=3e-6):
    """Return a 5 MHz burst of four cycles with a ringing tail."""
    after = time - start
    rise = np.clip(after / 0.4e-6, 0, 1)
    tail = np.exp(-np.maximum(after - 0.8e-6, 0) / 0.5e-6)
    return np.where(after > 0, np.sin(OMEGA * after) * rise * tail, 0)


@pytest.mark.parametrize("gain", [-10.0, 7.0])
def test_echo_of_a_delayed_copy(gain):
    time = ragged_grid(8e-6, 0.2e-9, 1e-9, seed=11)
    delay = 7.3e-9
    vpad = 0.9 + 0.02 * burst(time)
    vload = 1.25 + gain * 0.02 * burst(time - delay)
    result = measure.echo(time, vpad, vload, TONE)
    print(f"gain {result['gain_db']:.4f} dB, residual {result['residual_pct']:.4f} %, "
          f"delay {result['delay'] * 1e9:.3f} ns")
    assert result["gain_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.02)
    assert result["gain"] == pytest.approx(gain, rel=2e-3)
    assert result["delay"] == pytest.approx(delay, abs=0.1e-9)
    assert result["residual_pct"] < 0.1
    assert result["peak"] == pytest.approx(abs(gain) * 0.02 * np.max(np.abs(burst(time))), rel=1e-3)


def test_echo_residual_shows_distortion():
    time = ragged_grid(8e-6, 0.2e-9, 1e-9, seed=12)
    vpad = 0.9 + 0.02 * burst(time)
    clipped = np.clip(0.2 * burst(time - 5e-9), -0.15, 0.15)
    result = measure.echo(time, vpad, 1.25 + clipped, TONE)
    print(f"clipped residual {result['residual_pct']:.2f} %")
    assert result["residual_pct"] > 3


def test_echo_residual_of_a_known_tone():
    time = ragged_grid(8e-6, 0.2e-9, 1e-9, seed=13)
    grid = np.arange(0, 8e-6, 1e-9)
    hum = 4e-3
    vpad = 0.9 + 0.02 * burst(time)
    vload = 1.25 + 0.2 * burst(time - 5e-9) + hum * np.sin(2 * np.pi * 13e6 * time)
    result = measure.echo(time, vpad, vload, TONE)
    expected = 100 * np.sqrt(hum**2 / 2 / (np.mean((0.2 * burst(grid - 5e-9)) ** 2) + hum**2 / 2))
    print(f"residual {result['residual_pct']:.4f} %, expected {expected:.4f}")
    assert result["residual_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("tail, ends", [(1.2, False), (1.6, True)])
def test_echo_needs_the_burst_to_end_a_period_early(tail, ends):
    # The envelope of a square-cut burst falls under 10 % 0.4 periods after the cut
    period = 1 / TONE
    cut = 4e-6
    time = ragged_grid(cut + tail * period, 0.2e-9, 1e-9, seed=14)
    vpad = 0.9 + 0.02 * np.sin(OMEGA * (time - 3e-6)) * ((time > 3e-6) & (time < cut))
    vload = 1.25 + 10 * (vpad - 0.9)
    print(f"record ends {tail} periods after the cut")
    if ends:
        assert measure.echo(time, vpad, vload, TONE)["gain_db"] == pytest.approx(20, abs=0.05)
    else:
        with pytest.raises(MeasureError, match="has not ended"):
            measure.echo(time, vpad, vload, TONE)


def test_echo_fails_without_a_quiet_start():
    time = ragged_grid(8e-6, 0.2e-9, 1e-9)
    vpad = 0.02 * burst(time, start=0.1e-6)
    with pytest.raises(MeasureError, match="quiet"):
        measure.echo(time, vpad, 10 * vpad, TONE)


# Overload


PILOT = 2e6


def test_tone_bin_and_windows_of_a_known_signal():
    time = ragged_grid(5e-6, 0.5e-9, 2e-9, seed=15)
    values = 0.3 + 0.02 * np.cos(2 * np.pi * PILOT * time - 0.4) + 0.01 * np.sin(OMEGA * time)
    amplitude = measure.tone_bin(time, values, PILOT, 1e-6, 2e-6)
    print(f"bin {amplitude:.5f}")
    assert amplitude == pytest.approx(0.02 * np.exp(-0.4j), abs=2e-6)
    ends, means, bins = measure.sliding_windows(time, values, PILOT, 1e-6, 1e-6, 50e-9)
    assert ends[0] == pytest.approx(2e-6) and ends[-1] == pytest.approx(5e-6)
    assert len(ends) == 61
    assert np.max(np.abs(means - 0.3)) < 1e-6
    assert np.max(np.abs(bins - 0.02 * np.exp(-0.4j))) < 2e-6
    with pytest.raises(MeasureError, match="outside"):
        measure.tone_bin(time, values, PILOT, 4.5e-6, 5.5e-6)
    with pytest.raises(MeasureError, match="no 1 us window"):
        measure.sliding_windows(time, values, PILOT, 4.5e-6, 1e-6, 50e-9)


@pytest.mark.parametrize("inside, expected", [
    ([True, True, True], 0),
    ([False, True, False, True, True], 3),
    ([True, False, False, True], 3),
    ([True, True, False], None),
])
def test_settled_from(inside, expected):
    assert measure.settled_from(np.array(inside)) == expected


def overload_record(level, gain=lambda after: 1.0, seed=16):
    """Return a record from 20 to 50 us with a burst from 30 to 32 us.

    level and gain give the load's offset and the pilot's relative gain
    after the burst, as functions of the time since its end.
    """
    time = np.union1d(ragged_grid(30e-6, 0.5e-9, 2e-9, seed=seed) + 20e-6, [30e-6, 32e-6])
    after = np.maximum(time - 32e-6, 0)
    burst_on = (time > 30e-6) & (time < 32e-6)
    pilot = 20e-3 * np.sin(2 * np.pi * PILOT * time)
    pad = 0.84 + pilot + 0.4 * np.sin(OMEGA * time) * burst_on
    load = 0.5 + 8 * pilot * np.where(time > 32e-6, gain(after), 1) + np.where(
        time > 32e-6, level(after), 0) + 0.3 * burst_on
    return time, pad, load


def test_overload_recovery_waits_for_a_late_excursion():
    # In band at once, then a 60 mV step at 2 us that decays with 1 us
    def level(after):
        return np.where(after >= 2e-6, 0.06 * np.exp(-np.maximum(after - 2e-6, 0) / 1e-6), 0)

    time, pad, load = overload_record(level)
    result = measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    start = 2e-6 + 1e-6 * np.log(0.06 * (1 - np.exp(-1)) / 0.005)
    expected = np.ceil(start / 50e-9) * 50e-9 + 1e-6
    print(f"level back after {result['level_recovery'] * 1e6:.3f} us, "
          f"expected {expected * 1e6:.3f}")
    assert result["level"] == pytest.approx(0.5, abs=1e-6)
    assert abs(result["gain"]) == pytest.approx(8, rel=1e-4)
    assert result["level_recovery"] == pytest.approx(expected, abs=1e-9)
    assert result["recovery"] == pytest.approx(expected, abs=1e-9)


def test_overload_recovery_of_the_gain_alone():
    time, pad, load = overload_record(lambda after: 0 * after,
                                      lambda after: 1 + 0.3 * np.exp(-after / 0.5e-6))
    result = measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    band = 10 ** (0.1 / 20) - 1
    start = 0.5e-6 * np.log(0.3 * 0.5 * (1 - np.exp(-2)) / band)
    expected = np.ceil(start / 50e-9) * 50e-9 + 1e-6
    print(f"gain back after {result['gain_recovery'] * 1e6:.3f} us, "
          f"expected {expected * 1e6:.3f}")
    assert result["level_recovery"] == pytest.approx(1e-6, abs=1e-9)
    assert result["gain_recovery"] == pytest.approx(expected, abs=51e-9)
    assert result["recovery"] == result["gain_recovery"]


def test_overload_recovery_returns_its_windows():
    # A 60 mV step 2 us after the burst, then the pilot 30% loud, both decaying
    def level(after):
        return np.where(after >= 2e-6, 0.06 * np.exp(-np.maximum(after - 2e-6, 0) / 1e-6), 0)

    time, pad, load = overload_record(level)
    result = measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    ends, means = result["ends"], result["means"]
    late = np.argmin(np.abs(ends - 35e-6))
    print(f"window to {ends[late] * 1e6:.3f} us, mean {means[late] * 1e3:.3f} mV")
    assert ends[0] == pytest.approx(33e-6, abs=1e-12)
    assert ends[late] == pytest.approx(35e-6, abs=1e-12)
    assert means[0] == pytest.approx(0.5, abs=1e-4)
    assert means[late] - 0.5 == pytest.approx(0.06 * (1 - np.exp(-1)), rel=2e-3)
    assert np.max(np.abs(result["deviation_db"][ends <= 34e-6])) < 1e-3

    time, pad, load = overload_record(lambda after: 0 * after,
                                      lambda after: 1 + 0.3 * np.exp(-after / 0.5e-6))
    result = measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    expected = 20 * np.log10(1 + 0.3 * 0.5 * (1 - np.exp(-2)))
    print(f"first window {result['deviation_db'][0]:.3f} dB, expected {expected:.3f}")
    assert result["deviation_db"][0] == pytest.approx(expected, abs=0.02)
    assert len(result["deviation_db"]) == len(result["ends"])

def test_overload_gain_follows_the_pad():
    # The pad's pilot sags after the burst and the load follows at the same gain
    time, pad, load = overload_record(lambda after: 0 * after)
    sag = 1 - np.where(time > 32e-6, 0.3 * np.exp(-np.maximum(time - 32e-6, 0) / 2e-6), 0)
    pilot = 20e-3 * np.sin(2 * np.pi * PILOT * time)
    result = measure.overload_recovery(time, pad - pilot * (1 - sag), load - 8 * pilot * (1 - sag),
                                       PILOT, 30e-6, 32e-6)
    print(f"gain back after {result['gain_recovery'] * 1e6:.3f} us")
    assert result["recovery"] == pytest.approx(1e-6, abs=1e-9)


def test_overload_recovery_fails_when_undecided():
    time, pad, load = overload_record(lambda after: 1e3 * after)
    with pytest.raises(MeasureError, match="level has not recovered"):
        measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    time, pad, load = overload_record(lambda after: 0 * after, lambda after: 1 + 0.1 * (after > 0))
    with pytest.raises(MeasureError, match="gain has not recovered"):
        measure.overload_recovery(time, pad, load, PILOT, 30e-6, 32e-6)
    silent = np.full_like(time, 0.84)
    with pytest.raises(MeasureError, match="no pilot on the pad"):
        measure.overload_recovery(time, silent, load, PILOT, 30e-6, 32e-6)
    with pytest.raises(MeasureError, match="no pilot on the load"):
        measure.overload_recovery(time, pad, np.full_like(time, 0.5), PILOT, 30e-6, 32e-6)
    cut = np.where(time > 40e-6, silent, pad)
    with pytest.raises(MeasureError, match="missing from the pad after the burst"):
        measure.overload_recovery(time, cut, load, PILOT, 30e-6, 32e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.overload_recovery(time, pad, load, PILOT, 25e-6, 32e-6)


def test_tone_fit_residual_of_a_known_ripple():
    time = ragged_grid(4e-6, 0.05e-9, 0.2e-9, seed=17) + 46e-6
    values = (0.4 + 0.1 * np.cos(2 * np.pi * PILOT * time + 1.0)
              + 0.6e-3 * np.sin(2 * np.pi * 38e6 * time))
    residual = measure.tone_fit_residual(time, values, PILOT, 46e-6, time[-1])
    print(f"residual {residual * 1e3:.4f} mVpp")
    assert residual == pytest.approx(1.2e-3, rel=2e-3)
    clean = measure.tone_fit_residual(time, values - 0.6e-3 * np.sin(2 * np.pi * 38e6 * time),
                                      PILOT, 46e-6, time[-1])
    assert clean < 1e-6
