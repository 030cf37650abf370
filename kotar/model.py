"""Small-signal model of the amplifier."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
NOISE_TEMPERATURE = 290.0
TONE = 5e6


class ModelError(ValueError):
    """A model that cannot be evaluated from its parameters."""


@dataclass(frozen=True)
class Sampled:
    """A complex response known at sampled frequencies.

    Magnitude and unwrapped phase are interpolated in log frequency, and
    nothing is extrapolated.
    """

    frequency: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        values = np.asarray(self.values, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
            raise ModelError("a sampled response needs two or more points, one value each")
        if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise ModelError("a sampled response needs positive, increasing frequencies")
        if not np.all(np.isfinite(values)) or np.any(values == 0):
            raise ModelError("a sampled response holds a zero or a value that is not finite")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "values", values)

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
            raise ModelError(f"a frequency lies outside the sampled {low:.4g} to {high:.4g} Hz")
        logf = np.log(np.clip(frequency, low, high))
        grid = np.log(self.frequency)
        magnitude = np.interp(logf, grid, np.log(np.abs(self.values)))
        phase = np.interp(logf, grid, np.unwrap(np.angle(self.values)))
        return np.exp(magnitude + 1j * phase)


def at(parameter, frequency):
    """Return a parameter at frequency, whether it is a constant or sampled."""
    if callable(parameter):
        return parameter(frequency)
    return np.full(np.shape(frequency), parameter, dtype=complex)


def parallel(*impedances):
    return 1 / sum(1 / np.asarray(z, dtype=complex) for z in impedances)


@dataclass(frozen=True)
class Parameters:
    """The amplifier in one range, in the notation of the architecture.

    Resistances are in ohm, capacitances in F, inductances in H, currents
    in A, conductances in S and noise densities in A^2/Hz. The loop is the
    return ratio T(f) at B with X held, None for an infinite loop gain.
    n, k, alpha, servo and y_e may be constants or Sampled.
    """

    name: str
    source_resistance: float
    temperature: float

    # feedback network
    rf: float
    r1: float
    r2a: float
    r2b: float
    r_mr: float = np.inf
    c_mr: float = 0.0
    c_m: float = 0.0

    # output stage
    n: object = 1 / 8
    f: float = 0.5
    k: object = 1.0
    alpha: object = 1.0
    loop: object = None
    servo: object = 0.0
    y_e: object = 0.0

    # load, bond wires and shunts
    r_load: float = 1e3
    c_load: float = 0.0
    l_out: float = 0.0
    c_out: float = 0.0
    l_in: float = 0.0
    c_x: float = 0.0
    c_d: float = 0.0
    r_t: float = 0.0
    c_t: float = 0.0
    c_s: float = 0.0
    g_sw: float = 0.0
    c_sw: float = 0.0

    # input device Q1, all fingers together
    gm: float = 0.0
    ic: float = 0.0
    ib: float = 0.0
    rb: float = 0.0
    re: float = 0.0
    g_pi: float = 0.0
    c_pi: float = 0.0
    c_mu: float = 0.0

    # output units, each: emitter resistor Re, the device's own rb and re
    unit_re: float = np.inf
    unit_rb: float = 0.0
    unit_device_re: float = 0.0
    unit_gm: float = 0.0
    unit_current: float = 0.0
    folded_units: int = 0
    returned_units: int = 0
    copy_re: float = np.inf
    copy_rb: float = 0.0
    copy_device_re: float = 0.0
    copy_gm: float = 0.0
    copy_current: float = 0.0

    # drain current noise of the stage 1 load and the fold source
    stage1_load_noise: object = 0.0
    fold_source_noise: object = 0.0

    @property
    def r2(self):
        """R2a plus R2b, which MR shorts in the 50 ohm range."""
        return self.r2a + float(np.real(parallel(self.r2b, self.r_mr)))


# Signal path


def q1_admittance(p, frequency):
    """Q1's emitter current per volt of base-emitter error, with its re."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = p.gm + p.g_pi + s * p.c_pi
    return y / (1 + y * p.re)


def follower(p, frequency):
    """E over X with the loop broken at B: Q1 follows into Rf // the output stage."""
    gq = q1_admittance(p, frequency)
    return gq / (gq + 1 / p.rf + at(p.y_e, frequency))


def follow(p, frequency):
    """E over X with the loop closed, a = (T + d) / (1 + T), d the follower's own share."""
    if p.loop is None:
        return np.ones(np.shape(frequency), dtype=complex)
    ratio = at(p.loop, frequency)
    return (ratio + follower(p, frequency)) / (1 + ratio)


def loop_factor(p, frequency):
    """Share of v_X / Rf that the units and the copy carry.

    E carries a v_X / Rf, less what Q1's emitter puts into E from the
    error (1 - a) v_X. It tends to T / (1 + T) when Q1 is ideal.
    """
    a = follow(p, frequency)
    return a - q1_admittance(p, frequency) * p.rf * (1 - a)


def load_impedance(p, frequency):
    """Load voltage over the copy's output current.

    The current divides between OUT's own capacitance and the bond wire
    into the load, 1 kohm // 2 pF in the benches.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    load = p.r_load / (1 + s * p.r_load * p.c_load)
    out = parallel(s * p.l_out + load, 1 / (s * p.c_out)) if p.c_out > 0 else s * p.l_out + load
    return out * load / (s * p.l_out + load)


def gain(p, frequency):
    """Load voltage over pad voltage.

    The units and the copy carry X's voltage across Rf, and the copy takes
    n / (1 + n) of it, so i_out = alpha v_X n / ((1 + n) Rf), the transfer
    of the RPIA paper, equation (2), with the copy ratio n in place of an
    equal copy. The loop factor, near T / (1 + T), is what the finite loop
    delivers of it.
    """
    n = at(p.n, frequency)
    alpha = at(p.alpha, frequency)
    transconductance = alpha * n / ((1 + n) * p.rf) * loop_factor(p, frequency)
    return transconductance * load_impedance(p, frequency)


def gain_db(p, frequency=TONE):
    return 20 * np.log10(np.abs(gain(p, frequency)))


def fold_transconductance(p, frequency):
    """Current folded out of D per volt at X, g = f k A / ((1 + n) Rf), A the loop factor.

    The servo reads Q3B's current and moves the fold source, which adds its
    own current into D below a few MHz.
    """
    n = at(p.n, frequency)
    folded = p.f * at(p.k, frequency) * loop_factor(p, frequency) / ((1 + n) * p.rf)
    return folded - at(p.servo, frequency)


def d_impedance(p, frequency):
    """R1 with D's own capacitance, Z1 = R1 // C_D."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return p.r1 / (1 + s * p.r1 * p.c_d)


def r2_network(p, frequency):
    """R2 as a two-port from X to D: y11 at X, the transfer yt and y22 at D.

    R2b with MR across it runs from X to node m, whose capacitance C_m
    matters in the 200 ohm range, where m swings about 20 times X, and R2a
    runs on to D. With C_m = 0 and MR off, y11 = yt = y22 = 1 / R2.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zb = 1 / (1 / p.r2b + 1 / p.r_mr + s * p.c_mr)
    ym = s * p.c_m
    delta = zb + p.r2a + zb * p.r2a * ym
    return (1 + p.r2a * ym) / delta, 1 / delta, (1 + zb * ym) / delta


def feedback_admittance(p, frequency):
    """Admittance at X of R2 into D, with the fold pulling on D.

    For a plain R2 and Z1 = R1 this is (1 + g R1) / (R1 + R2), so the
    impedance is (R1 + R2) (1 + n) Rf / ((1 + n) Rf + f k R1), the RPIA
    paper's equation (1) for the copied output stage.
    """
    y11, yt, y22 = r2_network(p, frequency)
    g = fold_transconductance(p, frequency)
    return y11 - yt * (yt - g) / (y22 + 1 / d_impedance(p, frequency))


def d_to_x(p, frequency):
    """Share of a current into D that leaves X, R1 / (R1 + R2) at low frequency."""
    _, yt, y22 = r2_network(p, frequency)
    return yt / (y22 + 1 / d_impedance(p, frequency))


def shunt_admittance(p, frequency):
    """Everything else at X: termination, range capacitor, pad and Q1.

    Q1's base-emitter branch sees only the error the loop leaves,
    (1 - a) v_X, while its base-collector capacitance sees all of v_X.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    termination = 1 / (p.r_t + 1 / (s * p.c_t)) if p.c_t > 0 else 0
    error = 1 - follow(p, frequency)
    q1 = s * p.c_mu + (p.g_pi + s * p.c_pi) * error
    return termination + range_capacitor(p, frequency) + s * p.c_x + q1


def range_capacitor(p, frequency):
    """The 16.2 pF capacitor with its switch, on in the 50 ohm range and off in the other."""
    if p.c_s <= 0 or (p.g_sw <= 0 and p.c_sw <= 0):
        return np.zeros(np.shape(frequency), dtype=complex)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    switch = p.g_sw + s * p.c_sw
    return 1 / (1 / (s * p.c_s) + 1 / switch)


def zin_x(p, frequency):
    """Impedance at X, behind the bond wire."""
    return 1 / (feedback_admittance(p, frequency) + shunt_admittance(p, frequency))


def zin(p, frequency):
    """Impedance at the input pin, where the benches take S11."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * p.l_in + zin_x(p, frequency)


def s11(p, frequency):
    z = zin(p, frequency)
    return (z - p.source_resistance) / (z + p.source_resistance)


def s11_db(p, frequency):
    return 20 * np.log10(np.abs(s11(p, frequency)))


def worst_s11_db(p, start=1e6, stop=40e6, points_per_decade=200):
    """Largest S11 over the band, both ends included."""
    count = int(np.ceil(np.log10(stop / start) * points_per_decade)) + 1
    frequency = np.geomspace(start, stop, count)
    levels = s11_db(p, frequency)
    worst = int(np.argmax(levels))
    return float(levels[worst]), float(frequency[worst])


# Noise


def unit_noise(re, rb, device_re, gm, current, temperature):
    """Collector current noise of a unit with emitter resistor Re, base and E held.

    The thermal noise of Re and of the device's own rb and re reaches the
    collector through Re + re + 1 / gm, because rb carries only the base
    current, and the collector shot noise by 1 / (1 + gm (Re + re)).
    """
    if not np.isfinite(re) or gm <= 0:
        return 0.0
    loop = re + device_re + 1 / gm
    thermal = 4 * BOLTZMANN * temperature * (re + rb + device_re) / loop**2
    shot = 2 * CHARGE * current / (gm * loop) ** 2
    return thermal + shot


def response(p, frequency, vs=0, e=0, i_x=0, i_d=0, i_copy=0, i_folded=0, i_returned=0,
             i_fold_source=0):
    """Output current for the source voltage and one set of inner sources.

    vs is the source voltage behind Rs at the pin, e a voltage in series
    with Q1's base (Rf's noise as Rf i, Q1's own, the stage 1 load's
    through 1 / gm + re + Rf), i_x a current drawn from X, i_d a current into D,
    i_copy, i_folded and i_returned emitter currents of the copy and of
    the unit groups, and i_fold_source a current into F.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    n = at(p.n, frequency)
    k = at(p.k, frequency)
    alpha = at(p.alpha, frequency)
    a = loop_factor(p, frequency)
    zs = p.source_resistance + s * p.l_in

    # The loop holds E, so the units carry what Rf and the others leave
    # (1 + n) i_u = A (v_X + e) / Rf - i_copy - i_folded - i_returned, A the loop factor
    rest = (a * e / p.rf - i_copy - i_folded - i_returned) / (1 + n)

    # Fold into D, i_M4 = -g v_X + j0
    j0 = -k * p.f * rest - k * i_folded + k * i_fold_source

    # Solve X, with a current into D reaching X through the divider
    divider = d_to_x(p, frequency)
    vx = (vs / zs + divider * (j0 + i_d) - i_x) / (1 / zs + 1 / zin_x(p, frequency))

    units = a * vx / ((1 + n) * p.rf) + rest
    return alpha * (n * units + i_copy)


def noise_sources(p, frequency=TONE):
    """Each source's density and the entry it drives, per term."""
    kt = BOLTZMANN * p.temperature
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gm = p.gm if p.gm > 0 else np.inf
    termination = np.abs(1 / (p.r_t + 1 / (s * p.c_t))) ** 2 if p.c_t > 0 else 0
    switch = p.g_sw + s * p.c_sw
    switched = np.abs(range_capacitor(p, frequency) / switch) ** 2 if p.g_sw > 0 else 0
    unit = unit_noise(p.unit_re, p.unit_rb, p.unit_device_re, p.unit_gm, p.unit_current,
                      p.temperature)

    # The load's current at Q1's collector also leaves Q1's emitter into E,
    # so it is referred through 1 / gm + re + Rf, not 1 / gm alone
    load_referral = (1 / gm + p.re + p.rf) ** 2
    return {
        "rf": [(4 * kt * p.rf, {"e": 1})],
        "q1_base_resistance": [(4 * kt * (p.rb + p.re), {"e": 1})],
        "q1_shot": [(2 * CHARGE * p.ic / gm**2, {"e": 1}), (2 * CHARGE * p.ib, {"i_x": 1})],
        "copy_unit": [(unit_noise(p.copy_re, p.copy_rb, p.copy_device_re, p.copy_gm,
                                  p.copy_current, p.temperature), {"i_copy": 1})],
        "feedback_units": [(p.folded_units * unit, {"i_folded": 1}),
                           (p.returned_units * unit, {"i_returned": 1})],
        "fold_source": [(at(p.fold_source_noise, frequency).real, {"i_fold_source": 1})],
        "r1_r2": [(4 * kt / p.r1, {"i_d": 1}), (4 * kt / p.r2, {"i_x": 1, "i_d": 1})],
        "stage1_load": [(at(p.stage1_load_noise, frequency).real * load_referral, {"e": 1})],
        "termination": [(4 * kt * (p.r_t * termination + p.g_sw * switched), {"i_x": 1})],
    }


def noise_terms(p, frequency=TONE):
    """F - 1 of each source against the source resistor at 290 K.

    Each source's output current is referred to the source voltage by the
    signal's own transfer, and the two entries of one source (R2 into X
    and D) add as one current.
    """
    signal = np.abs(response(p, frequency, vs=1)) ** 2
    source = 4 * BOLTZMANN * NOISE_TEMPERATURE * p.source_resistance
    terms = {}
    for name, parts in noise_sources(p, frequency).items():
        total = 0.0
        for density, entries in parts:
            total = total + density * np.abs(response(p, frequency, **entries)) ** 2
        terms[name] = total / signal / source
    return terms


def noise_factor(p, frequency=TONE):
    return 1 + sum(noise_terms(p, frequency).values())


def noise_figure_db(p, frequency=TONE):
    return 10 * np.log10(noise_factor(p, frequency))


def noise_shares(p, frequency=TONE):
    """Each term's share of F - 1, largest first."""
    terms = {name: float(np.real(value)) for name, value in noise_terms(p, frequency).items()}
    total = sum(terms.values())
    if total <= 0:
        raise ModelError("the model has no noise source")
    return sorted(((name, value / total) for name, value in terms.items()), key=lambda item: -item[1])
