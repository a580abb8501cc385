import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kinline import sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
Z0 = 50.0

spec = importlib.util.spec_from_file_location("rc_ladder_make", CASES / "rc_ladder_make.py")
rc_ladder_make = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rc_ladder_make)
LADDERS = rc_ladder_make.LADDERS
FREQUENCIES_HZ = rc_ladder_make.FREQUENCIES_HZ


def ladder_s(sections, frequency):
    """S-parameters of the ladder by cascading ABCD matrices."""
    omega = 2 * np.pi * frequency
    chain = np.eye(2, dtype=complex)
    for series, capacitance, shunt, *bypass in sections:
        impedance = 1 / (1 / series + sum(1j * omega * value for value in bypass))
        admittance = 1j * omega * capacitance + 1 / shunt
        chain = chain @ np.array([[1, impedance], [0, 1]]) @ np.array([[1, 0], [admittance, 1]])
    (a, b), (c, d) = chain
    denominator = a + b / Z0 + c * Z0 + d
    return np.array([
        [(a + b / Z0 - c * Z0 - d) / denominator, 2 * (a * d - b * c) / denominator],
        [2 / denominator, (-a + b / Z0 - c * Z0 + d) / denominator],
    ])


def expected_figures(sections):
    s = np.array([ladder_s(sections, f) for f in FREQUENCIES_HZ])
    match = (FREQUENCIES_HZ >= 0.5e9) & (FREQUENCIES_HZ <= 15e9)
    db = 20 * np.log10(np.abs(s))
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta ** 2) \
        / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))

    def s21_db(f):
        return 20 * np.log10(abs(ladder_s(sections, f)[1, 0]))

    reference = s21_db(1e9)
    bandwidth = brentq(lambda f: s21_db(f) - reference + 3.0, 1e9, 67e9, xtol=1e3)
    ripple_band = FREQUENCIES_HZ <= 18e9 * (1 + 1e-9)
    return {
        "bw_min_ghz": bandwidth / 1e9,
        "s11_max_db": db[match, 0, 0].max(),
        "s22_max_db": db[match, 1, 1].max(),
        "k_min": k.min(),
        "delta_max": delta.max(),
        "ripple_db": np.ptp(db[ripple_band, 1, 0]),
        "peak_db": db[:, 1, 0].max() - reference,
    }


def assert_figures(measured, expected):
    assert measured["bw_min_ghz"] == pytest.approx(expected["bw_min_ghz"], rel=1e-3)
    assert measured["s11_max_db"] == pytest.approx(expected["s11_max_db"], abs=1e-3)
    assert measured["s22_max_db"] == pytest.approx(expected["s22_max_db"], abs=1e-3)
    assert measured["k_min"] == pytest.approx(expected["k_min"], abs=1e-4)
    assert measured["delta_max"] == pytest.approx(expected["delta_max"], abs=1e-4)
    assert measured["ripple_db"] == pytest.approx(expected["ripple_db"], abs=1e-3)
    assert measured["peak_db"] == pytest.approx(expected["peak_db"], abs=1e-3)


def run_command(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "kinline.sparam", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def test_cases_match_generator(tmp_path):
    rc_ladder_make.write_all(tmp_path)
    for made in sorted(tmp_path.glob("*.s2p")):
        assert made.read_text() == (CASES / made.name).read_text(), made.name


@pytest.mark.parametrize("name", ["rc_ladder", "rc_ladder_wide", "rc_ladder_lossy",
                                  "rc_ladder_peaking"])
def test_ladder_against_abcd(name):
    assert_figures(sparam.worst_figures([CASES / f"{name}.s2p"]), expected_figures(LADDERS[name]))


def test_swapped_ports():
    forward = sparam.worst_figures([CASES / "rc_ladder.s2p"])
    swapped = sparam.worst_figures([CASES / "rc_ladder_swapped.s2p"])
    assert forward["s22_max_db"] - forward["s11_max_db"] > 2.0
    assert swapped["s11_max_db"] == pytest.approx(forward["s22_max_db"], abs=1e-4)
    assert swapped["s22_max_db"] == pytest.approx(forward["s11_max_db"], abs=1e-4)
    for name in ("bw_min_ghz", "k_min", "delta_max"):
        assert swapped[name] == pytest.approx(forward[name], rel=1e-5)


def test_flatness_bands():
    frequencies = np.linspace(0.1e9, 60e9, 600)
    s21_db = np.full(frequencies.size, 10.0)
    # a dip at 10 GHz, a deeper one at 30 GHz and a rise at 40 GHz
    s21_db[[99, 299, 399]] = 9.0, 7.0, 12.0
    assert frequencies[[99, 299, 399]] == pytest.approx([10e9, 30e9, 40e9])
    assert sparam.ripple_db(frequencies, s21_db) == pytest.approx(1.0)
    assert sparam.peak_db(frequencies, s21_db) == pytest.approx(2.0)
    assert sparam.peak_db(frequencies, -s21_db) == pytest.approx(3.0)


def test_flatness_of_monotonic_ladder():
    sections = LADDERS["rc_ladder"]
    figures = sparam.worst_figures([CASES / "rc_ladder.s2p"])

    def s21_db(frequency):
        return 20 * np.log10(abs(ladder_s(sections, frequency)[1, 0]))

    assert figures["ripple_db"] == pytest.approx(s21_db(0.1e9) - s21_db(18e9), abs=1e-3)
    assert figures["peak_db"] == pytest.approx(s21_db(0.1e9) - s21_db(1e9), abs=1e-4)


def test_flatness_of_peaking_ladder():
    figures = sparam.worst_figures([CASES / "rc_ladder_peaking.s2p"])
    expected = expected_figures(LADDERS["rc_ladder_peaking"])
    assert expected["peak_db"] > 2.0
    assert figures["peak_db"] == pytest.approx(expected["peak_db"], abs=1e-3)
    assert figures["ripple_db"] == pytest.approx(expected["ripple_db"], abs=1e-3)


def test_worst_in_both_orders():
    lossy = expected_figures(LADDERS["rc_ladder_lossy"])
    wide = expected_figures(LADDERS["rc_ladder_wide"])
    worst = {
        "bw_min_ghz": lossy["bw_min_ghz"],
        "s11_max_db": wide["s11_max_db"],
        "s22_max_db": lossy["s22_max_db"],
        "k_min": wide["k_min"],
        "delta_max": wide["delta_max"],
        "ripple_db": lossy["ripple_db"],
        "peak_db": lossy["peak_db"],
    }
    assert lossy["bw_min_ghz"] < 0.8 * wide["bw_min_ghz"]
    assert wide["s11_max_db"] > lossy["s11_max_db"] + 1.0
    assert lossy["s22_max_db"] > wide["s22_max_db"] + 1.0
    assert wide["k_min"] < lossy["k_min"] - 0.2
    assert wide["delta_max"] > lossy["delta_max"] + 0.1
    assert lossy["ripple_db"] > wide["ripple_db"] + 1.0
    assert lossy["peak_db"] > wide["peak_db"] + 0.005
    files = [CASES / "rc_ladder_lossy.s2p", CASES / "rc_ladder_wide.s2p"]
    assert_figures(sparam.worst_figures(files), worst)
    assert_figures(sparam.worst_figures(files[::-1]), worst)


def test_flatness_worst_in_both_orders():
    falling = expected_figures(LADDERS["rc_ladder"])
    peaking = expected_figures(LADDERS["rc_ladder_peaking"])
    assert falling["ripple_db"] > peaking["ripple_db"] + 1.0
    assert peaking["peak_db"] > falling["peak_db"] + 1.0
    files = [CASES / "rc_ladder.s2p", CASES / "rc_ladder_peaking.s2p"]
    for order in (files, files[::-1]):
        figures = sparam.worst_figures(order)
        assert figures["ripple_db"] == pytest.approx(falling["ripple_db"], abs=1e-3)
        assert figures["peak_db"] == pytest.approx(peaking["peak_db"], abs=1e-3)


def test_departure_below_reference(capsys):
    figures = sparam.worst_figures([CASES / "rc_ladder_slow.s2p", CASES / "rc_ladder.s2p"])
    assert figures["bw_min_ghz"] == 0.0
    assert "below 1 GHz" in capsys.readouterr().err


def test_no_departure(capsys):
    figures = sparam.worst_figures([CASES / "rc_ladder_flat.s2p"])
    assert figures["bw_min_ghz"] == pytest.approx(67.0)
    assert "last point" in capsys.readouterr().err


def test_command_line(tmp_path):
    result = run_command(CASES / "rc_ladder_wide.s2p", CASES / "rc_ladder_lossy.s2p")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(sparam.FIGURES)
    bandwidth = expected_figures(LADDERS["rc_ladder_lossy"])["bw_min_ghz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(bandwidth, rel=1e-3)

    (tmp_path / "a.s2p").write_text((CASES / "rc_ladder_wide.s2p").read_text())
    (tmp_path / "b.s2p").write_text((CASES / "rc_ladder_lossy.s2p").read_text())
    from_folder = run_command(env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert from_folder.returncode == 0, from_folder.stderr
    assert from_folder.stdout == result.stdout


def damaged(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = (CASES / "rc_ladder.s2p").read_text()
DATA_LINES = [line for line in GOOD.splitlines() if line.startswith(" ")]
NO_S21 = " ".join(DATA_LINES[300].split()[:3] + ["0.0", "0.0"] + DATA_LINES[300].split()[5:])


@pytest.mark.parametrize("name, text, message", [
    ("cut_in_line.s2p", GOOD[:-40], "last line cut short"),
    ("cut_at_line.s2p", "\n".join(GOOD.splitlines()[:-100]) + "\n", r"covers 0\.1 to 57 GHz"),
    ("promised.s2p", "[Number of Frequencies] 700\n" + GOOD, "header promises 700"),
    ("garbled.s2p", GOOD.replace(DATA_LINES[300].split()[3], "0.2x5", 1), "not a number"),
    ("columns.s2p", GOOD.replace(DATA_LINES[300], DATA_LINES[300] + " 0.0", 1), "10 fields"),
    ("narrow.s2p", "\n".join(GOOD.splitlines()[:5] + GOOD.splitlines()[14:]) + "\n",
     r"covers 1 to 67 GHz"),
    ("empty.s2p", "", "no option line"),
    ("ripple_band.s2p", "\n".join(GOOD.splitlines()[:185]) + "\n", r"covers 0\.1 to 18 GHz"),
    ("no_s21.s2p", GOOD.replace(DATA_LINES[300], NO_S21, 1), "S21 is zero at 30.1 GHz"),
])
def test_damaged_file(tmp_path, name, text, message):
    path = damaged(tmp_path, name, text)
    with pytest.raises(sparam.TouchstoneError, match=message):
        sparam.worst_figures([CASES / "rc_ladder_wide.s2p", path])
    result = run_command(CASES / "rc_ladder_wide.s2p", path)
    assert result.returncode != 0
    assert message.replace("\\", "") in result.stderr
    assert result.stdout == ""


def test_missing_file(tmp_path):
    with pytest.raises(sparam.TouchstoneError, match="file is missing"):
        sparam.worst_figures([tmp_path / "absent.s2p"])
    result = run_command(tmp_path / "absent.s2p")
    assert result.returncode != 0
    assert "file is missing" in result.stderr


def test_empty_folder(tmp_path):
    result = run_command(env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""})
    assert result.returncode != 0
    assert "no .s2p files" in result.stderr
