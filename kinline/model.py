"""Distributed amplifier from the synthetic-line equations.

Both lines are chains of constant-k T-sections (L/2, shunt C at the tap,
L/2), one section a cell. Positions along a line are counted in sections
from its input end, so tap k sits at k - 1/2. Wave amplitudes are referred
to the T ends of the sections.
"""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0

CELLS = 4


@dataclass
class Line:
    """One synthetic line: coil L with series loss R, and at each tap C and G in parallel."""

    inductance: float
    resistance: float
    capacitance: np.ndarray
    conductance: np.ndarray


@dataclass
class Cell:
    """Y-parameters of one gain cell at its taps, base port 1 and collector port 2."""

    y11: np.ndarray
    y21: np.ndarray
    y22: np.ndarray
    noise_current: float = 0.0


@dataclass
class Terminations:
    """What the two lines end in; impedances may vary with frequency."""

    source: np.ndarray
    base_far: np.ndarray
    collector_far: np.ndarray
    load: np.ndarray
    load_coupling: np.ndarray
    input_shunt: np.ndarray = 0.0
    output_shunt: np.ndarray = 0.0

    def output_end(self):
        """What the collector line's output end sees: the coupled load beside the pin's own shunt."""
        return 1.0 / (1.0 / (self.load + self.load_coupling) + self.output_shunt)

    def output_share(self):
        """Part of the output pin's voltage that reaches the load behind its coupling capacitor."""
        return self.load / (self.load + self.load_coupling)


# per-section line equations


def cutoff(inductance, capacitance):
    return 2.0 / np.sqrt(inductance * capacitance)


def normalised_frequency(omega, line):
    return omega / cutoff(line.inductance, line.capacitance)


def nominal_impedance(line):
    return np.sqrt(line.inductance / line.capacitance)


def series_impedance(omega, line):
    return line.resistance + 1j * omega * line.inductance


def shunt_admittance(omega, line):
    return line.conductance + 1j * omega * line.capacitance


def image_impedance_t(omega, line):
    """sqrt(L/C) sqrt(1 - (w/wc)^2) without loss; the coil's R is kept whole
    here, because below 5 GHz it is larger than wL."""
    z = series_impedance(omega, line)
    y = shunt_admittance(omega, line)
    return np.sqrt(z / y) * np.sqrt(1.0 + z * y / 4.0)


def image_impedance_pi(omega, line):
    z = series_impedance(omega, line)
    y = shunt_admittance(omega, line)
    return np.sqrt(z / y) / np.sqrt(1.0 + z * y / 4.0)


def propagation(omega, line):
    """Per section, 2 asinh(sqrt(ZY)/2): j 2 arcsin(w/wc) without loss."""
    z = series_impedance(omega, line)
    y = shunt_admittance(omega, line)
    gamma = 2.0 * np.arcsinh(np.sqrt(z * y) / 2.0)
    # a tap conductance below -RC/L (a cell with negative output conductance on a coil without
    # loss) turns the principal root into the backward wave, so the root with positive phase is kept
    return np.where(gamma.imag < 0, -gamma, gamma)


def phase(omega, line):
    return propagation(omega, line).imag


def loss(omega, line):
    """Nepers a section; R/(2 Z_T) + G Z_pi/2 while the loss is small."""
    return propagation(omega, line).real


def reflection(impedance, image):
    return (impedance - image) / (impedance + image)


# waves on a line


def tap_voltages(omega, line, forward, backward):
    """Voltage at each tap for a forward and a backward wave given at position 0.

    A tap is a mid-shunt point, so the voltage there is the T-referred wave
    times sqrt(Z_pi / Z_T)."""
    gamma = propagation(omega, line)
    mid_shunt = np.sqrt(image_impedance_pi(omega, line) / image_impedance_t(omega, line))
    taps = []
    for k in range(1, CELLS + 1):
        position = k - 0.5
        taps.append(mid_shunt * (forward * np.exp(-position * gamma) + backward * np.exp(position * gamma)))
    return taps


def base_line_drive(omega, line, far_end, input_voltage):
    """Forward and backward waves at the input for a given voltage on the input pin."""
    gamma = propagation(omega, line)
    far = reflection(far_end, image_impedance_t(omega, line)) * np.exp(-2 * CELLS * gamma)
    forward = input_voltage / (1.0 + far)
    return forward, forward * far


def input_impedance(omega, line, far_end):
    gamma = propagation(omega, line)
    far = reflection(far_end, image_impedance_t(omega, line)) * np.exp(-2 * CELLS * gamma)
    return image_impedance_t(omega, line) * (1.0 + far) / (1.0 - far)


def collector_transfer(omega, line, reverse_end, output_end):
    """Voltage at the output end for a unit current into each tap.

    A current I at a mid-shunt tap launches I sqrt(Z_pi Z_T)/2 each way. The
    backward part returns from the reverse termination, and both then ring
    between the two ends."""
    gamma = propagation(omega, line)
    image = image_impedance_t(omega, line)
    launched = np.sqrt(image_impedance_pi(omega, line) * image) / 2.0
    reverse = reflection(reverse_end, image)
    output = reflection(output_end, image)
    ringing = 1.0 - reverse * output * np.exp(-2 * CELLS * gamma)
    transfers = []
    for k in range(1, CELLS + 1):
        position = k - 0.5
        direct = np.exp(-(CELLS - position) * gamma)
        returned = reverse * np.exp(-(CELLS + position) * gamma)
        transfers.append(launched * (direct + returned) * (1.0 + output) / ringing)
    return transfers


# the amplifier


def lines_with_cell(inductance, resistance, end_capacitance, cell, omega):
    """Base and collector lines loaded by the cell's Y11 and Y22."""
    base = Line(inductance, resistance, end_capacitance + cell.y11.imag / omega, cell.y11.real)
    collector = Line(inductance, resistance, end_capacitance + cell.y22.imag / omega, cell.y22.real)
    return base, collector


def s21(omega, base, collector, cell, ends):
    """Forward gain: the sum over the cells of gm times the base-line voltage at
    tap k times the collector-line transfer from tap k."""
    pin = 1.0 / (1.0 / input_impedance(omega, base, ends.base_far) + ends.input_shunt)
    input_voltage = pin / (pin + ends.source)
    forward, backward = base_line_drive(omega, base, ends.base_far, input_voltage)
    taps = tap_voltages(omega, base, forward, backward)
    transfers = collector_transfer(omega, collector, ends.collector_far, ends.output_end())
    output = sum(-cell.y21 * tap * transfer for tap, transfer in zip(taps, transfers))
    return 2.0 * output * ends.output_share()


def noise_figure(omega, base, collector, cell, ends, base_far_ohm, collector_far_ohm, kelvin):
    """Noise figure from the two terminations and the cells' collector noise.

    R_TB sends its noise back along the base line into every tap, R_TC sends
    its own forward along the collector line, and each cell's short-circuit
    output noise (base on half the line impedance) is uncorrelated with the
    others. Coil losses are left out."""
    gain = s21(omega, base, collector, cell, ends)
    transfers = collector_transfer(omega, collector, ends.collector_far, ends.output_end())
    coupling = ends.output_share()
    gamma_base = propagation(omega, base)
    gamma_collector = propagation(omega, collector)
    image_base = image_impedance_t(omega, base)
    image_collector = image_impedance_t(omega, collector)

    # base termination, one volt of source, backward from the far end
    launched = image_base / (image_base + ends.base_far)
    source_end = reflection(1.0 / (1.0 / ends.source + ends.input_shunt), image_base)
    far_end = reflection(ends.base_far, image_base)
    backward = launched * np.exp(-CELLS * gamma_base) / (1.0 - far_end * source_end * np.exp(-2 * CELLS * gamma_base))
    taps = tap_voltages(omega, base, source_end * backward, backward)
    base_far_gain = coupling * sum(-cell.y21 * tap * transfer for tap, transfer in zip(taps, transfers))

    # collector termination, one volt of source, forward to the output
    launched = image_collector / (image_collector + ends.collector_far)
    reverse = reflection(ends.collector_far, image_collector)
    output = reflection(ends.output_end(), image_collector)
    arriving = launched * np.exp(-CELLS * gamma_collector) / (1.0 - reverse * output * np.exp(-2 * CELLS * gamma_collector))
    collector_far_gain = coupling * arriving * (1.0 + output)

    added = (
        4 * BOLTZMANN * kelvin * base_far_ohm * np.abs(base_far_gain) ** 2
        + 4 * BOLTZMANN * kelvin * collector_far_ohm * np.abs(collector_far_gain) ** 2
        + cell.noise_current**2 * sum(np.abs(coupling * transfer) ** 2 for transfer in transfers)
    )
    source = BOLTZMANN * REFERENCE_KELVIN * 50.0 * np.abs(gain) ** 2
    return 10 * np.log10(1.0 + added / source)


# figures of a response


def decibels(value):
    return 20 * np.log10(np.abs(value))


def group_delay(frequency, response):
    """-d(phase)/d(omega) at each frequency, phase unwrapped."""
    return -np.gradient(np.unwrap(np.angle(response)), 2 * np.pi * frequency)


def spread(frequency, values, low, high):
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not band.any():
        raise ValueError(f"no frequency between {low:g} and {high:g} Hz")
    return float(values[band].max() - values[band].min())


def trim_errors(gains_db):
    """Each code's gain less the straight dB line from code 0 to the last code."""
    gains_db = np.asarray(gains_db, dtype=float)
    codes = np.arange(len(gains_db))
    ideal = gains_db[0] + codes * (gains_db[-1] - gains_db[0]) / codes[-1]
    return gains_db - ideal
