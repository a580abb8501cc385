import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

FIGURES = ("bw_min_ghz", "s11_max_db", "s22_max_db", "k_min", "delta_max", "ripple_db", "peak_db")

REFERENCE_HZ = 1e9
DEPARTURE_DB = 3.0
FLAT_BAND_HZ = (0.1e9, 1e9)
MATCH_BAND_HZ = (0.5e9, 15e9)
STABILITY_BAND_HZ = (0.1e9, 60e9)
RIPPLE_BAND_HZ = (0.1e9, 18e9)
PEAK_BAND_HZ = (0.1e9, 67e9)
COVERED_BAND_HZ = (0.1e9, 67e9)

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
OTHER_PARAMETERS = ("y", "z", "g", "h")
TWO_PORT_FIELDS = 9


class TouchstoneError(ValueError):
    pass


def warn(message):
    print(f"sparam: {message}", file=sys.stderr)


def check_touchstone(path):
    """Check the text of a 2-port file and return its frequencies in Hz."""
    path = Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    lines = text.splitlines()

    unit = None
    promised = None
    frequencies = []
    for number, raw in enumerate(lines, start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue

        # option line
        if line.startswith("#"):
            if unit is not None:
                raise TouchstoneError(f"{path}:{number}: second option line")
            options = line[1:].lower().split()
            units = [word for word in options if word in FREQUENCY_UNITS]
            unit = FREQUENCY_UNITS[units[0]] if units else 1e9
            others = [word for word in options if word in OTHER_PARAMETERS]
            if others:
                raise TouchstoneError(f"{path}:{number}: {others[0].upper()}-parameters, not S")
            continue

        # version 2 keywords
        if line.startswith("["):
            keyword, _, value = line.partition("]")
            if keyword.lower() == "[number of frequencies":
                try:
                    promised = int(value)
                except ValueError:
                    raise TouchstoneError(
                        f"{path}:{number}: bad frequency count {value.strip()!r}") from None
            continue

        if unit is None:
            raise TouchstoneError(f"{path}:{number}: data before the option line")

        # a file cut inside its last line ends without a newline
        if number == len(lines) and not text.endswith("\n"):
            raise TouchstoneError(f"{path}:{number}: last line cut short, no newline at its end")
        fields = line.split()
        if len(fields) != TWO_PORT_FIELDS:
            raise TouchstoneError(
                f"{path}:{number}: {len(fields)} fields where a 2-port line has "
                f"{TWO_PORT_FIELDS}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TouchstoneError(f"{path}:{number}: field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{path}:{number}: field that is not finite")
        frequencies.append(values[0] * unit)

    if unit is None:
        raise TouchstoneError(f"{path}: no option line, not a Touchstone file")
    if not frequencies:
        raise TouchstoneError(f"{path}: no data")

    if promised is not None and len(frequencies) != promised:
        raise TouchstoneError(
            f"{path}: {len(frequencies)} points where the header promises {promised}")

    frequencies = np.array(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not increase")
    low, high = COVERED_BAND_HZ
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise TouchstoneError(
            f"{path}: covers {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz, "
            f"not {low / 1e9:g} to {high / 1e9:g} GHz")
    return frequencies


def read_network(path):
    frequencies = check_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2 or len(network.f) != len(frequencies) \
            or not np.allclose(network.f, frequencies, rtol=1e-9):
        raise TouchstoneError(f"{path}: scikit-rf reads it differently from its text")
    return network


def band_values(frequencies, values, band):
    """Values inside the band, with the band edges interpolated."""
    low, high = band
    inside = (frequencies > low) & (frequencies < high)
    edges = np.interp([low, high], frequencies, values)
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


def bandwidth_hz(name, frequencies, s21_db):
    deviation = s21_db - np.interp(REFERENCE_HZ, frequencies, s21_db)

    flat = band_values(frequencies, deviation, FLAT_BAND_HZ)
    if np.any(np.abs(flat) >= DEPARTURE_DB):
        warn(f"{name}: |S21| departs by {np.max(np.abs(flat)):.2f} dB from its 1 GHz "
             f"value below 1 GHz, so its bandwidth is taken as 0")
        return 0.0

    above = np.flatnonzero((frequencies > REFERENCE_HZ) & (np.abs(deviation) >= DEPARTURE_DB))
    if above.size == 0:
        warn(f"{name}: |S21| stays within {DEPARTURE_DB:g} dB of its 1 GHz value up to "
             f"the last point, so {frequencies[-1] / 1e9:g} GHz is taken")
        return float(frequencies[-1])

    index = above[0]
    if frequencies[index - 1] > REFERENCE_HZ:
        left_hz, left_db = frequencies[index - 1], deviation[index - 1]
    else:
        left_hz, left_db = REFERENCE_HZ, 0.0
    right_hz, right_db = frequencies[index], deviation[index]
    target = math.copysign(DEPARTURE_DB, right_db)
    return float(left_hz + (target - left_db) / (right_db - left_db) * (right_hz - left_hz))


def ripple_db(frequencies, s21_db):
    """Largest less least |S21| over the ripple band."""
    band = band_values(frequencies, s21_db, RIPPLE_BAND_HZ)
    return float(np.max(band) - np.min(band))


def peak_db(frequencies, s21_db):
    """Largest rise of |S21| above its 1 GHz value over the peak band."""
    reference = np.interp(REFERENCE_HZ, frequencies, s21_db)
    return float(np.max(band_values(frequencies, s21_db, PEAK_BAND_HZ)) - reference)


def network_figures(path):
    network = read_network(path)
    name = Path(path).name
    frequencies = network.f
    s = network.s
    zero = np.flatnonzero(np.abs(s[:, 1, 0]) == 0)
    if zero.size:
        raise TouchstoneError(f"{path}: S21 is zero at {frequencies[zero[0]] / 1e9:g} GHz")
    s_db = network.s_db
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return {
        "bw_min_ghz": bandwidth_hz(name, frequencies, s_db[:, 1, 0]) / 1e9,
        "s11_max_db": float(np.max(band_values(frequencies, s_db[:, 0, 0], MATCH_BAND_HZ))),
        "s22_max_db": float(np.max(band_values(frequencies, s_db[:, 1, 1], MATCH_BAND_HZ))),
        "k_min": float(np.min(band_values(frequencies, network.stability, STABILITY_BAND_HZ))),
        "delta_max": float(np.max(band_values(frequencies, delta, STABILITY_BAND_HZ))),
        "ripple_db": ripple_db(frequencies, s_db[:, 1, 0]),
        "peak_db": peak_db(frequencies, s_db[:, 1, 0]),
    }


def worst_figures(paths):
    if not paths:
        raise TouchstoneError("no Touchstone files given")
    each = [network_figures(path) for path in paths]
    return {
        "bw_min_ghz": min(figures["bw_min_ghz"] for figures in each),
        "s11_max_db": max(figures["s11_max_db"] for figures in each),
        "s22_max_db": max(figures["s22_max_db"] for figures in each),
        "k_min": min(figures["k_min"] for figures in each),
        "delta_max": max(figures["delta_max"] for figures in each),
        "ripple_db": max(figures["ripple_db"] for figures in each),
        "peak_db": max(figures["peak_db"] for figures in each),
    }


def default_paths():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise TouchstoneError("no files given and SIGNOFF_DIR is not set")
    paths = sorted(Path(folder).glob("*.s2p"))
    if not paths:
        raise TouchstoneError(f"no .s2p files in {folder}")
    return paths


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        figures = worst_figures(arguments or default_paths())
    except TouchstoneError as error:
        print(f"sparam: error: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
