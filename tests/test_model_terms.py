import math

import numpy as np
import pytest

from kinline import model, model_bench, model_terms

# the model bench's grid: 0.1 to 20 GHz in 200 points
FREQUENCY = np.linspace(0.1e9, 20e9, 200)
OMEGA = 2 * np.pi * FREQUENCY
TAP_FARAD = 70e-15


def cell(pole_hz=None, input_siemens=0.0):
    y21 = np.full(len(FREQUENCY), 0.03 + 0j)
    if pole_hz:
        y21 = y21 / (1 + 1j * FREQUENCY / pole_hz)
    return model.Cell(
        y11=input_siemens + 1j * OMEGA * TAP_FARAD,
        y21=y21,
        y22=1j * OMEGA * TAP_FARAD + 0 * FREQUENCY,
    )


def quiet():
    return np.zeros(len(FREQUENCY), complex), {"y_in": np.zeros(len(FREQUENCY), complex),
                                               "y_out": np.zeros(len(FREQUENCY), complex)}


def line_ohm():
    line_farad = TAP_FARAD + 2 * model_bench.coil_end_capacitance(model_bench.SECTION_INDUCTANCE)
    return math.sqrt(model_bench.SECTION_INDUCTANCE / line_farad)


def test_single_pole_roll_off_is_its_own_share():
    # every cell has the same pole, so the share is exactly that of 1/(1 + j f/20 GHz) from 1 to 20 GHz
    z_vbb, sense = quiet()
    table = model_terms.shares(FREQUENCY, cell(pole_hz=20e9), 50.0, 50.0, z_vbb, sense)
    expected = -10 * math.log10(2) + 10 * math.log10(1 + (1 / 20) ** 2)
    assert table["cell roll-off"][1] == pytest.approx(expected, abs=1e-6)
    assert table["cell roll-off"][0] == pytest.approx(-10 * math.log10(1 + 0.9**2) + 10 * math.log10(1 + (1 / 20) ** 2), abs=1e-6)
    flat = model_terms.shares(FREQUENCY, cell(), 50.0, 50.0, z_vbb, sense)
    assert flat["cell roll-off"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_losses_make_the_gain_fall():
    # an input conductance that grows as f^2, as a real base's does
    z_vbb, sense = quiet()
    table = model_terms.shares(FREQUENCY, cell(input_siemens=1e-3 * (FREQUENCY / 20e9) ** 2), 50.0, 50.0, z_vbb, sense)
    assert table["base coils"][1] < -0.05
    assert table["collector coils"][1] < -0.05
    assert table["cell input conductance"][1] < -0.05
    assert table["cell output conductance"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert table["vbb impedance"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert table["sense path load"] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_termination_share_follows_its_side_of_the_line_impedance():
    z_vbb, sense = quiet()
    nominal = line_ohm()
    matched = model_terms.shares(FREQUENCY, cell(), nominal, nominal, z_vbb, sense)
    assert matched["base termination"] == pytest.approx([0.0, 0.0], abs=1e-9)
    assert matched["collector termination"] == pytest.approx([0.0, 0.0], abs=1e-9)

    # a termination above the line's impedance tilts the gain down, one below tilts it up
    high = model_terms.shares(FREQUENCY, cell(), 1.15 * nominal, 1.15 * nominal, z_vbb, sense)
    low = model_terms.shares(FREQUENCY, cell(), 0.87 * nominal, 0.87 * nominal, z_vbb, sense)
    for term in ("base termination", "collector termination"):
        assert high[term][1] < -0.05
        assert low[term][1] > 0.05


def test_falls_are_taken_from_1_ghz():
    levels = np.interp(FREQUENCY, [0.1e9, 20e9], [6.0, 2.0])
    value = 10 ** (levels / 20)
    expected = [levels[179] - levels[9], levels[199] - levels[9]]
    assert FREQUENCY[9] == pytest.approx(1e9)
    assert model_terms.falls(FREQUENCY, value) == pytest.approx(expected, abs=1e-9)


def test_bad_input_fails(tmp_path):
    z_vbb, sense = quiet()
    with pytest.raises(ValueError, match="unknown terms"):
        model_terms.response(FREQUENCY, cell(), 50.0, 50.0, z_vbb, sense, ("coils",))
    with pytest.raises(model_bench.ModelInputError, match="no point"):
        model_terms.falls(FREQUENCY, np.ones(len(FREQUENCY)), report_hz=(18.05e9,))
    with pytest.raises(model_bench.ModelInputError, match="missing"):
        model_terms.account(tmp_path, "high", 0)
