"""Bench post-processing tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from kotar import post  # noqa: E402
from kotar.measure import MeasureError  # noqa: E402

TONE = 5e6
OMEGA = 2 * np.pi * TONE
FIGURE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")


def ragged_grid(stop, smallest, largest, seed=1, corners=(), start=0.0):
    """Return a time grid from start to stop with random steps, like a transient.

    The grid also holds the corner times given, as ngspice steps onto the
    corners of its sources.
    """
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2.2 * (stop - start) / (smallest + largest)) + 10)
    time = start + np.concatenate(([0], np.cumsum(steps)))
    return np.union1d(np.append(time[time < stop], stop), corners)


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_shares(folder, case, first=0.6, second=0.8, name=None, frequency=5e6):
    """Write a noise print of two devices, each with its parts, over a total of 1 V/sqrt(Hz)."""
    lines = [
        f"frequency = {frequency:.10e}",
        "inoise_spectrum = 1.0000000000e-09",
        "onoise_spectrum = 1.0000000000e+00",
        f"onoise_q.xdut.xloop.xcore.xq1a.qnpn13g2 = {first:.10e}",
        f"onoise_q.xdut.xloop.xcore.xq1a.qnpn13g2_ib = {0.9 * first:.10e}",
        f"onoise_n.xdut.xloop.xout.xre5.nr1 = {second:.10e}",
        f"onoise_n.xdut.xloop.xout.xre5.nr1_body thermal noise = {0.9 * second:.10e}",
        "onoise_n.xdut.xloop.xbias.xma.nsg13_lv_pmos_flicker = 0.0000000000e+00",
    ]
    (Path(folder) / (name or f"noise_shares_{case}.txt")).write_text("\n".join(lines) + "\n")


NOISE_POINTS = (1, 2, 5, 10, 20, 40)


def write_noise_points(folder, case, inoise=lambda point: 1e-9):
    """Write the spectrum and shares files of one range at every point of the noise bench."""
    for point in NOISE_POINTS:
        suffix = "" if point == 5 else f"_{point}mhz"
        write_wrdata(Path(folder) / f"noise_{case}{suffix}.dat", ["frequency", "inoise_spectrum"],
                     [[point * 1e6], [inoise(point)]])
        write_shares(folder, case, name=f"noise_shares_{case}{suffix}.txt", frequency=point * 1e6)


def run(bench, folder, monkeypatch, capsys):
    """Run the command in-process and return its exit code, figures and output."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        if " = " in line:
            match = FIGURE.fullmatch(line)
            assert match, f"stray figure line: {line}"
            figures[match[1]] = float(match[2])
    print(f"post {bench}: exit {code}, {figures or err.strip()}")
    return code, figures, out, err


# Reader


def test_reader_reads_a_transient_sample():
    names, data = post.read_wrdata(CASES / "sample_tran.dat", "time", 4)
    print(f"transient sample: {names}, {len(data)} rows")
    assert names == ["time", "v(out)", "v(in)", "i(v1)"]
    assert data[-1, 0] == pytest.approx(400e-9)
    assert data[0, 1:3] == pytest.approx([0.5, 0.5])


def test_reader_reads_complex_ac_pairs():
    names, data = post.read_wrdata(CASES / "sample_ac.dat", "frequency", 5)
    print(f"ac sample: {names}, {len(data)} rows")
    assert names[1:] == ["v(out)", "v(out)", "i(v1)", "i(v1)"]
    vout = data[:, 1] + 1j * data[:, 2]
    expected = 1 / (1 + 1j * data[:, 0] / 5e6)
    assert np.max(np.abs(vout - expected)) < 1e-6


def test_reader_checks_the_names():
    names, _ = post.read_wrdata(CASES / "sample_tran.dat", "time", names=["v(out)", "v(in)", "i(v1)"])
    assert names == ["time", "v(out)", "v(in)", "i(v1)"]
    names, _ = post.read_wrdata(CASES / "sample_ac.dat", "frequency",
                                names=["v(out)", "v(out)", "i(v1)", "i(v1)"])
    assert names[1:] == ["v(out)", "v(out)", "i(v1)", "i(v1)"]
    for wrong in (["v(in)", "v(out)", "i(v1)"], ["v(out)", "v(in)"], ["v(out)", "i(v1)"]):
        print(f"expecting {wrong} in sample_tran.dat")
        with pytest.raises(MeasureError, match="columns"):
            post.read_wrdata(CASES / "sample_tran.dat", "time", names=wrong)


def test_reader_reads_a_noise_sample():
    _, data = post.read_wrdata(CASES / "sample_noise.dat", "frequency", 2, rows=1)
    expected = np.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    print(f"noise sample: {data[0, 1]:.5g} V/sqrt(Hz), expected {expected:.5g}")
    assert data[0, 0] == pytest.approx(5e6)
    assert data[0, 1] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a) v(b) i(c)\n", "points"),
    (" time v(a) v(b) i(c)\n 0 1 2 3\n 1e-9 1 2 3\n", "points"),
    (" time v(a) v(b) i(c)\n 0 1 2 3\n 1e-9 1 2\n" + " 2e-9 1 2 3\n" * 10, "fields"),
    (" time v(a) v(b) i(c)\n" + " 0 1 2 3\n 1e-9 1 two 3\n" * 6, "not numeric"),
    (" time v(a) v(b) i(c)\n" + "".join(f" {k}e-9 1 nan 3\n" for k in range(12)), "not finite"),
    (" time v(a) v(b)\n" + "".join(f" {k}e-9 1 2\n" for k in range(12)), "columns"),
    (" frequency v(a) v(b) i(c)\n" + "".join(f" {k}e-9 1 2 3\n" for k in range(12)), "header"),
    ("".join(f" {k}e-9 1 2 3\n" for k in range(12)), "header"),
    (" time v(a) v(b) i(c)\n" + "".join(f" {k % 7}e-9 1 2 3\n" for k in range(12)), "increase"),
    (" time v(a) v(b) i(c)\n" + "".join(f" {k - (k > 6)}e-9 1 2 3\n" for k in range(12)),
     "increase at line 9"),
])
def test_reader_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "thd_r50.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        post.read_wrdata(path, "time", 4, rows=10)


# Command


def test_command_needs_signoff_dir_and_a_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["vce"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert post.main(["nonesuch"]) == 2
    assert post.main([]) == 2


def test_command_runs_as_a_module(tmp_path):
    for case in ("r50", "r200"):
        write_noise_points(tmp_path, case, lambda point: 0.0)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "kotar.post", "noise"], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert "nf_r200_db = 0" in result.stdout.splitlines()

    env.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "-m", "kotar.post", "noise"], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0


# Distortion


THD_NAMES = ["time", "vload", "vd", "im4", "vsdmf", "vsdm4",
             "vceq3a1", "vceq3a2", "vceq3a3", "vceq3a4"]

# Known levels of each case over the last 10 periods, with the least Q3A on
# a different unit in each case
THD_LEVELS = {
    "r50": {"vd": 0.3, "im4": 2.0e-3, "vsdmf": 0.45, "vsdm4": 0.5, "q3a": (0.9, 0.8, 0.85, 0.95)},
    "r200": {"vd": 0.55, "im4": 1.2e-3, "vsdmf": 0.35, "vsdm4": 0.62, "q3a": (0.75, 0.9, 0.95, 0.7)},
}


THD_START = 33.6e-6


def write_thd(folder, case, harmonics=(), swing=0.5, stop=36e-6, largest=1e-9, order=None,
              start=THD_START):
    """Write thd_CASE.dat with a load tone of swing Vpp and (order, level) harmonics.

    Every column dips early, before the last 10 periods, so a figure taken
    over the whole record would show it.
    """
    levels = THD_LEVELS[case]
    time = ragged_grid(stop, 0.2e-9, largest, seed=len(case), start=start)
    phase = OMEGA * time
    early = np.exp(-(((time - start - 0.2e-6) / 20e-9) ** 2))
    columns = {
        "vload": 0.9 + swing / 2 * (np.sin(phase) + sum(level * np.sin(k * phase + k)
                                                        for k, level in harmonics)) - early,
        "vd": 1.4 + levels["vd"] * np.sin(phase + 2.0) - early,
        "im4": levels["im4"] + 0.5e-3 * np.cos(phase) - 1e-3 * early,
        "vsdmf": levels["vsdmf"] + 0.1 + 0.1 * np.sin(phase + 1.0) - early,
        "vsdm4": levels["vsdm4"] + 0.15 + 0.15 * np.sin(phase - 1.0) - early,
    }
    for unit, least in enumerate(levels["q3a"], start=1):
        columns[f"vceq3a{unit}"] = least + 0.2 + 0.2 * np.sin(phase + unit) - early
    names = order or THD_NAMES
    write_wrdata(folder / f"thd_{case}.dat", names, [time] + [columns[name] for name in names[1:]])


def test_thd_bench(tmp_path, monkeypatch, capsys):
    write_thd(tmp_path, "r50", [(2, 0.01), (3, 0.005)])
    write_thd(tmp_path, "r200", [(9, 0.003)])
    code, figures, out, _ = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thd_r50_dbc"] == pytest.approx(10 * np.log10(1.25e-4), abs=0.02)
    assert figures["thd_r200_dbc"] == pytest.approx(20 * np.log10(0.003), abs=0.1)
    for case, levels in THD_LEVELS.items():
        print(f"checking the {case} levels")
        assert figures[f"d_swing_{case}_vpp"] == pytest.approx(2 * levels["vd"], abs=1e-3)
        assert figures[f"m4_min_{case}_ma"] == pytest.approx(levels["im4"] * 1e3 - 0.5, abs=1e-3)
        assert figures[f"mf_vsd_min_{case}_v"] == pytest.approx(levels["vsdmf"], abs=1e-3)
        assert figures[f"m4_vsd_min_{case}_v"] == pytest.approx(levels["vsdm4"], abs=1e-3)
        assert figures[f"q3a_vce_min_{case}_v"] == pytest.approx(min(levels["q3a"]), abs=1e-3)
    assert "least Vce on q3a2" in out and "least Vce on q3a4" in out


@pytest.mark.parametrize("case", ["r50", "r200"])
@pytest.mark.parametrize("start, stop, largest, message", [
    (34.1e-6, 36e-6, 1e-9, "periods need"),
    (THD_START, 35.9e-6, 1e-9, "before its planned end at 36 us"),
    (THD_START, 36e-6, 8e-9, "time step"),
])
def test_thd_bench_refuses_short_or_coarse_records(tmp_path, monkeypatch, capsys, case, start,
                                                   stop, largest, message):
    write_thd(tmp_path, "r50", [(2, 0.01)])
    write_thd(tmp_path, "r200", [(2, 0.01)])
    write_thd(tmp_path, case, [(2, 0.01)], stop=stop, largest=largest, start=start)
    code, figures, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"thd_{case}.dat" in err and message in err


@pytest.mark.parametrize("case", ["r50", "r200"])
@pytest.mark.parametrize("swing", [0.1, 0.46, 0.54])
def test_thd_bench_needs_500_mvpp(tmp_path, monkeypatch, capsys, case, swing):
    write_thd(tmp_path, "r50", [(2, 0.01)])
    write_thd(tmp_path, "r200", [(2, 0.01)])
    write_thd(tmp_path, case, [(2, 0.01)], swing=swing)
    code, figures, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"thd_{case}.dat" in err and "475 to 525 mVpp needed" in err


def test_thd_bench_refuses_swapped_columns(tmp_path, monkeypatch, capsys):
    write_thd(tmp_path, "r50", [(2, 0.01)])
    swapped = ["time", "vd", "vload"] + THD_NAMES[3:]
    write_thd(tmp_path, "r200", [(2, 0.01)], order=swapped)
    code, figures, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "thd_r200.dat has the columns 'vd vload" in err


def test_thd_bench_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    write_thd(tmp_path, "r50", [(2, 0.01)])
    code, figures, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "thd_r200.dat is missing" in err


# Distortion against level


def write_sweep(folder, case, swing, harmonics=(), stop=36e-6, largest=1e-9, start=THD_START):
    """Write thd_sweep_CASE.dat with a load tone of swing Vpp and (order, level) harmonics."""
    time = ragged_grid(stop, 0.2e-9, largest, seed=len(case) + 3, start=start)
    phase = OMEGA * time
    tone = np.sin(phase) + sum(level * np.sin(k * phase + k) for k, level in harmonics)
    write_wrdata(folder / f"thd_sweep_{case}.dat", ["time", "vload"],
                 [time, 0.33 + swing / 2 * tone])


def test_thd_sweep_bench(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path, "r50", 0.3, [(2, 0.01)])
    write_sweep(tmp_path, "r200", 0.7, [(3, 0.05)])
    code, figures, _, _ = run("thd_sweep", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thd_r50_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["thd_r200_dbc"] == pytest.approx(20 * np.log10(0.05), abs=0.05)

    # Take the swing of the distorted tone from its formula
    phase = np.linspace(0, 2 * np.pi, 100001)
    expected = 0.35 * np.ptp(np.sin(phase) + 0.05 * np.sin(3 * phase + 3))
    print(f"expected swing {expected * 1e3:.2f} mVpp")
    assert figures["load_r50_vpp"] == pytest.approx(0.3, abs=1e-3)
    assert figures["load_r200_vpp"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("garble, message", [
    (None, "thd_sweep_r200.dat is missing"),
    (lambda text: text.replace("e-", "x-", 1), "thd_sweep_r200.dat line 2 is not numeric"),
    (lambda text: text.replace("vload", "vd", 1), "thd_sweep_r200.dat has the columns 'vd'"),
])
def test_thd_sweep_bench_refuses_bad_files(tmp_path, monkeypatch, capsys, garble, message):
    write_sweep(tmp_path, "r50", 0.3, [(2, 0.01)])
    path = tmp_path / "thd_sweep_r200.dat"
    if garble:
        write_sweep(tmp_path, "r200", 0.7, [(3, 0.05)])
        path.write_text(garble(path.read_text()))
    code, figures, _, err = run("thd_sweep", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in err


@pytest.mark.parametrize("start, stop, largest, message", [
    (34.1e-6, 36e-6, 1e-9, "periods need"),
    (THD_START, 35.9e-6, 1e-9, "before its planned end at 36 us"),
    (THD_START, 36e-6, 8e-9, "time step"),
])
def test_thd_sweep_bench_refuses_short_or_coarse_records(tmp_path, monkeypatch, capsys, start,
                                                         stop, largest, message):
    write_sweep(tmp_path, "r50", 0.3, [(2, 0.01)], stop=stop, largest=largest, start=start)
    write_sweep(tmp_path, "r200", 0.7, [(3, 0.05)])
    code, figures, _, err = run("thd_sweep", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "thd_sweep_r50.dat" in err and message in err


# Noise


def source_noise(resistance, figure_db):
    """Return the input-referred noise density that gives a noise figure."""
    return np.sqrt(4 * 1.380649e-23 * 290 * resistance * (10 ** (figure_db / 10) - 1))


def test_noise_bench(tmp_path, monkeypatch, capsys):
    # every point has its own figure, 50 ohm rising and 200 ohm falling with frequency
    r50 = dict(zip(NOISE_POINTS, (7.0, 4.5, 3.0, 3.5, 3.7, 4.1)))
    r200 = dict(zip(NOISE_POINTS, (3.2, 1.9, 1.5, 1.4, 1.45, 1.65)))
    write_noise_points(tmp_path, "r50", lambda point: source_noise(50, r50[point]))
    write_noise_points(tmp_path, "r200", lambda point: source_noise(200, r200[point]))
    write_wrdata(tmp_path / "noise_r50.dat", ["frequency", "inoise_spectrum"],
                 [[1e6, 5e6, 10e6], [1e-9, source_noise(50, 3.0), 1e-9]])
    write_shares(tmp_path, "r50", 0.6, 0.8)
    write_shares(tmp_path, "r200", 0.8, 0.6)
    code, figures, out, _ = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["nf_r50_db"] == pytest.approx(3.0, abs=1e-4)
    assert figures["nf_r200_db"] == pytest.approx(1.5, abs=1e-4)
    for point in NOISE_POINTS:
        assert figures[f"nf_r50_{point}mhz_db"] == pytest.approx(r50[point], abs=1e-4)
        assert figures[f"nf_r200_{point}mhz_db"] == pytest.approx(r200[point], abs=1e-4)
    assert ("noise_shares_r50.txt: largest shares of the output noise power: "
            "xdut.xloop.xout.xre5 64.0%, xdut.xloop.xcore.xq1a 36.0%") in out
    assert ("noise_shares_r200.txt: largest shares of the output noise power: "
            "xdut.xloop.xcore.xq1a 64.0%, xdut.xloop.xout.xre5 36.0%") in out


@pytest.mark.parametrize("shares_file", ["noise_shares_r200.txt", "noise_shares_r50_2mhz.txt"])
@pytest.mark.parametrize("garble, message", [
    (None, "is missing"),
    ("onoise_spectrum = 1.0", "no noise contribution"),
    ("", "empty"),
    ("onoise_n.xdut.xloop.xout.xre5.nr1 = 0.8\n", "no onoise_spectrum line"),
    ("onoise_spectrum = 1.0\nonoise_n.xdut.xloop.xout.xre5.nr1 = 0.5\n", "add up to 25.0%"),
    ("onoise_spectrum = 1.0\nonoise_n.xdut.xloop.xout.xre5.nr1 0.8\n", "line 2 is not name"),
    ("onoise_spectrum = 1.0\nonoise_n.xdut.xloop.xout.xre5.nr1 = big\n", "line 2 is not name"),
])
def test_noise_bench_refuses_bad_shares(tmp_path, monkeypatch, capsys, garble, message,
                                        shares_file):
    for case in ("r50", "r200"):
        write_noise_points(tmp_path, case)
    if garble is None:
        (tmp_path / shares_file).unlink()
    else:
        (tmp_path / shares_file).write_text(garble)
    code, figures, _, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert shares_file in err and message in err


def test_noise_bench_checks_the_names(tmp_path, monkeypatch, capsys):
    for case in ("r50", "r200"):
        write_noise_points(tmp_path, case)
    write_wrdata(tmp_path / "noise_r200.dat", ["frequency", "onoise_spectrum"], [[5e6], [1e-9]])
    code, figures, _, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "noise_r200.dat has the columns 'onoise_spectrum'" in err


@pytest.mark.parametrize("spectrum, point", [("noise_r50.dat", "5"), ("noise_r200.dat", "5"),
                                             ("noise_r50_2mhz.dat", "2"),
                                             ("noise_r200_40mhz.dat", "40")])
def test_noise_bench_needs_every_point(tmp_path, monkeypatch, capsys, spectrum, point):
    for case in ("r50", "r200"):
        write_noise_points(tmp_path, case)
    write_wrdata(tmp_path / spectrum, ["frequency", "inoise_spectrum"], [[4e6], [1e-9]])
    code, figures, _, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"{spectrum} has no point at {point} MHz" in err


@pytest.mark.parametrize("spectrum", ["noise_r50_1mhz.dat", "noise_r200_20mhz.dat"])
def test_noise_bench_fails_on_a_missing_point(tmp_path, monkeypatch, capsys, spectrum):
    for case in ("r50", "r200"):
        write_noise_points(tmp_path, case)
    (tmp_path / spectrum).unlink()
    code, figures, _, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"{spectrum} is missing" in err


# Loop stability


def run_loop_probe(folder):
    """Run the known-answer probe deck in folder and return its data file."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the loop probe test"
    shutil.copy(CASES / "loop_probe.sp", folder)
    result = subprocess.run([ngspice, "-b", "loop_probe.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "loop_r50_test.dat"


def two_pole_answer(gain=100.0, first=1e5, second=5e6):
    """Return the crossover and phase margin of gain / ((1 + s/first)(1 + s/second))."""
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))
    return crossover, margin


def test_loop_probe_deck_gives_the_known_margin(tmp_path):
    frequency, ratio = post.read_loop(run_loop_probe(tmp_path))
    (crossover, margin), = post.measure.phase_margins(frequency, ratio)
    expected_crossover, expected_margin = two_pole_answer()
    print(f"probe deck: {margin:.3f} deg at {crossover / 1e6:.4f} MHz, "
          f"expected {expected_margin:.3f} deg at {expected_crossover / 1e6:.4f} MHz")
    assert margin == pytest.approx(expected_margin, abs=1.0)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def write_probe(path, frequency, ratio):
    """Write the probe quantities of a loaded transconductor whose return ratio is ratio."""
    gy, gx = 1e-3, 3e-3
    total = gy + ratio * (gx + gy) + gx
    quantities = [gy / total, -gy * gx / total, 1 / total, (gy + ratio * (gx + gy)) / total]
    columns = [frequency]
    for quantity in quantities:
        columns += [quantity.real, quantity.imag]
    names = ["frequency"] + [name for name in ("vx1", "ivt1", "vx2", "ivt2") for _ in range(2)]
    write_wrdata(path, names, columns)


def write_loop(path, margin):
    """Write a probe file for T = 1000 / (1 + s / 1 kHz) with extra delay for margin."""
    frequency = np.logspace(2, 9, 281)
    crossover = 1e3 * np.sqrt(1e6 - 1)
    lag = np.radians(90 - np.degrees(np.arctan(1e3)) - margin + 90) / crossover
    write_probe(path, frequency, 1e3 / (1 + 1j * frequency / 1e3) * np.exp(-1j * lag * frequency))


# |T| in dB and the phase of T at these decades give three unity crossings, at
# 10^7.2 and 10^8.25 Hz falling and at 10^7.75 Hz rising, none on a kink.
CROSSING_DECADES = (7.2, 7.75, 8.25)
KINK_DECADES = (2.0, 6.0, 7.5, 8.0, 8.5, 9.5)
KINK_LEVELS_DB = (40.0, 40.0, -10.0, 10.0, -10.0, -40.0)
KINK_PHASES = {
    "lower first": (-100.0, -100.0, -150.0, -40.0, -200.0, -250.0),
    "lower last": (-100.0, -100.0, -125.0, -65.0, -215.0, -260.0),
}


def write_three_crossings(path, order):
    """Write a probe file whose falling crossings have margins 40 and 60 deg in order."""
    decade = 2.0 + np.arange(750) / 100
    level = np.interp(decade, KINK_DECADES, KINK_LEVELS_DB)
    phase = np.interp(decade, KINK_DECADES, KINK_PHASES[order])
    write_probe(path, 10**decade, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))


def write_loop_cases(folder, margin=70.0):
    """Write every case of the loop bench with one crossing at margin."""
    for cases in post.LOOP_CASES.values():
        for case in cases:
            write_loop(folder / f"loop_{case}.dat", margin)
    write_loop(folder / "loop_bias.dat", margin)


@pytest.mark.parametrize("order, margins", [("lower first", (40.0, 85.0, 60.0)),
                                            ("lower last", (60.0, 85.0, 40.0))])
def test_loop_case_takes_the_worst_crossing(tmp_path, order, margins):
    path = tmp_path / "loop_r50_tx05.dat"
    write_three_crossings(path, order)
    worst, crossover, _, _, crossings = post.loop_case(path)
    print(f"{order}: crossings {[(round(f / 1e6, 2), round(m, 2)) for f, m in crossings]}")
    assert [f for f, _ in crossings] == pytest.approx([10**d for d in CROSSING_DECADES],
                                                      rel=1e-6)
    assert [m for _, m in crossings] == pytest.approx(margins, abs=1e-6)
    assert worst == pytest.approx(40.0, abs=1e-6)
    assert crossover == pytest.approx(10**8.25, rel=1e-6)


@pytest.mark.parametrize("order", ["lower first", "lower last"])
def test_loop_bench_takes_the_worst_crossing_of_a_case(tmp_path, monkeypatch, capsys, order):
    write_loop_cases(tmp_path)
    write_three_crossings(tmp_path / "loop_r50_tx05.dat", order)
    write_three_crossings(tmp_path / "loop_r200_open.dat", order)
    code, figures, _, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pm_r50_deg"] == pytest.approx(40.0, abs=1e-4)
    assert figures["pm_r50_tx05_deg"] == pytest.approx(40.0, abs=1e-4)
    assert figures["pm_r50_tx10_deg"] == pytest.approx(70.0, abs=0.2)
    assert figures["pm_r200_deg"] == pytest.approx(40.0, abs=1e-4)
    assert figures["fc_r200_open_mhz"] == pytest.approx(10**8.25 / 1e6, rel=1e-6)


@pytest.mark.parametrize("margins", [(60.0, 45.0), (45.0, 60.0)])
def test_loop_bench_takes_the_worst_case(tmp_path, monkeypatch, capsys, margins):
    write_loop_cases(tmp_path)
    run_loop_probe(tmp_path).rename(tmp_path / "loop_r50_ref.dat")
    write_loop(tmp_path / "loop_r50_open.dat", margins[0])
    write_loop(tmp_path / "loop_r50_tx15.dat", margins[1])
    write_loop(tmp_path / "loop_r200_ref.dat", 55.0)
    write_loop(tmp_path / "loop_r200_tx.dat", 65.0)
    write_loop(tmp_path / "loop_bias.dat", 50.0)
    code, figures, out, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    _, expected_margin = two_pole_answer()
    assert figures["pm_r50_deg"] == pytest.approx(min(expected_margin, *margins), abs=0.2)
    assert figures["pm_r50_ref_deg"] == pytest.approx(expected_margin, abs=1.0)
    assert figures["pm_r200_deg"] == pytest.approx(55.0, abs=0.2)
    assert figures["pm_bias_deg"] == pytest.approx(50.0, abs=0.2)
    assert figures["fc_r50_open_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["fc_bias_khz"] == pytest.approx(1e3, rel=1e-3)
    assert figures["t40_r50_ref_db"] == pytest.approx(-30.170, abs=0.05)
    assert figures["t40_r200_tx_db"] == pytest.approx(20 * np.log10(1e3 / np.hypot(1, 4e4)),
                                                      abs=0.01)
    assert "t40_bias_db" not in figures


@pytest.mark.parametrize("case", [case for cases in post.LOOP_CASES.values() for case in cases]
                         + ["bias"])
def test_loop_bench_fails_on_a_missing_case(tmp_path, monkeypatch, capsys, case):
    write_loop_cases(tmp_path)
    write_loop(tmp_path / "loop_r50_open.dat", 30.0)
    (tmp_path / f"loop_{case}.dat").unlink()
    code, figures, _, err = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"loop_{case}.dat missing" in err


def test_loop_bench_reads_only_its_own_cases(tmp_path, monkeypatch, capsys):
    write_loop_cases(tmp_path)
    write_loop(tmp_path / "loop_r50_extra.dat", 30.0)
    code, figures, _, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pm_r50_deg"] == pytest.approx(70.0, abs=0.2)


def write_shaped(path, decades, levels_db, phases, start=2.0, stop=9.0):
    """Write a probe file whose |T| in dB and phase are linear between the decades given."""
    decade = np.linspace(start, stop, int(round((stop - start) * 40)) + 1)
    level = np.interp(decade, decades, levels_db)
    phase = np.interp(decade, decades, phases)
    write_probe(path, 10**decade, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))


# |T| falls from 80 dB at 100 Hz through 1 at 1 MHz. Below the crossover the
# phase dips to the value given at 10 kHz, and above it the phase lies 5 deg
# from -180, which the low band must ignore.
LOW_BAND_DECADES = (2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 9.0)
LOW_BAND_LEVELS_DB = (80.0, 60.0, 40.0, 20.0, 0.0, -20.0, -60.0)


def write_low_band(path, dip):
    phases = (-90.0, -120.0, dip, -120.0, -100.0, -175.0, -185.0)
    write_shaped(path, LOW_BAND_DECADES, LOW_BAND_LEVELS_DB, phases)


# A dip to -200 passes through -180 exactly on a point of the sweep
@pytest.mark.parametrize("dip, expected", [(-200.0, 0.0), (-157.0, 23.0), (-100.0, 60.0)])
def test_signal_loop_low_band_margin(tmp_path, dip, expected):
    path = tmp_path / "loop_r50_open.dat"
    write_low_band(path, dip)
    worst, crossover, low_band, _, _, crossings = post.signal_loop_case(path)
    print(f"dip {dip}: low band {low_band:.3f} deg, crossings {crossings}")
    assert crossover == pytest.approx(1e6, rel=1e-3)
    assert worst == pytest.approx(80.0, abs=1e-4)
    assert low_band == pytest.approx(expected, abs=1e-3)


def test_signal_loop_margin_does_not_depend_on_the_start_turn(tmp_path):
    # T negative at the lowest frequency, as with a servo that dominates there
    path = tmp_path / "loop_r50_open.dat"
    phases = (182.0, 240.0, 210.0, 240.0, 260.0, 185.0, 175.0)
    write_shaped(path, LOW_BAND_DECADES, LOW_BAND_LEVELS_DB, phases)
    worst, crossover, low_band, _, _, _ = post.signal_loop_case(path)
    print(f"start near 180: margin {worst:.3f} deg, low band {low_band:.3f} deg")
    assert worst == pytest.approx(80.0, abs=1e-4)
    assert low_band == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("order", [(-157.0, -165.0), (-165.0, -157.0)])
def test_loop_bench_takes_the_worst_low_band(tmp_path, monkeypatch, capsys, order):
    write_loop_cases(tmp_path)
    write_low_band(tmp_path / "loop_r50_ref.dat", order[0])
    write_low_band(tmp_path / "loop_r50_tx15.dat", order[1])
    write_low_band(tmp_path / "loop_r200_tx.dat", -160.0)
    code, figures, _, _ = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pm_low_band_r50_deg"] == pytest.approx(15.0, abs=1e-4)
    assert figures["pm_low_band_r50_ref_deg"] == pytest.approx(23.0 if order[0] == -157.0
                                                               else 15.0, abs=1e-4)
    assert figures["pm_low_band_r200_deg"] == pytest.approx(20.0, abs=1e-4)
    assert figures["pm_low_band_r200_tx_deg"] == pytest.approx(20.0, abs=1e-4)
    assert figures["pm_low_band_r200_open_deg"] > 60.0


@pytest.mark.parametrize("case", ["r50_tx10", "r200_ref"])
def test_loop_bench_refuses_a_sweep_from_above_100_hz(tmp_path, monkeypatch, capsys, case):
    write_loop_cases(tmp_path)
    write_shaped(tmp_path / f"loop_{case}.dat", LOW_BAND_DECADES, LOW_BAND_LEVELS_DB,
                 (-90.0, -120.0, -120.0, -120.0, -100.0, -175.0, -185.0), start=3.0)
    code, figures, _, err = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"loop_{case}.dat: the sweep starts at 1000 Hz, above 100 Hz" in err


def test_loop_bench_refuses_a_loop_without_gain(tmp_path, monkeypatch, capsys):
    write_loop_cases(tmp_path)
    write_shaped(tmp_path / "loop_r50_open.dat", (2.0, 9.0), (-1.0, -60.0), (-90.0, -180.0))
    code, figures, _, err = run("loop", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "not above 1" in err


def test_loop_bench_refuses_real_columns(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loop_r50_a.dat", 60.0)
    text = (tmp_path / "loop_r50_a.dat").read_text().replace("vx1             vx1", "vx1 va2", 1)
    (tmp_path / "loop_r50_a.dat").write_text(text)
    with pytest.raises(MeasureError, match="complex"):
        post.read_loop(tmp_path / "loop_r50_a.dat")


# Start-up


IDLE_LOAD = 0.33
ENTRY_KICK = 0.6


def write_startup(folder, pd_current, release_tau, stop=70e-6, kick=ENTRY_KICK):
    """Write startup.dat: a 10 us supply ramp, then PD high from 40 to 50 us.

    The load idles at 0.33 V and takes a kick of kick volts 0.2 us into the PD entry.
    """
    time = ragged_grid(stop, 1e-9, 20e-9, seed=21,
                       corners=[10e-6, 40e-6, 40.001e-6, 40.005e-6, 40.01e-6,
                                50e-6, 50.001e-6, 50.005e-6, 50.01e-6])
    ramp_end, assert_at, release = 9.99e-6, 40.005e-6, 50.005e-6
    vddx = 2.5 * np.clip(time / 10e-6, 0, 1)
    pdx = 1.2 * (np.clip((time - 40e-6) / 10e-9, 0, 1) - np.clip((time - 50e-6) / 10e-9, 0, 1))
    ramp = np.maximum(time - ramp_end, 0)
    woken = np.maximum(time - release, 0)
    running = (time >= ramp_end) & (time < assert_at)
    idd = np.select([time < ramp_end, running, time < release],
                    [2e-3 * time / ramp_end, 2e-3 * (1 + 0.5 * np.exp(-ramp / 1e-6)), pd_current],
                    2e-3 * (1 - 0.9 * np.exp(-woken / 0.3e-6)))
    entry = kick * np.exp(-(((time - 40.2e-6) / 100e-9) ** 2))
    load = np.select([time < ramp_end, running, time < release],
                     [0, IDLE_LOAD + 0.1 * np.exp(-ramp / 0.5e-6), entry],
                     IDLE_LOAD * (1 - np.exp(-woken / release_tau)))
    write_wrdata(folder / "startup.dat", ["time", "idd", "vout", "vddx", "pdx"],
                 [time, idd, vddx - load, vddx, pdx])


def write_pdramp(folder, pd_current, release_tau, stop=60e-6, overshoot=0.0):
    """Write startup_pdramp.dat: a 10 us supply ramp with PD high until 40 us.

    The load wakes to 0.33 V with a bump of overshoot volts 5 us after the release.
    """
    time = ragged_grid(stop, 1e-9, 20e-9, seed=22,
                       corners=[10e-6, 40e-6, 40.001e-6, 40.005e-6, 40.01e-6])
    release = 40.005e-6
    vddx = 2.5 * np.clip(time / 10e-6, 0, 1)
    pdx = 1.2 * (1 - np.clip((time - 40e-6) / 10e-9, 0, 1))
    woken = np.maximum(time - release, 0)
    idd = np.where(time < release, pd_current, 2e-3 * (1 - 0.9 * np.exp(-woken / 0.3e-6)))
    load = np.where(time < release, 0, IDLE_LOAD * (1 - np.exp(-woken / release_tau))
                    + overshoot * np.exp(-(((woken - 5e-6) / 0.1e-6) ** 2)))
    write_wrdata(folder / "startup_pdramp.dat", ["time", "idd", "vout", "vddx", "pdx"],
                 [time, idd, vddx - load, vddx, pdx])


def write_ramp(folder, ramp, tau, stop=None, pd_pulse=False):
    """Write the record of a ramp of ramp seconds with PD low, settling with tau."""
    stop = stop or {1e-6: 25e-6, 100e-6: 125e-6}[ramp]
    name = {1e-6: "startup_ramp1us.dat", 100e-6: "startup_ramp100us.dat"}[ramp]
    time = ragged_grid(stop, 1e-9, 20e-9, seed=23, corners=[ramp])
    vddx = 2.5 * np.clip(time / ramp, 0, 1)
    pdx = 1.2 * ((time > 0.5 * stop) & (time < 0.6 * stop)) if pd_pulse else 0 * time
    after = np.maximum(time - ramp, 0)
    idd = 2e-3 * np.clip(time / ramp, 0, 1) * (1 + 0.5 * np.exp(-after / tau))
    load = np.where(time < ramp, 0, IDLE_LOAD * (1 - np.exp(-after / tau)))
    write_wrdata(folder / name, ["time", "idd", "vout", "vddx", "pdx"],
                 [time, idd, vddx - load, vddx, pdx])


def write_startup_set(folder, currents=(5e-6, 8e-6), taus=(0.5e-6, 0.8e-6), ramp_taus=(1e-6, 2e-6),
                      **options):
    """Write the four startup records."""
    write_startup(folder, currents[0], taus[0], **options.get("startup", {}))
    write_pdramp(folder, currents[1], taus[1], **options.get("pdramp", {}))
    write_ramp(folder, 1e-6, ramp_taus[0], **options.get("ramp1us", {}))
    write_ramp(folder, 100e-6, ramp_taus[1], **options.get("ramp100us", {}))


def settle_by_load(tau):
    """Return the time for the load to settle within 5 mV after a step of IDLE_LOAD."""
    return tau * np.log(IDLE_LOAD / 5e-3)


@pytest.mark.parametrize("currents, taus", [((5e-6, 8e-6), (0.5e-6, 0.8e-6)),
                                            ((8e-6, 5e-6), (0.8e-6, 0.5e-6))])
@pytest.mark.parametrize("ramp_taus", [(1e-6, 2e-6), (2e-6, 1e-6)])
def test_startup_bench(tmp_path, monkeypatch, capsys, currents, taus, ramp_taus):
    write_startup_set(tmp_path, currents, taus, ramp_taus)
    code, figures, _, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ramp_settle_us"] == pytest.approx(np.log(50), abs=0.005)
    # The ramp ends where the supply reaches 99.9% of its final value
    for (ramp, length), tau in zip((("1us", 1e-6), ("100us", 100e-6)), ramp_taus):
        assert figures[f"ramp_settle_{ramp}_us"] == pytest.approx(
            (max(settle_by_load(tau), tau * np.log(50)) + 1e-3 * length) * 1e6, abs=0.005)
    wake = max(max(taus) * 1e6 * np.log(IDLE_LOAD / 5e-3), 0.3 * np.log(90))
    assert figures["pd_settle_us"] == pytest.approx(wake, abs=0.005)
    assert figures["wake_us"] == pytest.approx(wake, abs=0.005)
    assert figures["pd_idd_ua"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("kick, overshoot", [(0.6, 0.2), (0.3, 0.45)])
def test_startup_bench_takes_the_load_peak(tmp_path, monkeypatch, capsys, kick, overshoot):
    write_startup_set(tmp_path, startup={"kick": kick}, pdramp={"overshoot": overshoot})
    code, figures, _, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["pd_load_peak_v"] == pytest.approx(max(kick, IDLE_LOAD + overshoot), abs=5e-3)


@pytest.mark.parametrize("record, planned", [("startup", 70), ("pdramp", 60), ("ramp1us", 25),
                                             ("ramp100us", 125)])
def test_startup_bench_refuses_a_record_cut_short(tmp_path, monkeypatch, capsys, record, planned):
    stop = (planned - 0.5) * 1e-6
    write_startup_set(tmp_path, **{record: {"stop": stop}})
    code, figures, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"ends at {planned - 0.5:g} us, before its planned end at {planned} us" in err


def test_startup_bench_refuses_pd_in_a_ramp_record(tmp_path, monkeypatch, capsys):
    write_startup_set(tmp_path, ramp100us={"pd_pulse": True})
    code, figures, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "startup_ramp100us.dat" in err and "PD goes high" in err


def test_startup_bench_refuses_swapped_files(tmp_path, monkeypatch, capsys):
    write_startup_set(tmp_path)
    shutil.copy(tmp_path / "startup_pdramp.dat", tmp_path / "startup.dat")
    code, _, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "startup.dat" in err


def test_startup_bench_checks_the_names(tmp_path, monkeypatch, capsys):
    write_startup_set(tmp_path)
    path = tmp_path / "startup_pdramp.dat"
    _, rows = path.read_text().split("\n", 1)
    path.write_text(" time vout idd vddx pdx\n" + rows)
    code, figures, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "startup_pdramp.dat has the columns 'vout idd vddx pdx'" in err


# Device stress


VCE_BASES = {"q1": 1.2, "q2": 1.3, "q3": 1.25}
MOS_BASES = {"vds": 0.3, "vgs": 0.6, "vgd": -0.3}
TONE_WINDOWS = ((46e-6, 51e-6), (52.5e-6, 57.5e-6))


def pulse(time, at, width=0.1e-6):
    """Return a Gaussian pulse of unit height centred on at."""
    return np.exp(-(((time - at) / width) ** 2))


def write_vce(folder, bump="q2", tone_dip="q1", outside_dip="q3", windows=TONE_WINDOWS,
              stop=86e-6, names=None, last="tone", bump_at=3e-6):
    """Write vce.dat with known peaks: a bump at bump_at, a dip at 48 us and a deeper one at 40 us."""
    time = np.linspace(0, stop, int(round(stop / 10e-9)) + 1)
    columns = {}
    for name, base in VCE_BASES.items():
        columns[name] = (base + 0.3 * (name == bump) * pulse(time, bump_at)
                         - 0.5 * (name == tone_dip) * pulse(time, 48e-6)
                         - 0.8 * (name == outside_dip) * pulse(time, 40e-6))
    tone = sum(((time >= begin) & (time <= end)).astype(float) for begin, end in windows)
    names = names or [f"vce_{name}" for name in columns]
    write_wrdata(folder / "vce.dat", ["time", *names, last], [time, *columns.values(), tone])


def write_mos(folder, vds_device="mp2", vds_peak=-1.25, stop=86e-6, start=0.0, drop=None,
              rename=None):
    """Write mos.dat for three devices, each kind with its own known largest magnitude."""
    time = np.linspace(start, stop, int(round((stop - start) / 10e-9)) + 1)
    peaks = {("vds", vds_device): (20e-6, vds_peak), ("vgs", "xbias.m3"): (70e-6, 0.97),
             ("vgd", "mp2"): (10e-6, -1.18)}
    names, columns = ["time"], [time]
    for device in ("mn1", "mp2", "xbias.m3"):
        for kind, base in MOS_BASES.items():
            name = f"{kind}_{device}"
            if name == drop:
                continue
            at, peak = peaks.get((kind, device), (0, base))
            names.append((rename or {}).get(name, name))
            columns.append(base + (peak - base) * pulse(time, at))
    write_wrdata(folder / "mos.dat", names, columns)


@pytest.mark.parametrize("bump, tone_dip, outside_dip", [("q2", "q1", "q3"), ("q3", "q3", "q1")])
@pytest.mark.parametrize("vds_device, vds_peak", [("mp2", -1.25), ("mn1", 1.31)])
def test_vce_bench(tmp_path, monkeypatch, capsys, bump, tone_dip, outside_dip, vds_device,
                   vds_peak):
    write_vce(tmp_path, bump, tone_dip, outside_dip)
    write_mos(tmp_path, vds_device, vds_peak)
    code, figures, out, _ = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(VCE_BASES[bump] + 0.3, abs=1e-6)
    assert figures["vce_min_tone_v"] == pytest.approx(VCE_BASES[tone_dip] - 0.5, abs=1e-6)
    assert figures["lv_vds_max_v"] == pytest.approx(abs(vds_peak), abs=1e-6)
    assert figures["lv_vgs_max_v"] == pytest.approx(0.97, abs=1e-6)
    assert figures["lv_vgd_max_v"] == pytest.approx(1.18, abs=1e-6)
    assert f"largest on {bump} at 3 us" in out
    assert f"least during a tone on {tone_dip} at 48 us" in out
    assert f"largest |vds| on {vds_device} at 20 us" in out
    assert "largest |vgs| on xbias.m3 at 70 us" in out
    assert "largest |vgd| on mp2 at 10 us" in out


@pytest.mark.parametrize("vce_options, mos_options, message", [
    ({"windows": TONE_WINDOWS[:1]}, {}, "not exactly two tone windows"),
    ({"windows": TONE_WINDOWS + ((60e-6, 61e-6),)}, {}, "not exactly two tone windows"),
    ({"stop": 3e-6}, {"stop": 3e-6}, "vce.dat ends at 3 us, before its planned end at 86 us"),
    ({}, {"stop": 80e-6}, "mos.dat ends at 80 us, before its planned end at 86 us"),
    ({}, {"start": 1e-6}, "mos.dat runs from 1 to 86 us"),
    ({"names": ["vce_q1", "v(c2)", "vce_q3"]}, {}, "'v(c2)' is not named vce_DEVICE"),
    ({"names": ["vce_q1", "vce_", "vce_q3"]}, {}, "'vce_' is not named vce_DEVICE"),
    ({"names": ["vce_q1", "vce_q1", "vce_q3"]}, {}, "names a device twice"),
    ({"last": "vce_tone"}, {}, "not 'tone'"),
    ({}, {"drop": "vgd_mp2"}, "has no vgd_mp2 column"),
    ({}, {"drop": "vds_mn1"}, "has no vds_mn1 column"),
    ({}, {"rename": {"vgs_mn1": "vgs_"}}, "'vgs_' is not named"),
    ({}, {"rename": {"vgs_mn1": "vbs_mn1"}}, "'vbs_mn1' is not named"),
    ({}, {"rename": {"vgs_mn1": "vgs_mp2"}}, "names vgs_mp2 twice"),
])
def test_vce_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, vce_options, mos_options,
                                       message):
    write_vce(tmp_path, **vce_options)
    write_mos(tmp_path, **mos_options)
    code, figures, _, err = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in err


@pytest.mark.parametrize("bump_at", [3e-6, 59.5e-6, 85e-6])
def test_vce_bench_takes_the_maximum_over_the_whole_record(tmp_path, monkeypatch, capsys,
                                                           bump_at):
    write_vce(tmp_path, "q3", bump_at=bump_at)
    write_mos(tmp_path)
    code, figures, out, _ = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(VCE_BASES["q3"] + 0.3, abs=1e-6)
    assert f"largest on q3 at {bump_at * 1e6:.4g} us" in out


def test_vce_bench_needs_both_files(tmp_path, monkeypatch, capsys):
    write_vce(tmp_path)
    code, figures, _, err = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "mos.dat is missing" in err


# Range settling


SETTLE_RANGE = (40e-6, 44e-6, 46e-6, 62e-6)


def expected_settle(step, final, tau):
    """Return the settling of a one-period amplitude after an exponential step."""
    half = 0.5 / TONE / tau
    return tau * np.log(abs(step) * np.sinh(half) / half / (0.01 * final))


def write_settle(folder, taus, edges=SETTLE_RANGE, stop=66e-6, pd_pulse=True):
    """Write settle.dat: 0.2 and 0.4 V amplitudes in turn, each step settling with its tau."""
    corners = [t + d for t in (*edges, 48e-6, 50e-6) for d in (0, 1e-9) if t + d < stop]
    time = ragged_grid(stop, 0.2e-9, 1e-9, seed=31, corners=corners, start=38e-6)
    rangex = 1.2 * sum(((-1) ** k * np.clip((time - edge) / 1e-9, 0, 1)
                        for k, edge in enumerate(edges)), np.zeros_like(time))
    pdx = 1.2 * (np.clip((time - 48e-6) / 1e-9, 0, 1) - np.clip((time - 50e-6) / 1e-9, 0, 1))
    amplitude = np.full_like(time, 0.2)
    for k, (edge, tau) in enumerate(zip(edges, taus)):
        after = time - edge - 0.5e-9
        target = 0.4 if k % 2 == 0 else 0.2
        settling = target + (0.6 - 2 * target) * np.exp(-np.maximum(after, 0) / tau)
        amplitude = np.where(after >= 0, settling, amplitude)
    if pd_pulse:
        powered_down = (time >= 48e-6) & (time < 50e-6)
        woken = np.maximum(time - 50e-6, 0)
        amplitude = np.where(powered_down, 0.01, amplitude)
        amplitude = np.where((time >= 50e-6) & (time < SETTLE_RANGE[-1]),
                             0.4 - 0.39 * np.exp(-woken / 1e-6), amplitude)
    else:
        pdx = np.zeros_like(time)
    vload = 0.6 + amplitude * np.sin(OMEGA * time)
    write_wrdata(folder / "settle.dat", ["time", "vload", "rangex", "pdx"],
                 [time, vload, rangex, pdx])


# Each set makes a different edge the slowest. The third edge has only
# 2 us before PD rises, so its slowest tau is kept to 150 ns, to let the
# step die out before the final value is taken.
@pytest.mark.parametrize("taus", [(200e-9, 80e-9, 100e-9, 120e-9),
                                  (100e-9, 80e-9, 150e-9, 120e-9),
                                  (100e-9, 80e-9, 120e-9, 200e-9)])
def test_settle_bench(tmp_path, monkeypatch, capsys, taus):
    write_settle(tmp_path, taus)
    code, figures, out, _ = run("settle", tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = max(expected_settle(0.2, 0.4 if k % 2 == 0 else 0.2, tau)
                   for k, tau in enumerate(taus))
    assert figures["range_settle_ns"] == pytest.approx(expected * 1e9, abs=1e9 / (2 * OMEGA) + 1)
    assert out.count("settles in") == 4


@pytest.mark.parametrize("options, message", [
    ({"stop": 43e-6}, "settle.dat ends at 43 us, before its planned end at 66 us"),
    ({"edges": SETTLE_RANGE[:3]}, "rangex has 3 edges, 4 expected"),
    ({"edges": SETTLE_RANGE + (64e-6,)}, "rangex has 5 edges, 4 expected"),
    ({"edges": ()}, "rangex never goes high"),
    ({"pd_pulse": False}, "pdx never goes high"),
])
def test_settle_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, options, message):
    taus = (100e-9,) * (len(options.get("edges", SETTLE_RANGE)) or 1)
    write_settle(tmp_path, taus, **options)
    code, figures, _, err = run("settle", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert message in err


def test_settle_bench_checks_the_names(tmp_path, monkeypatch, capsys):
    time = ragged_grid(66e-6, 0.5e-9, 1e-9, start=38e-6)
    write_wrdata(tmp_path / "settle.dat", ["time", "vload", "rangex"],
                 [time, np.sin(OMEGA * time), np.zeros_like(time)])
    code, figures, _, err = run("settle", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "'vload rangex', 'vload rangex pdx' expected" in err


# Main function


def burst(time, start=40e-6):
    """Return a 5 MHz burst of four cycles with a ringing tail."""
    after = time - start
    rise = np.clip(after / 0.4e-6, 0, 1)
    tail = np.exp(-np.maximum(after - 0.8e-6, 0) / 0.5e-6)
    return np.where(after > 0, np.sin(OMEGA * after) * rise * tail, 0)


MAIN_GAINS = {"r50": -10.0, "r200": 9.0}


def write_main(folder, case, gain=None, stop=44e-6, largest=1e-9, start=40e-6, hum=0.0,
               names=("vpad", "vload")):
    """Write main_CASE.dat: the burst on the pad and a 6 ns late copy on the load.

    hum adds a 13 MHz tone of that amplitude to the load, which the fit
    cannot follow.
    """
    gain = MAIN_GAINS[case] if gain is None else gain
    time = ragged_grid(stop, 0.2e-9, largest, seed=40 + len(case), start=39e-6)
    vpad = 0.9 + 0.02 * burst(time, start)
    vload = 1.25 + gain * 0.02 * burst(time - 6e-9, start) + hum * np.sin(2 * np.pi * 13e6 * time)
    columns = {"vpad": vpad, "vload": vload}
    write_wrdata(folder / f"main_{case}.dat", ["time", *names], [time, *map(columns.get, names)])
    return time


def test_main_bench(tmp_path, monkeypatch, capsys):
    peaks = {}
    for case, gain in MAIN_GAINS.items():
        time = write_main(tmp_path, case)
        peaks[case] = abs(gain) * 0.02 * np.max(np.abs(burst(time)))
    code, figures, _, _ = run("main", tmp_path, monkeypatch, capsys)
    assert code == 0
    for case, gain in MAIN_GAINS.items():
        print(f"checking {case}: gain {gain:g}, peak {peaks[case] * 1e3:.4g} mV")
        assert figures[f"echo_gain_{case}_db"] == pytest.approx(20 * np.log10(abs(gain)), abs=0.02)
        assert figures[f"echo_residual_{case}_pct"] < 0.1
        assert figures[f"echo_peak_{case}_v"] == pytest.approx(peaks[case], rel=1e-3)


def test_main_bench_gives_the_known_residual(tmp_path, monkeypatch, capsys):
    grid = np.arange(39e-6, 44e-6, 1e-9)
    hums = {"r50": 3e-3, "r200": 10e-3}
    for case, hum in hums.items():
        write_main(tmp_path, case, hum=hum)
    code, figures, _, _ = run("main", tmp_path, monkeypatch, capsys)
    assert code == 0
    for case, hum in hums.items():
        echo = MAIN_GAINS[case] * 0.02 * burst(grid - 6e-9)
        expected = 100 * np.sqrt(hum**2 / 2 / (np.mean(echo**2) + hum**2 / 2))
        print(f"{case}: residual {expected:.4g} % expected")
        assert figures[f"echo_residual_{case}_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("case", ["r50", "r200"])
@pytest.mark.parametrize("options, message", [
    ({"largest": 8e-9}, "time step"),
    ({"stop": 40.4e-6}, "ends at 40.4 us, before its planned end at 44 us"),
    ({"start": 43.3e-6}, "has not ended"),
    ({"names": ("vload", "vpad")}, "has the columns 'vload vpad'"),
])
def test_main_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, case, options, message):
    for name in MAIN_GAINS:
        write_main(tmp_path, name)
    write_main(tmp_path, case, **options)
    code, figures, _, err = run("main", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"main_{case}.dat" in err and message in err


# Overload


OVERLOAD_RISE, OVERLOAD_FALL = 26.0005e-6, 28.0005e-6
IDLE_LEVEL = 0.32
PILOT_GAIN = -10.0
STRIDE, WINDOW = 50e-9, 1e-6
BURST_PEAKS = {"low": 0.15, "high": 0.5}


def write_overload(folder, case, level="low", level_step=0.05, level_tau=0.2e-6, gain_dip=0.0,
                   gain_tau=1e-6, ripple=0.6e-3, bursts=((26e-6, 28e-6),), stop=42e-6, drift=0.0,
                   glitch=None, names=("vpad", "vload", "burst"), peak=None):
    """Write overload_CASE_LEVEL.dat with a known recovery of the load level and pilot gain.

    After the burst the load level settles as level_step exp(-t / level_tau)
    and the pilot's gain as 1 - gain_dip exp(-t / gain_tau). A 38 MHz
    ripple of amplitude ripple runs through the whole record, drift adds a
    ramp of that many volts a second after the burst, and glitch is the
    time and height of a 20 ns pulse on the load. The burst's peak on the
    pad is peak, by default 0.15 V for the low level and 0.5 V for the high.
    """
    peak = BURST_PEAKS[level] if peak is None else peak
    corners = [t + d for pair in bursts for t in pair for d in (0, 1e-9) if t + d < stop]
    time = np.union1d(ragged_grid(min(stop, 37e-6), 0.5e-9, 2e-9, seed=len(case), start=18e-6,
                                  corners=corners),
                      ragged_grid(stop, 0.05e-9, 0.2e-9, seed=len(case) + 1, start=37e-6))
    burst_on = np.zeros_like(time)
    for on, off in bursts:
        burst_on += np.clip((time - on) / 1e-9, 0, 1) - np.clip((time - off) / 1e-9, 0, 1)
    pilot = 10e-3 * np.cos(2 * np.pi * 2e6 * time + 0.3)
    vpad = 0.84 + pilot + peak * np.sin(OMEGA * time) * burst_on

    after = np.maximum(time - OVERLOAD_FALL, 0)
    recovering = time > OVERLOAD_FALL
    level_shift = np.where(recovering, level_step * np.exp(-after / level_tau) + drift * after, 0)
    gain = 1 - np.where(recovering, gain_dip * np.exp(-after / gain_tau), 0)
    delayed = 10e-3 * np.cos(2 * np.pi * 2e6 * (time - 3e-9) + 0.3)
    clipped = 0.3 * np.clip(3 * np.sin(OMEGA * time), -1, 1) * burst_on
    vload = (IDLE_LEVEL + PILOT_GAIN * delayed * gain + level_shift + clipped
             + ripple * np.sin(2 * np.pi * 38e6 * time))
    if glitch:
        vload += glitch[1] * np.exp(-(((time - glitch[0]) / 20e-9) ** 2))
    columns = {"vpad": vpad, "vload": vload, "burst": burst_on}
    write_wrdata(folder / f"overload_{case}_{level}.dat", ["time", *names],
                 [time, *map(columns.get, names)])


def write_overload_case(folder, case, **options):
    """Write both levels of one case, the high one with options and the low one with its defaults."""
    write_overload(folder, case, "low")
    write_overload(folder, case, "high", **options)


def level_recovery(step, tau):
    """Return the end of the first window whose mean stays within 1 % of the idle level."""
    start = tau * np.log(step * tau / WINDOW * (1 - np.exp(-WINDOW / tau)) / (0.01 * IDLE_LEVEL))
    return np.ceil(start / STRIDE) * STRIDE + WINDOW


def gain_recovery(dip, tau):
    """Return the end of the first window whose pilot gain stays within 0.1 dB."""
    band = 1 - 10 ** (-0.1 / 20)
    start = tau * np.log(dip * tau / WINDOW * (1 - np.exp(-WINDOW / tau)) / band)
    return np.ceil(start / STRIDE) * STRIDE + WINDOW


# The load level sets one case's recovery and the pilot gain the other's
LEVEL_CASE = {"level_step": 0.2, "level_tau": 1e-6, "ripple": 0.6e-3}
GAIN_CASE = {"gain_dip": 0.5, "gain_tau": 1e-6, "ripple": 0.4e-3}


@pytest.mark.parametrize("order", [("r50", "r200"), ("r200", "r50")])
@pytest.mark.parametrize("levels", [("low", "high"), ("high", "low")])
def test_overload_bench(tmp_path, monkeypatch, capsys, order, levels):
    level_case, gain_case = order
    slow, fast = levels
    write_overload(tmp_path, level_case, slow, **LEVEL_CASE)
    write_overload(tmp_path, level_case, fast)
    write_overload(tmp_path, gain_case, slow, **GAIN_CASE)
    write_overload(tmp_path, gain_case, fast)
    code, figures, out, _ = run("overload", tmp_path, monkeypatch, capsys)
    assert code == 0

    # The level entry is exact on the 50 ns grid, 3.7 us plus the window
    by_level = level_recovery(0.2, 1e-6) * 1e6
    print(f"recovery by the level {by_level:.3f} us, figure "
          f"{figures[f'overload_recovery_{level_case}_{slow}_us']:.3f}")
    assert by_level == pytest.approx(4.7)
    assert figures[f"overload_recovery_{level_case}_{slow}_us"] == pytest.approx(by_level, abs=1e-3)
    assert figures[f"overload_recovery_{level_case}_{fast}_us"] < by_level - 1

    # The pilot's fading amplitude leaks into its bin at twice the pilot
    # frequency, which can move the gain entry by up to 1 / (4 pi 2 MHz) =
    # 40 ns, so one stride is allowed.
    by_gain = gain_recovery(0.5, 1e-6) * 1e6
    print(f"recovery by the gain {by_gain:.3f} us, figure "
          f"{figures[f'overload_recovery_{gain_case}_{slow}_us']:.3f}")
    assert figures[f"overload_recovery_{gain_case}_{slow}_us"] == pytest.approx(by_gain, abs=0.051)
    assert by_gain < by_level - 0.2

    assert figures["overload_recovery_us"] == pytest.approx(by_level, abs=1e-3)
    assert figures[f"overload_quiet_{level_case}_{slow}_mvpp"] == pytest.approx(1.2, abs=0.015)
    assert figures[f"overload_quiet_{gain_case}_{slow}_mvpp"] == pytest.approx(0.8, abs=0.01)
    assert figures["overload_quiet_mvpp"] == pytest.approx(1.2, abs=0.015)
    assert figures[f"overload_pad_{level_case}_high_vpp"] == pytest.approx(1.02, abs=0.01)
    assert figures[f"overload_pad_{level_case}_low_vpp"] == pytest.approx(0.32, abs=0.01)
    assert "pilot gain 20.00 dB" in out


@pytest.mark.parametrize("options, message", [
    ({"drift": 2e3}, "has not recovered"),
    ({"level_step": 0.2, "level_tau": 2.5e-6}, "before the load recovers"),
    ({"bursts": ()}, "0 edges, not exactly one burst"),
    ({"bursts": ((26e-6, 28e-6), (30e-6, 31e-6))}, "4 edges, not exactly one burst"),
    ({"stop": 41e-6}, "ends at 41 us, before its planned end at 42 us"),
    ({"names": ("vload", "vpad", "burst")}, "has the columns 'vload vpad burst'"),
    ({"peak": 0.43}, "the pad swings 0.879 Vpp during the burst, 0.9 to 1.1 Vpp needed"),
    ({"peak": 0.57}, "the pad swings 1.159 Vpp during the burst, 0.9 to 1.1 Vpp needed"),
])
def test_overload_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, options, message):
    write_overload_case(tmp_path, "r50", **LEVEL_CASE)
    write_overload_case(tmp_path, "r200", **options)
    code, figures, _, err = run("overload", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "overload_r200_high.dat" in err and message in err


@pytest.mark.parametrize("at, expected", [(38.2e-6, 3.0), (37.8e-6, 0.0)])
def test_overload_quiet_window_is_the_last_4_us(tmp_path, monkeypatch, capsys, at, expected):
    write_overload_case(tmp_path, "r50", **LEVEL_CASE)
    write_overload_case(tmp_path, "r200", ripple=0.0, glitch=(at, 3e-3))
    code, figures, _, _ = run("overload", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["overload_quiet_r200_high_mvpp"] == pytest.approx(expected, abs=0.05)
    assert figures["overload_quiet_mvpp"] == pytest.approx(max(expected, 1.2), abs=0.05)


@pytest.mark.parametrize("missing", ["r200_low", "r200_high", "r50_high"])
def test_overload_bench_fails_on_a_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_overload_case(tmp_path, "r50", **LEVEL_CASE)
    write_overload_case(tmp_path, "r200")
    (tmp_path / f"overload_{missing}.dat").unlink()
    code, figures, _, err = run("overload", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert f"overload_{missing}.dat is missing" in err


# Gain


def write_gain(folder, case, pole, gain=10.0):
    """Write gain_CASE.dat for a one-pole load over a pad at 0.3 V with a phase."""
    frequency = 5e6 * 10 ** (np.arange(93) / 40)
    vpad = 0.3 * np.exp(0.4j) / (1 + 1j * frequency / 2e9)
    vload = vpad * gain / (1 + 1j * frequency / pole)
    write_wrdata(folder / f"gain_{case}.dat", ["frequency", "vpad", "vpad", "vload", "vload"],
                 [frequency, vpad.real, vpad.imag, vload.real, vload.imag])


def test_gain_bench(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, "r50", 50e6)
    write_gain(tmp_path, "r200", 80e6, gain=9.0)
    code, figures, _, _ = run("gain", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["gain_r50_db"] == pytest.approx(20 - 10 * np.log10(1.01), abs=1e-4)
    assert figures["gain_r200_db"] == pytest.approx(20 * np.log10(9) - 10 * np.log10(1 + (5 / 80) ** 2),
                                                    abs=1e-4)
    assert figures["bw_r50_mhz"] == pytest.approx(50 * np.sqrt(10**0.3 * 1.01 - 1), rel=1e-3)
    assert figures["bw_r200_mhz"] == pytest.approx(
        80 * np.sqrt(10**0.3 * (1 + (5 / 80) ** 2) - 1), rel=1e-3)


def test_gain_bench_fails_without_a_file(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, "r50", 50e6)
    code, figures, _, err = run("gain", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "gain_r200.dat is missing" in err


def test_gain_bench_refuses_swapped_columns(tmp_path, monkeypatch, capsys):
    write_gain(tmp_path, "r50", 50e6)
    write_gain(tmp_path, "r200", 80e6)
    path = tmp_path / "gain_r200.dat"
    header, rest = path.read_text().split("\n", 1)
    path.write_text(header.replace("vpad", "vtmp").replace("vload", "vpad").replace("vtmp", "vload")
                    + "\n" + rest)
    code, figures, _, err = run("gain", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "not complex vpad and vload" in err


# Idle power


def write_power(folder, stop=45e-6, names=("time", "supply_power", "supply_current")):
    """Write power.dat with 20 mW and 8 mA from 40 us, after a start-up surge."""
    time = ragged_grid(stop, 1e-9, 4e-9, seed=7, start=39e-6, corners=[40e-6])
    surge = time < 40e-6
    columns = {
        "supply_power": np.where(surge, 0.1, 0.020 + 0.004 * np.sin(2 * np.pi * 1e6 * time)),
        "supply_current": np.where(surge, 0.04, 0.008),
    }
    write_wrdata(folder / "power.dat", names, [time] + [columns[name] for name in names[1:]])


def test_power_bench(tmp_path, monkeypatch, capsys):
    write_power(tmp_path)
    code, figures, _, _ = run("power", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["power_mw"] == pytest.approx(20.0, abs=0.01)
    assert figures["idd_ma"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("options, message", [
    ({"stop": 44e-6}, "before its planned end at 45 us"),
    ({"names": ("time", "supply_current", "supply_power")}, "has the columns"),
])
def test_power_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, options, message):
    write_power(tmp_path, **options)
    code, figures, _, err = run("power", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "power.dat" in err and message in err


def test_power_bench_fails_without_a_record(tmp_path, monkeypatch, capsys):
    code, figures, _, err = run("power", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "power.dat is missing" in err


# Reference current


def write_iref(folder, gain=10.0, stop=36e-6, names=("time", "vload", "vpad", "vpin", "idd")):
    """Write iref.dat with a 5 MHz pad tone, the load at gain times it, 1.4 V and 7.7 mA."""
    time = ragged_grid(stop, 0.2e-9, 1e-9, seed=11, start=THD_START)
    pad = 5e-3 * np.sin(OMEGA * time)
    columns = {"vload": 0.33 + gain * pad, "vpad": 0.8 + pad,
               "vpin": 1.4 + 0 * time, "idd": 7.7e-3 + 0 * time}
    write_wrdata(folder / "iref.dat", names, [time] + [columns[name] for name in names[1:]])


def test_iref_bench(tmp_path, monkeypatch, capsys):
    write_iref(tmp_path, gain=9.0)
    code, figures, _, _ = run("iref", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["iref_gain_r50_db"] == pytest.approx(20 * np.log10(9.0), abs=0.01)
    assert figures["iref_pin_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["iref_idd_ma"] == pytest.approx(7.7, abs=1e-6)


@pytest.mark.parametrize("options, message", [
    ({"stop": 35.9e-6}, "before its planned end at 36 us"),
    ({"names": ("time", "vpad", "vload", "vpin", "idd")}, "has the columns"),
    ({"gain": 0.0}, None),
])
def test_iref_bench_refuses_bad_records(tmp_path, monkeypatch, capsys, options, message):
    write_iref(tmp_path, **options)
    code, figures, _, err = run("iref", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "iref" in err and (message is None or message in err)
