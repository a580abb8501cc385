"""Model bench: cell parameters and the whole amplifier from ngspice, then the line model.

Run by signoff in the corner's run folder ($SIGNOFF_DIR) with $SIGNOFF_HEADER
and $SIGNOFF_NETLIST. MODEL_RANGES selects the ranges (default "high").
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kinline import model

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
RANGES = {"high": 0, "low": 1}

# line sections of netlist/gain_array.spice, coils of netlist/coil.spice
SECTION_INDUCTANCE = 240e-12
COIL_Q = 12.0
COIL_Q_HZ = 20e9
COIL_END_FARAD = 2e-15
COIL_END_FARAD_PER_HENRY = 1e-5

# bench ports: 50 ohm through 100 pF on in and on out
PORT_OHM = 50.0
COUPLING_FARAD = 100e-12

AGREEMENT_HZ = 1e9
GROUP_DELAY_BAND_HZ = (1e9, 15e9)
RIPPLE_BAND_HZ = (0.1e9, 18e9)
NOISE_HZ = 10e9
MID_CODE = 8


class ModelInputError(RuntimeError):
    pass


def coil_resistance(inductance):
    return 2 * math.pi * COIL_Q_HZ * inductance / COIL_Q


def coil_end_capacitance(inductance):
    return COIL_END_FARAD + inductance * COIL_END_FARAD_PER_HENRY


# bench output files


def read_table(path, names):
    """Frequency and complex vectors of an ngspice wrdata file (one scale, names, re im)."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: file is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ModelInputError(f"{path}: file is empty")
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if lines[0] != expected:
        raise ModelInputError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(expected)!r}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise ModelInputError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ModelInputError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    table = np.array(rows)
    if len(table) < 2:
        raise ModelInputError(f"{path}: {len(table)} frequency points")
    if not np.all(np.isfinite(table)):
        raise ModelInputError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise ModelInputError(f"{path}: frequencies do not rise")
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, vectors


def read_values(path, names):
    """'name value' pairs from the bench's text files."""
    path = Path(path)
    if not path.is_file():
        raise ModelInputError(f"{path}: file is missing")
    fields = path.read_text(errors="replace").split()
    if len(fields) % 2:
        raise ModelInputError(f"{path}: odd number of fields")
    values = {}
    for name, text in zip(fields[::2], fields[1::2]):
        try:
            values[name] = float(text)
        except ValueError:
            raise ModelInputError(f"{path}: {name} is {text!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelInputError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise ModelInputError(f"{path}: a value is not finite")
    return values


def same_grid(path, frequency, reference):
    if len(frequency) != len(reference) or np.max(np.abs(frequency / reference - 1)) > 1e-6:
        raise ModelInputError(f"{path}: frequencies differ from the other files")


def index_of(frequency, hertz, what):
    index = int(np.argmin(np.abs(frequency / hertz - 1)))
    if abs(frequency[index] / hertz - 1) > 1e-6:
        raise ModelInputError(f"{what}: no point at {hertz:g} Hz")
    return index


def read_cell(folder, range_value, code):
    """Cell Y-parameters at one code; terminations, vbb impedance and noise at the mid code."""
    stem = f"range{range_value}_code{code}"
    base_path = Path(folder) / f"base_{stem}.dat"
    collector_path = Path(folder) / f"collector_{stem}.dat"
    vbb_path = Path(folder) / f"vbb_range{range_value}.dat"
    frequency, driven_base = read_table(base_path, ["vb_b", "vc_b", "ib_b", "ic_b"])
    grid, driven_collector = read_table(collector_path, ["vb_c", "vc_c", "ib_c", "ic_c"])
    same_grid(collector_path, grid, frequency)
    grid, vbb = read_table(vbb_path, ["z_vbb"])
    same_grid(vbb_path, grid, frequency)
    values = read_values(Path(folder) / f"terminations_range{range_value}.txt", ["r_tb", "r_tc", "noise"])

    # two excitations give the 2x2 Y at each frequency: I = Y V
    voltages = np.array([[driven_base["vb_b"], driven_collector["vb_c"]], [driven_base["vc_b"], driven_collector["vc_c"]]])
    currents = np.array([[driven_base["ib_b"], driven_collector["ib_c"]], [driven_base["ic_b"], driven_collector["ic_c"]]])
    y = np.einsum("ijf,jkf->ikf", currents, np.linalg.inv(voltages.transpose(2, 0, 1)).transpose(1, 2, 0))
    cell = model.Cell(y11=y[0, 0], y21=y[1, 0], y22=y[1, 1], noise_current=values["noise"])
    return frequency, cell, values["r_tb"], values["r_tc"], vbb["z_vbb"], y[0, 1]


def read_amplifier(folder, range_value, code):
    path = Path(folder) / f"amp_range{range_value}_code{code}.dat"
    frequency, vectors = read_table(path, ["s21", "vin"])
    return path, frequency, vectors["s21"]


# the model at one code


def terminations(omega, r_tb, r_tc, z_vbb, sense, coupling_farad=COUPLING_FARAD):
    """The bench's ports and the far ends; each pin and far end also carries the end capacitance
    of its half coil. With coupling_farad None the 50 ohm ports sit on the pins."""
    half_end = 1j * omega * coil_end_capacitance(SECTION_INDUCTANCE / 2)
    if coupling_farad is None:
        coupling = np.zeros_like(omega, dtype=complex)
    else:
        coupling = 1 / (1j * omega * coupling_farad)
    return model.Terminations(
        source=PORT_OHM + coupling,
        base_far=1 / (1 / (r_tb + z_vbb) + half_end),
        collector_far=1 / (1 / r_tc + half_end),
        load=PORT_OHM + 0j,
        load_coupling=coupling,
        input_shunt=sense["y_in"] + half_end,
        output_shunt=sense["y_out"] + half_end,
    )


def predict(frequency, cell, r_tb, r_tc, z_vbb, sense, coupling_farad=COUPLING_FARAD):
    """Lines and terminations at one code."""
    omega = 2 * np.pi * frequency
    end_capacitance = 2 * coil_end_capacitance(SECTION_INDUCTANCE)
    base, collector = model.lines_with_cell(
        SECTION_INDUCTANCE, coil_resistance(SECTION_INDUCTANCE), end_capacitance, cell, omega
    )
    ends = terminations(omega, r_tb, r_tc, z_vbb, sense, coupling_farad)
    return omega, base, collector, ends


def analyse(folder, range_name, kelvin):
    range_value = RANGES[range_name]
    result = {"codes": []}
    sense_path = Path(folder) / f"sense_range{range_value}.dat"
    sense_grid, sense = read_table(sense_path, ["y_in", "y_out"])
    for code in CODES:
        frequency, cell, r_tb, r_tc, z_vbb, y12 = read_cell(folder, range_value, code)
        same_grid(sense_path, sense_grid, frequency)
        omega, base, collector, ends = predict(frequency, cell, r_tb, r_tc, z_vbb, sense)
        predicted = model.s21(omega, base, collector, cell, ends)
        path, grid, simulated = read_amplifier(folder, range_value, code)
        same_grid(path, grid, frequency)

        at_agreement = index_of(frequency, AGREEMENT_HZ, path)
        delay = model.group_delay(frequency, predicted)
        pins = terminations(omega, r_tb, r_tc, z_vbb, sense, coupling_farad=None)
        own_delay = model.group_delay(frequency, model.s21(omega, base, collector, cell, pins))
        entry = {
            "code": code,
            "s21_model_db": float(model.decibels(predicted[at_agreement])),
            "s21_sim_db": float(model.decibels(simulated[at_agreement])),
            "gd_var_ps": model.spread(frequency, delay, *GROUP_DELAY_BAND_HZ) * 1e12,
            "gd_var_amp_ps": model.spread(frequency, own_delay, *GROUP_DELAY_BAND_HZ) * 1e12,
            "ripple_db": model.spread(frequency, model.decibels(predicted), *RIPPLE_BAND_HZ),
            "ripple_sim_db": model.spread(frequency, model.decibels(simulated), *RIPPLE_BAND_HZ),
            "gm_ms": float(cell.y21[at_agreement].real * 1e3),
            "c_in_ff": float(cell.y11[at_agreement].imag / omega[at_agreement] * 1e15),
            "c_out_ff": float(cell.y22[at_agreement].imag / omega[at_agreement] * 1e15),
            "reverse_ratio": float(np.max(np.abs(y12 / cell.y21))),
            "s21_model_curve_db": model.decibels(predicted).tolist(),
        }
        if code == MID_CODE:
            at_noise = index_of(frequency, NOISE_HZ, path)
            nf = model.noise_figure(omega, base, collector, cell, ends, r_tb, r_tc, kelvin)
            result["nf_db"] = float(nf[at_noise])
            result["s21_model_mid_db"] = model.decibels(predicted).tolist()
            result["s21_sim_mid_db"] = model.decibels(simulated).tolist()
            result["gd_model_mid_ps"] = (delay * 1e12).tolist()
            result["gd_amp_mid_ps"] = (own_delay * 1e12).tolist()
        result["codes"].append(entry)

    result["frequency_hz"] = frequency.tolist()
    gains = [entry["s21_model_db"] for entry in result["codes"]]
    result["trim_error_db"] = model.trim_errors(gains).tolist()
    return result


# running the decks


def run_deck(deck, folder, range_value, log):
    command = ["ngspice", "-b", "-D", f"range={range_value}", "-D", f"ROOT={ROOT}", str(ROOT / "benches" / deck)]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = Path(log).read_text(errors="replace")
    if status != 0 or "Error" in text or "error:" in text:
        raise ModelInputError(f"{deck} failed (exit {status}); see {log}")


def prepare(folder):
    """Corner header, netlist, the kit's ngspice set-up and the project's includes in the run folder."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise ModelInputError(f"${variable} does not name a file")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    for name in ("netlist", "benches", "build"):
        link = folder / name
        if not link.exists():
            link.symlink_to(ROOT / name)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_bench: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()
    range_names = os.environ.get("MODEL_RANGES", "high").split()
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        unknown = [name for name in range_names if name not in RANGES]
        if unknown or not range_names:
            raise ModelInputError(f"MODEL_RANGES {' '.join(range_names)!r}: give high, low or both")
        prepare(folder)
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise ModelInputError("$SIGNOFF_TEMP is not set")
        kelvin = float(temperature) + 273.15
        results = {}
        for name in range_names:
            run_deck("model_cells.sp", folder, RANGES[name], folder / f"model_cells_{name}.log")
            run_deck("model_sense.sp", folder, RANGES[name], folder / f"model_sense_{name}.log")
            run_deck("model_amp.sp", folder, RANGES[name], folder / f"model_amp_{name}.log")
            results[name] = analyse(folder, name, kelvin)
    except (ModelInputError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    (folder / "model_results.json").write_text(json.dumps(results, indent=1))
    high = results.get("high") or results[range_names[0]]
    codes = high["codes"]
    errors = [abs(entry["s21_model_db"] - entry["s21_sim_db"]) for entry in codes]
    worst = int(np.argmax(errors))
    for entry in codes:
        print(
            f"code {entry['code']:2d}: model {entry['s21_model_db']:7.3f} dB, "
            f"transistors {entry['s21_sim_db']:7.3f} dB, gm {entry['gm_ms']:6.2f} mS, "
            f"c_in {entry['c_in_ff']:5.1f} fF, c_out {entry['c_out_ff']:5.1f} fF"
        )
    print(f"s21_err_db = {errors[worst]:.4g}")
    print(f"s21_err_code = {codes[worst]['code']}")
    print(f"gd_var_ps = {max(entry['gd_var_ps'] for entry in codes):.4g}")
    print(f"gd_var_amp_ps = {max(entry['gd_var_amp_ps'] for entry in codes):.4g}")
    print(f"ripple_db = {max(entry['ripple_db'] for entry in codes):.4g}")
    print(f"ripple_sim_db = {max(entry['ripple_sim_db'] for entry in codes):.4g}")
    print(f"trim_err_db = {max(abs(value) for value in high['trim_error_db']):.4g}")
    print(f"nf_model_db = {high['nf_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
