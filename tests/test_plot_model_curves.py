"""Model curve check point tests."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import plot_model_curves  # noqa: E402
from kotar import model, model_bench  # noqa: E402
from kotar.measure import MeasureError  # noqa: E402
from kotar.model import ModelError, Parameters  # noqa: E402
from kotar.model_bench import BenchError  # noqa: E402

KT0 = model.BOLTZMANN * model.NOISE_TEMPERATURE

# the bench's sweeps, on which 1, 20, 40 and 100 MHz are not points
SWEEP = 0.5e6 * 10 ** (np.arange(121) / 40)
NOISE_SWEEP = 0.5e6 * 10 ** (np.arange(61) / 20)


def write_complex(path, names, frequency, columns):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join(f"{value:.10e}" for value in [f] + [part for c in row for part in (c.real, c.imag)])
            for f, row in zip(frequency, np.column_stack(columns))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_noise(path, frequency, inoise):
    rows = [f" {f:.10e} {value:.10e}" for f, value in zip(frequency, inoise)]
    path.write_text(" frequency inoise_spectrum\n" + "\n".join(rows) + "\n")


def transistor(folder, gain, zin):
    """The bench's reading of a gain file and a 5 MHz noise file."""
    ones = np.ones(len(SWEEP))
    write_complex(folder / "gain_r50.dat", ["vpad", "vload", "zin", "vservo"], SWEEP,
                  [0.5 * ones, 0.5 * gain, zin, 0 * ones])
    write_noise(folder / "noise_r50.dat", [5e6], [1e-9])
    return model_bench.transistor_figures(folder, "r50", 50.0)


# Transistor points


def test_gain_between_sweep_points(tmp_path):
    # A first-order roll-off with its pole at 10 MHz, and a sign that must not matter
    gain = -10 / (1 + 1j * SWEEP / 10e6)
    figures = transistor(tmp_path, gain, 60 * np.ones(len(SWEEP)))
    levels = plot_model_curves.gain_db_at(figures, [1e6, 20e6, 100e6])
    expected = 20 * np.log10(10 / np.abs(1 + 1j * np.array([1e6, 20e6, 100e6]) / 10e6))
    print(f"gain at 1, 20, 100 MHz: {np.round(levels, 4)} dB, expected {np.round(expected, 4)}")
    assert levels == pytest.approx(expected, abs=0.01)


def test_s11_between_sweep_points(tmp_path):
    # Zin rises as the square root of frequency, 100 ohm at 4 MHz and 150 ohm at 9 MHz
    zin = 100 * np.sqrt(SWEEP / 4e6) + 0j
    figures = transistor(tmp_path, 10 * np.ones(len(SWEEP)), zin)
    levels = plot_model_curves.s11_db_at(figures, 50.0, [4e6, 9e6])
    print(f"S11 at 4 and 9 MHz: {np.round(levels, 4)} dB")
    assert levels == pytest.approx(20 * np.log10([1 / 3, 1 / 2]), abs=1e-6)

    # A reactive Zin, whose S11 is far from the resistive one
    figures = transistor(tmp_path, 10 * np.ones(len(SWEEP)), (50 + 50j) * np.ones(len(SWEEP)))
    level = plot_model_curves.s11_db_at(figures, 50.0, [20e6])[0]
    assert level == pytest.approx(20 * np.log10(50 / abs(100 + 50j)), abs=1e-6)


def test_noise_figure_between_sweep_points(tmp_path):
    # Noise power falls as 1 / f and equals the source's own at 5 MHz
    source = 4 * KT0 * 50
    inoise = np.sqrt(source * 5e6 / NOISE_SWEEP)
    write_noise(tmp_path / "noise_r50.dat", NOISE_SWEEP, inoise)
    frequency, read = plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat")
    levels = plot_model_curves.nf_db_at(frequency, read, 50.0, [1e6, 5e6, 20e6])
    expected = 10 * np.log10([6, 2, 1.25])
    print(f"NF at 1, 5, 20 MHz: {np.round(levels, 4)} dB, expected {np.round(expected, 4)}")
    assert levels == pytest.approx(expected, abs=1e-4)


def test_single_point_noise_cannot_give_other_frequencies(tmp_path):
    write_noise(tmp_path / "noise_r50.dat", [5e6], [1e-9])
    with pytest.raises(MeasureError):
        plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat")
    frequency, inoise = plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat", rows=1)
    with pytest.raises(ModelError):
        plot_model_curves.nf_db_at(frequency, inoise, 50.0, [1e6])


def test_points_outside_the_sweep_fail(tmp_path):
    figures = transistor(tmp_path, 10 * np.ones(len(SWEEP)), 60 * np.ones(len(SWEEP)))
    with pytest.raises(ModelError):
        plot_model_curves.gain_db_at(figures, [600e6])


def test_garbled_or_missing_noise_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat")
    write_noise(tmp_path / "noise_r50.dat", NOISE_SWEEP, np.full(len(NOISE_SWEEP), 1e-9))
    text = (tmp_path / "noise_r50.dat").read_text()
    (tmp_path / "noise_r50.dat").write_text(text.replace("1.0000000000e-09", "1.00000o0000e-09", 1))
    with pytest.raises(MeasureError, match="not numeric"):
        plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat")
    write_noise(tmp_path / "noise_r50.dat", NOISE_SWEEP, np.zeros(len(NOISE_SWEEP)))
    with pytest.raises(MeasureError, match="not positive"):
        plot_model_curves.read_input_noise(tmp_path / "noise_r50.dat")


def test_differences_are_model_less_transistors():
    points = {"r50": dict(model=[20.0, -20.0], transistors=[19.5, -18.0]),
              "r200": dict(model=[3.0, 1.0], transistors=[3.5, 1.0])}
    differences = plot_model_curves.differences_of(points)
    assert list(differences["r50"]) == [0.5, -2.0]
    assert list(differences["r200"]) == [-0.5, 0.0]


# Rebuilt model


def test_rebuild_must_print_what_the_bench_printed(tmp_path, monkeypatch):
    log = tmp_path / "command.log"
    log.write_text("model parameter gm r50: 105.24 mS (from Q1)\ngain_error_db = 0.00595418\n"
                   "model_gain_r50_db = 19.9538\n")
    figures = [("gain_error_db", 0.00595418), ("model_gain_r50_db", 19.95384)]
    monkeypatch.setattr(model_bench, "figures_of", lambda ranges: (figures, []))
    plot_model_curves.check_rebuild({}, log)

    figures[1] = ("model_gain_r50_db", 19.9549)
    with pytest.raises(BenchError, match="19.9549"):
        plot_model_curves.check_rebuild({}, log)
    figures[1] = ("model_gain_r200_db", 19.95384)
    with pytest.raises(BenchError, match="no model_gain_r200_db"):
        plot_model_curves.check_rebuild({}, log)
    with pytest.raises(BenchError, match="missing"):
        plot_model_curves.check_rebuild({}, tmp_path / "absent.log")


def test_run_conditions_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_cold\n.lib models.lib hbt_wcs\n.temp -20\n.param vdd=2.5\n")
    assert model_bench.run_conditions(header) == ("slow_cold", 2.5, -20.0)
    header.write_text("* tt\n.param vdd=2.5\n")
    with pytest.raises(BenchError, match=".temp"):
        model_bench.run_conditions(header)
    header.write_text("* tt\n.temp 27\n.param vdd=two\n")
    with pytest.raises(BenchError, match="not a SPICE number"):
        model_bench.run_conditions(header)


def test_rebuild_of_an_empty_folder_fails(tmp_path):
    with pytest.raises(BenchError, match="header.spice is missing"):
        model_bench.rebuild(tmp_path)


def test_script_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    code = plot_model_curves.main([str(tmp_path), "--noise", str(tmp_path),
                                   "--out", str(tmp_path / "plots")])
    _, err = capsys.readouterr()
    print(f"exit {code}: {err.strip()}")
    assert code == 1
    assert not (tmp_path / "plots").exists()


# Noise shares


def test_model_shares_add_up_and_join_q1():
    p = Parameters(name="r50", source_resistance=50.0, temperature=300.0, rf=11.1, r1=687.0,
                   r2a=572.0, r2b=3892.0, r_mr=38.0, gm=0.1, ic=2.9e-3, ib=3.6e-6, rb=1.5,
                   re=0.6, r_t=51.0, c_t=5.4e-12)
    shares = plot_model_curves.model_shares(p)
    terms = dict(model.noise_shares(p))
    print(", ".join(f"{label} {100 * share:.1f}%" for label, share in shares.items()))
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-12)
    assert shares["Q1"] == pytest.approx(terms["q1_base_resistance"] + terms["q1_shot"])
    assert shares["Rf"] == pytest.approx(terms["rf"])
    assert shares[plot_model_curves.OUTSIDE] == 0.0


def write_shares(path, frequency, total, generators):
    lines = [f"frequency = {frequency:.10e}", f"onoise_spectrum = {total:.10e}"]
    lines += [f"onoise_{name} = {value:.10e}" for name, value in generators.items()]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def groups():
    design = model_bench.Design.read(ROOT / "cells" / "kotar_core.sp")
    return plot_model_curves.device_groups(design)


def test_device_groups_of_the_schematic(groups):
    assert groups["xdut.xloop.xout.xq5"] == "copy unit Q5 and its Re"
    assert groups["xdut.xloop.xout.xre3b4"] == "feedback units and their Re"
    assert groups["xdut.xloop.xcore.xq1c"] == "Q1"
    assert groups["xdut.xloop.xcore.xrfa"] == "Rf"
    assert groups["xdut.xloop.xgain.xml"] == "stage 1 load ML and its resistor"
    assert "xdut.xloop.xout.xmc5" not in groups


def test_transistor_shares_by_group(tmp_path, groups):
    # One device of each group, and a servo device that the model leaves out
    devices = {}
    for device, label in groups.items():
        if label not in devices.values():
            devices[device] = label
    powers = {device: 1.0 for device in devices}
    powers["xdut.xloop.xbias.xmsa"] = 2.0
    generators = {f"n.{device}.nr1": np.sqrt(power) for device, power in powers.items()}
    generators["n.xdut.xloop.xbias.xmsa.nr1_flicker"] = 1.0
    total = np.sqrt(sum(powers.values()))
    path = tmp_path / "noise_shares_r50.txt"
    write_shares(path, 5e6, total, generators)
    shares = plot_model_curves.transistor_shares(path, groups)
    print(", ".join(f"{label} {100 * share:.1f}%" for label, share in shares.items()))
    assert shares[plot_model_curves.OUTSIDE] == pytest.approx(0.2)
    assert shares["Rf"] == pytest.approx(0.1)
    assert sum(shares.values()) == pytest.approx(1.0)


def test_transistor_shares_refuse_bad_files(tmp_path, groups):
    path = tmp_path / "noise_shares_r50.txt"
    with pytest.raises(MeasureError, match="missing"):
        plot_model_curves.transistor_shares(path, groups)
    generators = {f"n.{device}.nr1": 1.0 for device in groups}
    write_shares(path, 1e6, np.sqrt(len(groups)), generators)
    with pytest.raises(MeasureError, match="5 MHz"):
        plot_model_curves.transistor_shares(path, groups)
    write_shares(path, 5e6, np.sqrt(len(groups)), generators)
    path.write_text(path.read_text().replace("onoise_spectrum =", "onoise_spectrum"))
    with pytest.raises(MeasureError):
        plot_model_curves.transistor_shares(path, groups)

    # Names from another hierarchy match no group
    generators = {"n.xamp.xq1.nr1": 1.0}
    write_shares(path, 5e6, 1.0, generators)
    with pytest.raises(MeasureError, match="no device of"):
        plot_model_curves.transistor_shares(path, groups)
