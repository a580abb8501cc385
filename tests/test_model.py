import math
import re
from pathlib import Path

import numpy as np
import pytest

from kinline import model, model_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# a 50 ohm constant-k section: L = 1 nH, C = 0.4 pF, cutoff 1e11 rad/s
L_SECTION = 1e-9
C_SECTION = 0.4e-12
Z0 = 50.0


def lossless(inductance=L_SECTION, capacitance=C_SECTION, points=1):
    return model.Line(inductance, 0.0, np.full(points, capacitance), np.zeros(points))


def matched(omega, base, collector):
    """Every end at its line's image impedance and no coupling capacitors."""
    base_image = model.image_impedance_t(omega, base)
    collector_image = model.image_impedance_t(omega, collector)
    return model.Terminations(
        source=base_image,
        base_far=base_image,
        collector_far=collector_image,
        load=collector_image,
        load_coupling=np.zeros_like(collector_image),
    )


def voltage_gain(omega, base, collector, cell, ends):
    # with the source at the input image impedance the in pin carries half the source
    return np.abs(model.s21(omega, base, collector, cell, ends)) / 2 / 0.5


# section equations


def test_section_at_half_cutoff():
    line = lossless()
    omega = np.array([0.5e11])
    assert model.cutoff(L_SECTION, C_SECTION) == pytest.approx(1e11)
    # Z_T = 50 sqrt(1 - 1/4) = 43.30 ohm, Z_pi = 50 / sqrt(3/4) = 57.74 ohm
    assert model.image_impedance_t(omega, line)[0] == pytest.approx(43.3013, rel=1e-4)
    assert model.image_impedance_pi(omega, line)[0] == pytest.approx(57.7350, rel=1e-4)
    # phase 2 arcsin(1/2) = 60 degrees, no loss
    assert model.phase(omega, line)[0] == pytest.approx(math.pi / 3, rel=1e-6)
    assert abs(model.loss(omega, line)[0]) < 1e-9


def test_small_loss_matches_textbook():
    # 0.5 ohm of coil and 0.1 mS at the tap: R/(2 Z_T) + G Z_pi/2 = 0.005774 + 0.002887 Np
    line = model.Line(L_SECTION, 0.5, np.array([C_SECTION]), np.array([1e-4]))
    omega = np.array([0.5e11])
    assert model.loss(omega, line)[0] == pytest.approx(0.5 / (2 * 43.3013) + 1e-4 * 57.7350 / 2, rel=0.02)


def test_negative_tap_conductance_keeps_the_forward_wave():
    # -0.1 mS at the tap of a coil without loss: the same phase as without it, and gain in place of loss
    line = model.Line(L_SECTION, 0.0, np.array([C_SECTION]), np.array([-1e-4]))
    omega = np.array([0.5e11])
    assert model.phase(omega, line)[0] == pytest.approx(math.pi / 3, rel=1e-4)
    assert model.loss(omega, line)[0] == pytest.approx(-1e-4 * 57.7350 / 2, rel=0.02)


# the whole sum


@pytest.mark.parametrize("transconductance", [0.02, 0.034])
def test_low_frequency_gain_is_n_gm_z0_over_2(transconductance):
    omega = np.array([2 * math.pi * 1e6])
    base = lossless()
    collector = lossless()
    cell = model.Cell(y11=np.zeros(1, complex), y21=np.full(1, transconductance + 0j), y22=np.zeros(1, complex))
    ends = model.Terminations(
        source=np.full(1, Z0 + 0j), base_far=np.full(1, Z0 + 0j), collector_far=np.full(1, Z0 + 0j),
        load=np.full(1, Z0 + 0j), load_coupling=np.zeros(1, complex),
    )
    gain = voltage_gain(omega, base, collector, cell, ends)[0]
    assert gain == pytest.approx(model.CELLS * transconductance * Z0 / 2, rel=1e-4)
    # inverting, as a common-emitter stage
    assert model.s21(omega, base, collector, cell, ends)[0].real < 0


def test_array_factor_of_a_delay_mismatch():
    # the collector line is 1.6 times slower with the same 50 ohm, at half the base line's cutoff
    ratio = 1.6
    omega = np.array([0.5e11])
    base = lossless()
    collector = lossless(L_SECTION * ratio, C_SECTION * ratio)
    transconductance = 0.03
    cell = model.Cell(y11=np.zeros(1, complex), y21=np.full(1, transconductance + 0j), y22=np.zeros(1, complex))

    beta_base = 2 * math.asin(0.5)
    beta_collector = 2 * math.asin(0.5 * ratio)
    mismatch = beta_collector - beta_base
    array_factor = abs(math.sin(model.CELLS * mismatch / 2) / math.sin(mismatch / 2))
    tap_gain = 1 / math.sqrt(1 - 0.5**2)
    expected = transconductance * Z0 / 2 * tap_gain * array_factor

    gain = voltage_gain(omega, base, collector, cell, matched(omega, base, collector))[0]
    assert gain == pytest.approx(expected, rel=1e-4)
    assert array_factor < 0.7 * model.CELLS


def test_equal_delays_add_in_phase():
    omega = np.array([0.3e11])
    base = lossless()
    collector = lossless()
    cell = model.Cell(y11=np.zeros(1, complex), y21=np.full(1, 0.03 + 0j), y22=np.zeros(1, complex))
    gain = voltage_gain(omega, base, collector, cell, matched(omega, base, collector))[0]
    assert gain == pytest.approx(model.CELLS * 0.03 * Z0 / 2 / math.sqrt(1 - 0.3**2), rel=1e-4)


def test_group_delay_of_a_pure_delay():
    frequency = np.linspace(1e9, 15e9, 141)
    response = np.exp(-2j * math.pi * frequency * 40e-12)
    delay = model.group_delay(frequency, response)
    assert np.allclose(delay, 40e-12, rtol=1e-6, atol=0)
    assert model.spread(frequency, delay, 1e9, 15e9) < 1e-15


def test_group_delay_of_matched_lossless_lines():
    # every path crosses four sections, so the delay is 4 sqrt(LC) / sqrt(1 - (w/wc)^2), 80 ps at low frequency
    frequency = np.linspace(0.5e9, 10e9, 96)
    omega = 2 * np.pi * frequency
    base = lossless(points=len(frequency))
    collector = lossless(points=len(frequency))
    cell = model.Cell(y11=np.zeros(len(frequency), complex), y21=np.full(len(frequency), 0.03 + 0j),
                      y22=np.zeros(len(frequency), complex))
    response = model.s21(omega, base, collector, cell, matched(omega, base, collector))
    expected = model.CELLS * math.sqrt(L_SECTION * C_SECTION) / np.sqrt(1 - (omega / 1e11) ** 2)
    assert expected[0] == pytest.approx(80e-12, rel=2e-3)
    delay = model.group_delay(frequency, response)
    assert np.allclose(delay[1:-1], expected[1:-1], rtol=1e-3, atol=0)


def bench_lines(frequency):
    """Short 50 ohm lines (cutoff 1e12 rad/s), so that the image impedance stays at 50 ohm."""
    points = len(frequency)
    sense = {"y_in": np.zeros(points, complex), "y_out": np.zeros(points, complex)}
    cell = model.Cell(y11=np.zeros(points, complex), y21=np.full(points, 0.03 + 0j), y22=np.zeros(points, complex))
    line = lossless(L_SECTION / 10, C_SECTION / 10, points)
    return line, line, cell, sense


def test_coupling_capacitors_add_their_own_delay():
    # each 100 pF between 50 ohm and a 50 ohm pin adds tau/(1 + (w tau)^2), tau = 10 ns
    frequency = np.linspace(0.1e9, 3e9, 291)
    omega = 2 * np.pi * frequency
    base, collector, cell, sense = bench_lines(frequency)
    far = np.zeros(len(frequency), complex)
    coupled = model_bench.terminations(omega, 50.0, 50.0, far, sense)
    pins = model_bench.terminations(omega, 50.0, 50.0, far, sense, coupling_farad=None)
    delay_coupled = model.group_delay(frequency, model.s21(omega, base, collector, cell, coupled))
    delay_pins = model.group_delay(frequency, model.s21(omega, base, collector, cell, pins))

    tau = 10e-9
    expected = 2 * tau / (1 + (omega * tau) ** 2)
    assert frequency[90] == pytest.approx(1e9)
    assert expected[90] == pytest.approx(5.06e-12, rel=1e-3)
    # np.gradient is one-sided at the ends of the grid
    inner = slice(1, -1)
    assert np.allclose(delay_coupled[inner] - delay_pins[inner], expected[inner], rtol=0.01, atol=0)

    # on the pins: four sections of 2 ps, and 25 ohm times the half coil's end capacitance at each of the four ends
    ends = 4 * 25.0 * model_bench.coil_end_capacitance(model_bench.SECTION_INDUCTANCE / 2)
    assert np.allclose(delay_pins[inner], 8e-12 + ends, rtol=1e-3, atol=0)


def test_pins_have_no_coupling():
    frequency = np.array([1e9, 2e9])
    omega = 2 * np.pi * frequency
    _, _, _, sense = bench_lines(frequency)
    pins = model_bench.terminations(omega, 50.0, 50.0, np.zeros(2, complex), sense, coupling_farad=None)
    assert np.allclose(pins.source, model_bench.PORT_OHM)
    assert np.allclose(pins.load_coupling, 0.0)
    coupled = model_bench.terminations(omega, 50.0, 50.0, np.zeros(2, complex), sense)
    assert coupled.source[0].imag == pytest.approx(-1 / (omega[0] * model_bench.COUPLING_FARAD))


def test_trim_errors_of_a_straight_line_are_zero():
    gains = 8.0 + 0.3 * np.arange(16)
    assert np.allclose(model.trim_errors(gains), 0.0)
    bent = gains.copy()
    bent[8] += 0.1
    assert model.trim_errors(bent)[8] == pytest.approx(0.1)


# cell bench files


BASE_NAMES = ["vb_b", "vc_b", "ib_b", "ic_b"]


def test_cell_bench_file_reads():
    frequency, vectors = model_bench.read_table(CASES / "model_base.dat", BASE_NAMES)
    assert frequency[0] == pytest.approx(1e8)
    assert vectors["vb_b"][0] == pytest.approx(0.998914716 - 0.000999170593j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_bench.ModelInputError, match="missing"):
        model_bench.read_table(tmp_path / "base_range0_code0.dat", BASE_NAMES)


def test_truncated_file_fails(tmp_path):
    text = (CASES / "model_base.dat").read_text()
    path = tmp_path / "cut.dat"
    path.write_text(text[: len(text) - 40])
    with pytest.raises(model_bench.ModelInputError, match="fields"):
        model_bench.read_table(path, BASE_NAMES)
    path.write_text(text.splitlines()[0] + "\n")
    with pytest.raises(model_bench.ModelInputError, match="frequency points"):
        model_bench.read_table(path, BASE_NAMES)


def test_garbled_file_fails(tmp_path):
    text = (CASES / "model_base.dat").read_text()
    path = tmp_path / "garbled.dat"
    path.write_text(text.replace("9.98907324e-01", "9.98907324e-0x"))
    with pytest.raises(model_bench.ModelInputError, match="not a number"):
        model_bench.read_table(path, BASE_NAMES)
    path.write_text(text.replace("ib_b", "ix_b"))
    with pytest.raises(model_bench.ModelInputError, match="header"):
        model_bench.read_table(path, BASE_NAMES)


def test_values_file_fails_without_a_value(tmp_path):
    path = tmp_path / "terminations.txt"
    path.write_text("r_tb 49.8 r_tc 50.3\n")
    with pytest.raises(model_bench.ModelInputError, match="no noise"):
        model_bench.read_values(path, ["r_tb", "r_tc", "noise"])
    path.write_text("r_tb 49.8 r_tc nan noise 2e-11\n")
    with pytest.raises(model_bench.ModelInputError, match="not finite"):
        model_bench.read_values(path, ["r_tb", "r_tc", "noise"])


# the model's line constants are those of the netlists


def test_line_constants_follow_the_netlists():
    array = (ROOT / "netlist/gain_array.spice").read_text()
    coils = re.findall(r"^XL([BC])\d\s+\S+\s+\S+\s+coil\s+l=(\d+)p", array, re.M)
    sections = [float(value) * 1e-12 for _, value in coils]
    assert sorted(set(sections)) == pytest.approx([model_bench.SECTION_INDUCTANCE / 2, model_bench.SECTION_INDUCTANCE])
    assert len(sections) == 2 * (model.CELLS + 1)

    coil = (ROOT / "netlist/coil.spice").read_text()
    assert "rs={2*3.14159265*20e9*l/12}" in coil
    assert "cend={2f+l*1e-5}" in coil
    assert model_bench.coil_resistance(172e-12) == pytest.approx(2 * math.pi * 20e9 * 172e-12 / 12)

    # the cell bench copies the terminations' geometry
    cells_deck = (ROOT / "benches/model_cells.sp").read_text()
    for name in ("RTB", "RTC"):
        geometry = re.search(rf"^X{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+(w=\S+ l=\S+)", array, re.M).group(1)
        assert re.search(rf"^X{name}P\s+\S+\s+\S+\s+\S+\s+rppd\s+{re.escape(geometry)}", cells_deck, re.M)
