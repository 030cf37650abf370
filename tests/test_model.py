"""Amplifier model and model bench tests."""

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kotar import model, model_bench  # noqa: E402
from kotar.model import Parameters, Sampled  # noqa: E402
from kotar.model_bench import BenchError  # noqa: E402

TONE = 5e6
KT0 = model.BOLTZMANN * model.NOISE_TEMPERATURE
FIGURE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+")


def ideal(**changes):
    """The amplifier of the architecture's equations: infinite loop gain, no parasitics."""
    values = dict(name="r50", source_resistance=50.0, temperature=model.NOISE_TEMPERATURE,
                  rf=11.1, r1=687.0, r2a=572.0, r2b=3892.0, r_mr=38.0, n=1 / 8, f=0.5, k=0.95)
    values.update(changes)
    return Parameters(**values)


def two_hundred():
    return ideal(name="r200", source_resistance=200.0, r_mr=np.inf)


# Gain


def test_ideal_gain_is_n_over_1_plus_n_rf_into_the_load():
    level = float(model.gain_db(ideal()))
    print(f"ideal gain {level:.6f} dB")
    assert level == pytest.approx(20.008690235, abs=1e-6)
    assert complex(model.gain(ideal(), TONE)).real > 0


def test_doubled_rf_halves_the_gain():
    step = float(model.gain_db(ideal(rf=22.2)) - model.gain_db(ideal()))
    print(f"doubled Rf: {step:.4f} dB")
    assert step == pytest.approx(-20 * np.log10(2), abs=1e-9)


def test_gain_does_not_depend_on_the_range():
    assert float(model.gain_db(two_hundred())) == pytest.approx(float(model.gain_db(ideal())),
                                                                 abs=1e-12)


def test_finite_loop_gain_scales_the_gain_by_t_over_1_plus_t():
    frequency = np.geomspace(1e6, 100e6, 5)
    loop = Sampled(frequency, np.full(5, 10.0 + 0j))
    step = float(model.gain_db(ideal(loop=loop)) - model.gain_db(ideal()))
    print(f"T = 10: {step:.4f} dB")
    assert step == pytest.approx(20 * np.log10(10 / 11), abs=1e-9)


def test_very_large_loop_gain_meets_the_ideal():
    frequency = np.geomspace(1e6, 100e6, 5)
    loop = Sampled(frequency, np.full(5, 1e9 - 1e9j))
    p = ideal(loop=loop, gm=0.1, re=0.5, g_pi=1e-4)
    assert abs(model.gain(p, TONE) / model.gain(ideal(), TONE) - 1) < 1e-6
    assert abs(model.zin(p, TONE) - model.zin(ideal(), TONE)) < 1e-6


def test_q1_emitter_current_takes_from_the_units_with_a_finite_loop():
    # With Q1 in place the follower adds d to T, and Q1's emitter takes gq Rf (1 - a)
    frequency = np.geomspace(1e6, 100e6, 5)
    p = ideal(loop=Sampled(frequency, np.full(5, 10.0 + 0j)), gm=0.1)
    d = 0.1 / (0.1 + 1 / 11.1)
    a = (10 + d) / 11
    expected = a - 0.1 * 11.1 * (1 - a)
    print(f"loop factor {complex(model.loop_factor(p, TONE)).real:.6f}, expected {expected:.6f}")
    assert complex(model.loop_factor(p, TONE)) == pytest.approx(expected, abs=1e-12)


def test_load_pole_of_1_kohm_and_2_pf():
    p = ideal(c_load=2e-12)
    pole = 1 / (2 * np.pi * 1e3 * 2e-12)
    step = float(model.gain_db(p, pole) - model.gain_db(ideal(), pole))
    print(f"at the load pole, {pole / 1e6:.2f} MHz: {step:.4f} dB")
    assert step == pytest.approx(-10 * np.log10(2), abs=1e-9)


# Input impedance and S11


def test_ideal_input_impedance_of_the_50_ohm_range():
    # R2 = R2a + R2b // MR = 572 + 3892 // 38 = 609.633 ohm
    z = complex(model.zin(ideal(), TONE))
    print(f"50 ohm range: R2 {ideal().r2:.3f} ohm, Zin {z:.4f} ohm")
    assert ideal().r2 == pytest.approx(609.63257, abs=1e-4)
    assert z.real == pytest.approx(47.789557, abs=1e-5)
    assert abs(z.imag) < 1e-9


def test_ideal_input_impedance_of_the_200_ohm_range():
    # R2 = R2a + R2b = 4464 ohm with MR off
    z = complex(model.zin(two_hundred(), TONE))
    print(f"200 ohm range: Zin {z:.4f} ohm")
    assert two_hundred().r2 == pytest.approx(4464.0)
    assert z.real == pytest.approx(189.848700, abs=1e-5)


def test_input_impedance_equation_one_with_n_and_k():
    # Zin = (R1 + R2) (1 + n) Rf / ((1 + n) Rf + f k R1) for other values
    p = ideal(rf=20.0, r1=500.0, r2a=700.0, r_mr=np.inf, r2b=100.0, n=0.25, f=0.25, k=1.0)
    expected = 1300 * 25 / (25 + 125)
    assert complex(model.zin(p, TONE)).real == pytest.approx(expected, abs=1e-9)


def test_s11_sign_and_size():
    s50 = complex(model.s11(ideal(), TONE))
    s200 = complex(model.s11(two_hundred(), TONE))
    print(f"S11 {s50:.5f} (50 ohm), {s200:.5f} (200 ohm)")
    assert s50.real == pytest.approx(-0.0226041, abs=1e-6)
    assert s200.real == pytest.approx(-0.0260391, abs=1e-6)


def test_termination_and_range_capacitor_load_x():
    p = ideal(r_t=51.0, c_t=5.4e-12, c_s=16.2e-12, g_sw=1 / 21.0, c_sw=0.1e-12)
    s = 2j * np.pi * TONE
    switch = 1 / 21.0 + s * 0.1e-12
    expected = (1 / (51 + 1 / (s * 5.4e-12)) + 1 / (1 / (s * 16.2e-12) + 1 / switch)
                + model.feedback_admittance(ideal(), TONE))
    assert complex(model.zin(p, TONE)) == pytest.approx(1 / expected, rel=1e-12)


def test_node_m_capacitance_matches_a_hand_t_network():
    p = two_hundred()
    p = replace(p, c_m=100e-15)
    s = 2j * np.pi * 40e6
    ym = s * 100e-15
    y11, yt, y22 = model.r2_network(p, 40e6)
    delta = 3892 + 572 + 3892 * 572 * ym
    assert complex(y11) == pytest.approx((1 + 572 * ym) / delta, rel=1e-12)
    assert complex(yt) == pytest.approx(1 / delta, rel=1e-12)
    assert complex(y22) == pytest.approx((1 + 3892 * ym) / delta, rel=1e-12)


def test_worst_s11_includes_the_band_ends():
    p = ideal(l_in=100e-9)
    worst, at = model.worst_s11_db(p, 1e6, 40e6)
    print(f"worst S11 {worst:.3f} dB at {at / 1e6:.3g} MHz")
    assert at == pytest.approx(40e6)
    assert worst == pytest.approx(float(model.s11_db(p, 40e6)), abs=1e-12)


# Noise


def test_rf_noise_term_against_the_hand_formula():
    # v_n = sqrt(4 k T Rf), referred by (1 + Rs / (R1 + R2))
    terms = model.noise_terms(ideal())
    expected = 11.1 / 50 * (1 + 50 / ideal().r1 / (1 + ideal().r2 / ideal().r1)) ** 2
    print(f"Rf term {float(terms['rf']):.6f}, hand {expected:.6f}")
    assert float(terms["rf"]) == pytest.approx(0.239451383, rel=1e-7)
    assert float(terms["rf"]) == pytest.approx(expected, rel=1e-9)


def test_r1_r2_noise_term_is_rs_over_r1_plus_r2():
    term = float(model.noise_terms(ideal())["r1_r2"])
    print(f"R1 and R2 term {term:.6f}")
    assert term == pytest.approx(50 / (687 + ideal().r2), rel=1e-9)


def test_noise_scales_with_temperature_and_not_the_source():
    hot = model.noise_terms(ideal(temperature=2 * model.NOISE_TEMPERATURE))
    assert float(hot["rf"]) == pytest.approx(2 * 0.239451383, rel=1e-7)


def test_stage1_load_is_referred_through_1_over_gm_plus_re_plus_rf():
    density = 1e-22
    p = ideal(gm=0.1, re=0.5, stage1_load_noise=density)
    term = float(model.noise_terms(p)["stage1_load"])
    rf_term = float(model.noise_terms(p)["rf"])
    expected = density * (10 + 0.5 + 11.1) ** 2 / (4 * KT0 * 11.1) * rf_term
    print(f"stage 1 load term {term:.5f}")
    assert term == pytest.approx(expected, rel=1e-9)


def test_q1_shot_noise_is_1_over_2_gm():
    # 2 q Ic / gm^2 = 2 kT / gm at the thermal voltage
    p = ideal(gm=model.CHARGE / (model.BOLTZMANN * model.NOISE_TEMPERATURE) * 2.9e-3, ic=2.9e-3)
    term = float(model.noise_terms(p)["q1_shot"])
    expected = float(model.noise_terms(p)["rf"]) * (1 / (2 * p.gm)) / 11.1
    assert term == pytest.approx(expected, rel=1e-9)


def test_unit_noise_hand_value():
    density = model.unit_noise(1650.0, 62.0, 28.5, 0.0111, 0.0, model.NOISE_TEMPERATURE)
    print(f"unit noise {density:.4e} A^2/Hz")
    assert density == pytest.approx(8.9117075e-24, rel=1e-6)


def test_copy_noise_reaches_the_output_by_1_over_1_plus_n_with_x_held():
    p = ideal(source_resistance=1e-9)
    share = complex(model.response(p, TONE, i_copy=1))
    returned = complex(model.response(p, TONE, i_returned=1))
    print(f"copy noise at the output with X held: {share:.6f}, returned units' {returned:.6f}")
    assert share == pytest.approx(8 / 9, abs=1e-6)
    assert returned == pytest.approx(-1 / 9, abs=1e-6)


def test_copy_noise_moves_x_through_the_fold():
    # The units take c / (1 + n) back, the folded half of it lifts D, and
    # X follows through R2 into Rs // Zin, which the units carry again
    p = ideal()
    n, fold = 1 / 8, 0.5 * 0.95
    zin = complex(model.zin(p, TONE))
    vx = fold / (1 + n) * (687 / (687 + p.r2)) * 50 * zin / (50 + zin)
    expected = n * (vx / ((1 + n) * 11.1) - 1 / (1 + n)) + 1
    share = complex(model.response(p, TONE, i_copy=1))
    print(f"copy noise at the output: {share:.6f}, hand {expected:.6f}")
    assert share == pytest.approx(expected, rel=1e-9)
    assert abs(share) > 8 / 9


def test_noise_factor_is_one_plus_the_terms_and_shares_add_up():
    p = ideal(gm=0.1, ic=2.9e-3, ib=3.6e-6, rb=1.5, re=0.5, stage1_load_noise=1e-22)
    terms = model.noise_terms(p)
    assert float(model.noise_factor(p)) == pytest.approx(1 + sum(float(v) for v in terms.values()))
    shares = model.noise_shares(p)
    assert sum(share for _, share in shares) == pytest.approx(1.0)
    assert shares[0][0] == "rf"


# Sampled responses


def test_sampled_is_exact_at_its_points_and_refuses_to_extrapolate():
    frequency = np.array([1e6, 10e6, 100e6])
    values = np.array([100 - 10j, 10 - 5j, 1 - 1j])
    response = Sampled(frequency, values)
    assert response(frequency) == pytest.approx(values, rel=1e-12)
    between = complex(response(np.sqrt(10) * 1e6))
    assert abs(between) == pytest.approx(np.sqrt(abs(values[0]) * abs(values[1])), rel=1e-9)
    with pytest.raises(model.ModelError):
        response(200e6)
    with pytest.raises(model.ModelError):
        Sampled(frequency, np.array([1, 0, 1]))
    with pytest.raises(model.ModelError):
        Sampled(frequency[::-1], values)


# Bench: netlists


def test_spice_numbers():
    assert model_bench.spice_number("1k") == 1e3
    assert model_bench.spice_number("2p") == pytest.approx(2e-12)
    assert model_bench.spice_number("100f") == pytest.approx(100e-15)
    assert model_bench.spice_number("1meg") == 1e6
    assert model_bench.spice_number("0.615u") == pytest.approx(0.615e-6)
    for garbled in ("abc", "1..2k", ""):
        with pytest.raises(BenchError):
            model_bench.spice_number(garbled)


def test_subcircuits_join_continuations_and_need_ends(tmp_path):
    text = ".subckt cell a b\n+ c w=1\nr1 a b 1k\n* note\nx1 a c d npn13G2\n+ Nx=10\n.ends cell\n"
    found = model_bench.subcircuits(text)
    assert found["cell"].ports == ("a", "b", "c")
    assert found["cell"].element("x1").nets == ("a", "c", "d")
    assert found["cell"].element("x1").model == "npn13g2"
    assert model_bench.element_value(found["cell"].element("r1")) == 1e3
    with pytest.raises(BenchError):
        model_bench.subcircuits(".subckt cell a b\nr1 a b 1k\n")


@pytest.fixture(scope="module")
def design():
    # The schematic core stands in for the extracted one
    return model_bench.Design.read(ROOT / "cells" / "kotar_core.sp")


def test_nets_land_on_the_bench_node_names(design):
    output = design.hierarchy("xout")
    core = design.hierarchy("xcore")
    print(f"output stage e -> {output.node('e')}, b -> {output.node('b')}")
    assert output.node("e") == "xdut.xloop.e"
    assert output.node("b") == "xdut.b"
    assert output.node("vpf") == "xdut.vpf"
    assert output.node("vdd") == "vdd"
    assert output.node("f") == "xdut.xloop.xout.f"
    assert core.node("x") == "in"
    assert core.node("m") == "xdut.xloop.xcore.m"
    assert core.device("q", "x109", "qnpn13g2") == "q.xdut.xloop.xcore.x109.qnpn13g2"


def test_core_groups_of_the_schematic(design):
    core = design.cells["kotar_core"]
    counts = {group: len(model_bench.core_group(core, group)) for group in model_bench.CORE_GROUPS}
    print(f"core groups: {counts}")
    assert counts == {"rf": 4, "r1": 6, "r2a": 5, "r2b": 34, "mr": 1, "termination": 2,
                      "range_capacitor": 3, "range_switch": 2}


def test_fixture_and_wiring_values(design):
    assert design.fixture_value("rload") == 1e3
    assert design.fixture_value("cload") == pytest.approx(2e-12)
    assert design.fixture_value("lin") == pytest.approx(1e-9)
    assert design.wire_value("out") == pytest.approx(60e-15)
    with pytest.raises(BenchError):
        design.fixture_value("rmissing")


def test_decks_include_the_signoff_files(design, tmp_path):
    deck = model_bench.amplifier_deck(design, tmp_path / "header.spice")
    assert f".include {tmp_path / 'header.spice'}" in deck
    assert f".include {ROOT / 'cells' / 'kotar_core.sp'}" in deck
    assert "set num_threads=1" in deck
    assert "@q.xdut.xloop.xcore.xq1a.qnpn13g2[gx]" in deck
    assert "nodeset.inc" in deck


# Bench: simulation output


def write_complex(path, names, frequency, columns):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(f"{value:.8e}" for value in [f] + [part for c in row for part in (c.real, c.imag)])
            for f, row in zip(frequency, np.column_stack(columns))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_complex_reader_reads_and_refuses(tmp_path):
    frequency = np.geomspace(0.5e6, 500e6, 121)
    path = tmp_path / "gain_r50.dat"
    write_complex(path, ["vpad", "vload"], frequency, [np.ones(121), 10 * np.ones(121)])
    read, (vpad, vload) = model_bench.read_complex(path, ["vpad", "vload"], rows=10)
    assert vload[0] == 10
    with pytest.raises(BenchError):
        model_bench.read_complex(tmp_path / "missing.dat", ["vpad", "vload"])
    with pytest.raises(BenchError):
        model_bench.read_complex(path, ["vpad", "zin"])
    path.write_text(path.read_text().replace("1.00000000e+01", "1.0000000oe+01", 1))
    with pytest.raises(BenchError):
        model_bench.read_complex(path, ["vpad", "vload"])


def test_transistor_gain_needs_5_mhz_and_the_noise_file(tmp_path):
    frequency = 0.5e6 * 10 ** (np.arange(121) / 40)
    ones = np.ones(121)
    write_complex(tmp_path / "gain_r50.dat", ["vpad", "vload", "zin", "vservo"], frequency,
                  [ones, 10 * ones, 60 * ones, 0 * ones])
    with pytest.raises(BenchError, match="noise_r50.dat"):
        model_bench.transistor_figures(tmp_path, "r50", 50.0)
    (tmp_path / "noise_r50.dat").write_text(" frequency inoise_spectrum\n 5.0e6 1.0e-9\n")
    figures = model_bench.transistor_figures(tmp_path, "r50", 50.0)
    print(f"transistor gain {figures.gain_db:.3f} dB, NF {figures.nf_db:.3f} dB")
    assert figures.gain_db == pytest.approx(20.0)
    assert figures.s11_max_db == pytest.approx(20 * np.log10(10 / 110))
    assert figures.nf_db == pytest.approx(10 * np.log10(1 + 1e-18 / (4 * KT0 * 50)))

    shifted = frequency * 1.001
    write_complex(tmp_path / "gain_r50.dat", ["vpad", "vload", "zin", "vservo"], shifted,
                  [ones, 10 * ones, 50 * ones, 0 * ones])
    with pytest.raises(BenchError, match="5 MHz"):
        model_bench.transistor_figures(tmp_path, "r50", 50.0)


def test_ngspice_log_errors_fail():
    model_bench.check_log("Circuit: kotar\nNo. of Data Rows : 1\n", "deck.sp")
    for line in ("Error: no such vector onoise_spectrum",
                 "model r50: ERROR operating point is not alive, no data written",
                 "Warning from checkvalid: vector @q[gm] is not available or has zero length.",
                 "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(BenchError):
            model_bench.check_log(line, "deck.sp")


def test_missing_or_garbled_operating_point_fails(tmp_path):
    with pytest.raises(BenchError, match="op_r50.txt is missing"):
        model_bench.operating_point(tmp_path, "r50")
    (tmp_path / "op_r50.txt").write_text("in = 8.3e-01\nxdut.xloop.e = garbled\n")
    with pytest.raises(BenchError):
        model_bench.operating_point(tmp_path, "r50")
    (tmp_path / "op_r50.txt").write_text("in = 8.3e-01\n")
    op = model_bench.operating_point(tmp_path, "r50")
    with pytest.raises(BenchError, match="lacks"):
        model_bench.require(op, ["in", "xdut.xloop.e"], "op_r50.txt")
    op["nan"] = float("nan")
    with pytest.raises(BenchError, match="not finite"):
        model_bench.require(op, ["nan"], "op_r50.txt")


# Bench: the command


def figure_lines(text):
    return [line for line in text.splitlines() if FIGURE.search(line)]


def test_bench_without_signoff_prints_no_figure(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    code = model_bench.main()
    out, err = capsys.readouterr()
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert not figure_lines(out)


def test_failed_simulation_exits_non_zero_without_figures(tmp_path, monkeypatch, capsys):
    # A header without models makes ngspice fail on the first deck
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "kotar_core.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code = model_bench.main()
    out, err = capsys.readouterr()
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert "amplifier.sp" in err
    assert not figure_lines(out)


def test_late_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(ROOT / "README.md"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "kotar_core.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(model_bench, "simulate", lambda *args: ["amplifier.sp: 1.0 s"])

    def garbled(*args):
        raise BenchError("loop_r50.dat line 3 is not numeric")

    monkeypatch.setattr(model_bench, "build", garbled)
    code = model_bench.main()
    out, err = capsys.readouterr()
    assert code == 1
    assert "not numeric" in err
    assert not figure_lines(out)
    assert "amplifier.sp" not in out


# Bench: the figures


def sweep():
    return 0.5e6 * 10 ** (np.arange(121) / 40)


def transistor(gain_db, zin=50.0, nf_db=3.0, s11_max_db=-20.0):
    frequency = sweep()
    ones = np.ones_like(frequency)
    gain = 10 ** (gain_db / 20) * ones
    return model_bench.Transistor(frequency, gain, zin * ones, 0 * ones, gain_db, s11_max_db,
                                  nf_db)


@pytest.mark.parametrize("errors", [(0.5, -0.8), (-0.8, 0.5)], ids=["r200_worst", "r50_worst"])
def test_gain_error_is_the_largest_difference_of_either_sign(errors):
    ranges = {}
    for (name, p), error in zip((("r50", ideal()), ("r200", two_hundred())), errors):
        ranges[name] = (p, transistor(float(model.gain_db(p, TONE)) - error))
    figures, notes = model_bench.figures_of(ranges)
    figures = dict(figures)
    print(f"errors {errors}: gain_error_db {figures['gain_error_db']:.3f}")
    assert figures["gain_error_db"] == pytest.approx(0.8, abs=1e-9)
    for name, (p, measured) in ranges.items():
        assert figures[f"model_gain_{name}_db"] == pytest.approx(float(model.gain_db(p, TONE)))
        assert figures[f"transistor_gain_{name}_db"] == measured.gain_db
        assert figures[f"model_s11_max_{name}_db"] == model.worst_s11_db(p, 1e6, 40e6)[0]
        assert figures[f"transistor_nf_{name}_db"] == 3.0
    assert any("shares of F - 1" in note for note in notes)


def test_figures_refuse_a_figure_that_is_not_finite():
    ranges = {"r50": (ideal(), transistor(20.0, nf_db=float("nan")))}
    with pytest.raises(BenchError, match="transistor_nf_r50_db is not finite"):
        model_bench.figures_of(ranges)


@pytest.mark.parametrize("end", [1e6, 40e6], ids=["low_end", "high_end"])
def test_transistor_s11_includes_the_band_ends(tmp_path, end):
    # The input impedance doubles exactly at one band end, where no sweep point lies,
    # and falls back to 50 ohm steeply inside the band.
    frequency = sweep()
    zin = 50 * (1.001 + (frequency / end) ** (20 if end > 5e6 else -20))
    ones = np.ones_like(frequency)
    write_complex(tmp_path / "gain_r50.dat", ["vpad", "vload", "zin", "vservo"], frequency,
                  [ones, 10 * ones, zin, 0 * ones])
    (tmp_path / "noise_r50.dat").write_text(" frequency inoise_spectrum\n 5.0e6 1.0e-9\n")
    figures = model_bench.transistor_figures(tmp_path, "r50", 50.0)
    print(f"worst S11 {figures.s11_max_db:.3f} dB with the end at {end / 1e6:g} MHz")
    assert figures.s11_max_db == pytest.approx(20 * np.log10(50 / 150), abs=0.15)
