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


def ragged_grid(stop, smallest, largest, seed=1, corners=()):
    """Return a time grid from 0 to stop with random steps, like a transient.

    The grid also holds the corner times given, as ngspice steps onto the
    corners of its sources.
    """
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2.2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.union1d(np.append(time[time < stop], stop), corners)


def write_wrdata(path, names, columns):
    """Write columns as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(columns)]
    Path(path).write_text("\n".join(lines) + "\n")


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
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "vce.dat", ["time", "vce_q1"], [time, 1 + time * 1e5])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "kotar.post", "vce"], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert "vce_max_v = 1.1" in result.stdout.splitlines()

    env.pop("SIGNOFF_DIR")
    result = subprocess.run([sys.executable, "-m", "kotar.post", "vce"], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0


# Distortion


def write_thd(folder, case, second, third, stop=2.4e-6, largest=1e-9):
    time = ragged_grid(stop, 0.2e-9, largest, seed=len(case))
    vload = 0.9 + 0.25 * (np.sin(OMEGA * time) + second * np.sin(2 * OMEGA * time + 0.5)
                          + third * np.sin(3 * OMEGA * time - 1.0))
    vd = 1.4 + 0.3 * np.sin(OMEGA * time + 2.0)
    im4 = 2e-3 + 0.5e-3 * np.cos(OMEGA * time)
    write_wrdata(folder / f"thd_{case}.dat", ["time", "vload", "vd", "im4"], [time, vload, vd, im4])


def test_thd_bench(tmp_path, monkeypatch, capsys):
    write_thd(tmp_path, "r50", 0.01, 0.005)
    write_thd(tmp_path, "r200", 0.02, 0.0)
    code, figures, _, _ = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["thd_r50_dbc"] == pytest.approx(10 * np.log10(1.25e-4), abs=0.02)
    assert figures["thd_r200_dbc"] == pytest.approx(20 * np.log10(0.02), abs=0.02)
    assert figures["d_swing_r50_vpp"] == pytest.approx(0.6, abs=1e-3)
    assert figures["m4_min_r200_ma"] == pytest.approx(1.5, abs=1e-3)


@pytest.mark.parametrize("stop, largest, message", [
    (1.9e-6, 1e-9, "periods need"),
    (2.4e-6, 8e-9, "time step"),
])
def test_thd_bench_refuses_short_or_coarse_records(tmp_path, monkeypatch, capsys, stop, largest,
                                                   message):
    write_thd(tmp_path, "r50", 0.01, 0.005, stop, largest)
    write_thd(tmp_path, "r200", 0.01, 0.005)
    code, _, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert message in err


def test_thd_bench_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    write_thd(tmp_path, "r50", 0.01, 0.005)
    code, figures, _, err = run("thd", tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
    assert "thd_r200.dat is missing" in err


# Noise


def test_noise_bench(tmp_path, monkeypatch, capsys):
    frequency = np.array([1e6, 5e6, 10e6])
    inoise = np.sqrt(4 * 1.380649e-23 * 290 * 50 * (10**0.3 - 1))
    write_wrdata(tmp_path / "noise_r50.dat", ["frequency", "inoise_spectrum"],
                 [frequency, [1e-9, inoise, 1e-9]])
    write_wrdata(tmp_path / "noise_r200.dat", ["frequency", "inoise_spectrum"],
                 [[5e6], [2 * inoise]])
    code, figures, _, _ = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["nf_r50_db"] == pytest.approx(3.0, abs=1e-4)
    assert figures["nf_r200_db"] == pytest.approx(3.0, abs=1e-4)


def test_noise_bench_needs_5_mhz(tmp_path, monkeypatch, capsys):
    for case in ("r50", "r200"):
        write_wrdata(tmp_path / f"noise_{case}.dat", ["frequency", "inoise_spectrum"],
                     [[4e6], [1e-9]])
    code, _, _, err = run("noise", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "5 MHz" in err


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
KINK_DECADES = (6.0, 7.5, 8.0, 8.5, 9.5)
KINK_LEVELS_DB = (40.0, -10.0, 10.0, -10.0, -40.0)
KINK_PHASES = {
    "lower first": (-100.0, -150.0, -40.0, -200.0, -250.0),
    "lower last": (-100.0, -125.0, -65.0, -215.0, -260.0),
}


def write_three_crossings(path, order):
    """Write a probe file whose falling crossings have margins 40 and 60 deg in order."""
    decade = 6.0025 + np.arange(350) / 100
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


def test_loop_bench_refuses_real_columns(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loop_r50_a.dat", 60.0)
    text = (tmp_path / "loop_r50_a.dat").read_text().replace("vx1             vx1", "vx1 va2", 1)
    (tmp_path / "loop_r50_a.dat").write_text(text)
    with pytest.raises(MeasureError, match="complex"):
        post.read_loop(tmp_path / "loop_r50_a.dat")


# Start-up


def write_startup(folder, pd_current, release_tau, stop_after=20e-6):
    """Write startup.dat: a 10 us supply ramp, then PD high from 25 to 30 us."""
    time = ragged_grid(30.005e-6 + stop_after, 1e-9, 20e-9, seed=21,
                       corners=[10e-6, 25e-6, 25.001e-6, 25.005e-6, 25.01e-6,
                                30e-6, 30.001e-6, 30.005e-6, 30.01e-6])
    ramp_end, assert_at, release = 9.99e-6, 25.005e-6, 30.005e-6
    vddx = 2.5 * np.clip(time / 10e-6, 0, 1)
    pdx = 1.2 * (np.clip((time - 25e-6) / 10e-9, 0, 1) - np.clip((time - 30e-6) / 10e-9, 0, 1))
    ramp = np.maximum(time - ramp_end, 0)
    woken = np.maximum(time - release, 0)
    running = (time >= ramp_end) & (time < assert_at)
    idd = np.select([time < ramp_end, running, time < release],
                    [2e-3 * time / ramp_end, 2e-3 * (1 + 0.5 * np.exp(-ramp / 1e-6)), pd_current],
                    2e-3 * (1 - 0.9 * np.exp(-woken / 0.3e-6)))
    vout = np.select([time < ramp_end, running, time < release],
                     [0, 1 + 0.1 * np.exp(-ramp / 0.5e-6), 0],
                     1 - np.exp(-woken / release_tau))
    write_wrdata(folder / "startup.dat", ["time", "idd", "vout", "vddx", "pdx"],
                 [time, idd, vout, vddx, pdx])


def write_pdramp(folder, pd_current, release_tau):
    """Write startup_pdramp.dat: a 10 us supply ramp with PD high until 15 us."""
    time = ragged_grid(35e-6, 1e-9, 20e-9, seed=22,
                       corners=[10e-6, 15e-6, 15.001e-6, 15.005e-6, 15.01e-6])
    release = 15.005e-6
    vddx = 2.5 * np.clip(time / 10e-6, 0, 1)
    pdx = 1.2 * (1 - np.clip((time - 15e-6) / 10e-9, 0, 1))
    woken = np.maximum(time - release, 0)
    idd = np.where(time < release, pd_current, 2e-3 * (1 - 0.9 * np.exp(-woken / 0.3e-6)))
    vout = np.where(time < release, 0, 1 - np.exp(-woken / release_tau))
    write_wrdata(folder / "startup_pdramp.dat", ["time", "idd", "vout", "vddx", "pdx"],
                 [time, idd, vout, vddx, pdx])


@pytest.mark.parametrize("currents, taus", [((5e-6, 8e-6), (0.5e-6, 0.8e-6)),
                                            ((8e-6, 5e-6), (0.8e-6, 0.5e-6))])
def test_startup_bench(tmp_path, monkeypatch, capsys, currents, taus):
    write_startup(tmp_path, currents[0], taus[0])
    write_pdramp(tmp_path, currents[1], taus[1])
    code, figures, _, _ = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["ramp_settle_us"] == pytest.approx(np.log(50), abs=0.005)
    assert figures["pd_settle_us"] == pytest.approx(max(taus) * 1e6 * np.log(200), abs=0.005)
    assert figures["pd_idd_ua"] == pytest.approx(8.0, rel=1e-6)


def test_startup_bench_needs_time_after_the_release(tmp_path, monkeypatch, capsys):
    write_startup(tmp_path, 5e-6, 0.5e-6, stop_after=1.5e-6)
    write_pdramp(tmp_path, 5e-6, 0.5e-6)
    code, _, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "startup.dat" in err and "needed" in err


def test_startup_bench_refuses_swapped_files(tmp_path, monkeypatch, capsys):
    write_pdramp(tmp_path, 5e-6, 0.5e-6)
    shutil.copy(tmp_path / "startup_pdramp.dat", tmp_path / "startup.dat")
    code, _, _, err = run("startup", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "PD is high" in err


# Device stress


@pytest.mark.parametrize("device", ["q2", "q3"])
def test_vce_bench(tmp_path, monkeypatch, capsys, device):
    time = np.linspace(0, 6e-6, 601)
    columns = {name: 1.1 + 0.1 * np.sin(time / 1e-6 + k)
               for k, name in enumerate(["q1", "q2", "q3"])}
    columns[device] = columns[device] + 0.3 * np.exp(-(((time - 3e-6) / 0.1e-6) ** 2))
    write_wrdata(tmp_path / "vce.dat", ["time"] + [f"vce_{name}" for name in columns],
                 [time, *columns.values()])
    code, figures, out, _ = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(np.max(columns[device]), abs=1e-5)
    assert f"largest on {device} at 3 us" in out


def test_vce_bench_needs_vce_names(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "vce.dat", ["time", "v(c1)"], [time, time])
    code, _, _, err = run("vce", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "vce_DEVICE" in err


# Range settling


def expected_settle(step, final, tau):
    """Return the settling of a one-period amplitude after an exponential step."""
    half = 0.5 / TONE / tau
    return tau * np.log(abs(step) * np.sinh(half) / half / (0.01 * final))


@pytest.mark.parametrize("taus", [(300e-9, 150e-9), (150e-9, 300e-9)])
def test_settle_bench(tmp_path, monkeypatch, capsys, taus):
    time = ragged_grid(10e-6, 0.2e-9, 1e-9, seed=31, corners=[2e-6, 2.01e-6, 6e-6, 6.01e-6])
    rangex = 1.2 * (np.clip((time - 2e-6) / 10e-9, 0, 1) - np.clip((time - 6e-6) / 10e-9, 0, 1))
    first, second = np.maximum(time - 2.005e-6, 0), np.maximum(time - 6.005e-6, 0)
    amplitude = np.select([time < 2.005e-6, time < 6.005e-6],
                          [0.25, 0.3 - 0.05 * np.exp(-first / taus[0])],
                          0.22 + 0.08 * np.exp(-second / taus[1]))
    vload = 0.6 + amplitude * np.sin(OMEGA * time)
    write_wrdata(tmp_path / "settle.dat", ["time", "vload", "rangex"], [time, vload, rangex])
    code, figures, _, _ = run("settle", tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = max(expected_settle(0.05, 0.3, taus[0]), expected_settle(0.08, 0.22, taus[1]))
    assert figures["range_settle_ns"] == pytest.approx(expected * 1e9, abs=1e9 / (2 * OMEGA) + 1)


def test_settle_bench_needs_an_edge(tmp_path, monkeypatch, capsys):
    time = ragged_grid(2e-6, 0.2e-9, 1e-9)
    write_wrdata(tmp_path / "settle.dat", ["time", "vload", "rangex"],
                 [time, np.sin(OMEGA * time), np.zeros_like(time)])
    code, _, _, err = run("settle", tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "rangex" in err


# Main function


def burst(time, start=3e-6):
    """Return a 5 MHz burst of four cycles with a ringing tail."""
    after = time - start
    rise = np.clip(after / 0.4e-6, 0, 1)
    tail = np.exp(-np.maximum(after - 0.8e-6, 0) / 0.5e-6)
    return np.where(after > 0, np.sin(OMEGA * after) * rise * tail, 0)


def test_main_bench(tmp_path, monkeypatch, capsys):
    for case, gain, seed in (("r50", -10.0, 41), ("r200", 9.0, 42)):
        time = ragged_grid(8e-6, 0.2e-9, 1e-9, seed=seed)
        vpad = 0.9 + 0.02 * burst(time)
        vload = 1.25 + gain * 0.02 * burst(time - 6e-9)
        write_wrdata(tmp_path / f"main_{case}.dat", ["time", "vpad", "vload"], [time, vpad, vload])
    code, figures, _, _ = run("main", tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["echo_gain_r50_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["echo_gain_r200_db"] == pytest.approx(20 * np.log10(9), abs=0.02)
    assert figures["echo_residual_r50_pct"] < 0.1
    assert figures["echo_residual_r200_pct"] < 0.1
    peak = 0.02 * np.max(np.abs(burst(ragged_grid(8e-6, 0.2e-9, 1e-9, seed=41))))
    assert figures["echo_peak_r50_v"] == pytest.approx(10 * peak, rel=1e-3)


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
