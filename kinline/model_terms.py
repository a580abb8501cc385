"""Where the model's fall of abs(S21) above 1 GHz comes from, one term at a time.

Reads the model bench's cell, sense and vbb files from its run folder and
removes each term of the line model in turn. A term's share is the fall of
the full model less the fall without that term, so a negative share is a
fall that the term causes. The remainder is the fall with every term removed.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from kinline import model, model_bench

REFERENCE_HZ = 1e9
REPORT_HZ = (18e9, 20e9)

TERMS = (
    "base coils",
    "cell input conductance",
    "collector coils",
    "cell output conductance",
    "cell roll-off",
    "delay mismatch",
    "base termination",
    "vbb impedance",
    "collector termination",
    "sense path load",
)


def response(frequency, cell, r_tb, r_tc, z_vbb, sense, removed=()):
    """Model S21 with the named terms removed.

    A removed termination is replaced by its line's nominal impedance sqrt(L/C),
    and the delay mismatch by giving the collector line the base line's capacitance."""
    unknown = set(removed) - set(TERMS)
    if unknown:
        raise ValueError(f"unknown terms {', '.join(sorted(unknown))}")
    if "cell roll-off" in removed:
        reference = model_bench.index_of(frequency, REFERENCE_HZ, "cell data")
        cell = dataclasses.replace(cell, y21=np.full_like(cell.y21, cell.y21[reference]))
    if "sense path load" in removed:
        sense = {name: np.zeros_like(value) for name, value in sense.items()}
    if "vbb impedance" in removed:
        z_vbb = np.zeros_like(z_vbb)
    omega, base, collector, _ = model_bench.predict(frequency, cell, r_tb, r_tc, z_vbb, sense)

    if "base coils" in removed:
        base = dataclasses.replace(base, resistance=0.0)
    if "cell input conductance" in removed:
        base = dataclasses.replace(base, conductance=np.zeros_like(base.conductance))
    if "collector coils" in removed:
        collector = dataclasses.replace(collector, resistance=0.0)
    if "cell output conductance" in removed:
        collector = dataclasses.replace(collector, conductance=np.zeros_like(collector.conductance))
    if "delay mismatch" in removed:
        collector = dataclasses.replace(collector, capacitance=base.capacitance)
    if "base termination" in removed:
        r_tb = model.nominal_impedance(base)
    if "collector termination" in removed:
        r_tc = model.nominal_impedance(collector)
    ends = model_bench.terminations(omega, r_tb, r_tc, z_vbb, sense)
    return model.s21(omega, base, collector, cell, ends)


def falls(frequency, value, report_hz=REPORT_HZ):
    """dB at each report frequency relative to the reference frequency."""
    reference = model_bench.index_of(frequency, REFERENCE_HZ, "cell data")
    levels = model.decibels(value)
    return [float(levels[model_bench.index_of(frequency, hertz, "cell data")] - levels[reference]) for hertz in report_hz]


def shares(frequency, cell, r_tb, r_tc, z_vbb, sense, report_hz=REPORT_HZ):
    """The full model's fall, each term's share of it, and the remainder with every term removed."""
    full = falls(frequency, response(frequency, cell, r_tb, r_tc, z_vbb, sense), report_hz)
    table = {"model": full}
    for term in TERMS:
        without = falls(frequency, response(frequency, cell, r_tb, r_tc, z_vbb, sense, (term,)), report_hz)
        table[term] = [with_term - value for with_term, value in zip(full, without)]
    table["remainder"] = falls(frequency, response(frequency, cell, r_tb, r_tc, z_vbb, sense, TERMS), report_hz)
    return table


def account(folder, range_name, code, report_hz=REPORT_HZ):
    """The shares at one code from a model run folder, with the transistors' own fall beside them."""
    range_value = model_bench.RANGES[range_name]
    sense_path = Path(folder) / f"sense_range{range_value}.dat"
    grid, sense = model_bench.read_table(sense_path, ["y_in", "y_out"])
    frequency, cell, r_tb, r_tc, z_vbb, _ = model_bench.read_cell(folder, range_value, code)
    model_bench.same_grid(sense_path, grid, frequency)
    amplifier_path, amplifier_grid, simulated = model_bench.read_amplifier(folder, range_value, code)
    model_bench.same_grid(amplifier_path, amplifier_grid, frequency)
    table = {"transistors": falls(frequency, simulated, report_hz)}
    table.update(shares(frequency, cell, r_tb, r_tc, z_vbb, sense, report_hz))
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="the model bench's run folder (spec/model/CORNER)")
    parser.add_argument("--range", default="high", choices=sorted(model_bench.RANGES))
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 15])
    arguments = parser.parse_args()
    try:
        for code in arguments.codes:
            table = account(arguments.folder, arguments.range, code)
            heading = " and ".join(f"{hertz / 1e9:g} GHz" for hertz in REPORT_HZ)
            print(f"code {code}, {arguments.range} range, dB at {heading} relative to 1 GHz")
            for name, values in table.items():
                print(f"  {name:24s}" + "".join(f"{value:8.2f}" for value in values))
            unexplained = [
                total - rest - sum(table[term][index] for term in TERMS)
                for index, (total, rest) in enumerate(zip(table["model"], table["remainder"]))
            ]
            print(f"  {'interaction':24s}" + "".join(f"{value:8.2f}" for value in unexplained))
    except (model_bench.ModelInputError, ValueError) as error:
        print(f"model_terms: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
