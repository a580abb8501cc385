"""Tables of the model bench at every corner and in both ranges, for the datasheet.

Reads the runs that `make model-sweep` leaves, one folder a corner, each with
the signoff log and its exit status, and writes two CSV files: S21, ripple
and group delay of every code, and the mid code's S21 over frequency beside
the transistors'. A corner whose run failed gets a row that says so.
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

TABLE_HZ = (0.1e9, 0.2e9, 0.5e9, 1e9, 2e9, 5e9, 10e9, 15e9, 18e9, 20e9)


class SweepError(ValueError):
    pass


def exit_status(log):
    text = log.read_text(errors="replace") if log.is_file() else ""
    status = re.search(r"^exit (\d+)$", text, re.M)
    if not status:
        raise SweepError(f"{log}: no exit status")
    return int(status.group(1))


def find_results(folder):
    found = sorted(Path(folder).rglob("model_results.json"))
    if len(found) != 1:
        raise SweepError(f"{folder}: {len(found)} model_results.json files, expected one")
    return json.loads(found[0].read_text())


def nearest(frequencies, hertz):
    index = min(range(len(frequencies)), key=lambda i: abs(frequencies[i] - hertz))
    if abs(frequencies[index] / hertz - 1) > 1e-6:
        raise SweepError(f"no point at {hertz:g} Hz")
    return index


def write(corners, revision, codes_path, curves_path):
    header = [f"# written by kinline/model_sweep.py from `make model-sweep` at revision {revision}",
              "# model: lines from the cell benches of the extracted core; transistors: the whole amplifier"]
    with open(codes_path, "w", newline="") as codes_file, open(curves_path, "w", newline="") as curves_file:
        for line in header:
            codes_file.write(line + "\n")
            curves_file.write(line + "\n")
        codes = csv.writer(codes_file)
        curves = csv.writer(curves_file)
        codes.writerow(["corner", "range", "code", "status"]
                       + [f"s21_model_db_{hertz / 1e9:g}ghz" for hertz in TABLE_HZ]
                       + ["s21_transistors_db_1ghz", "error_db_1ghz", "ripple_db", "gd_var_ps"])
        curves.writerow(["corner", "range", "frequency_ghz", "s21_model_db", "s21_transistors_db"])

        for corner, folder, log in corners:
            status = exit_status(log)
            if status != 0:
                codes.writerow([corner, "", "", f"run failed, exit {status}"] + [""] * (len(TABLE_HZ) + 4))
                continue
            results = find_results(folder)
            for range_name, result in results.items():
                frequencies = result["frequency_hz"]
                columns = [nearest(frequencies, hertz) for hertz in TABLE_HZ]
                for entry in result["codes"]:
                    curve = entry["s21_model_curve_db"]
                    codes.writerow([corner, range_name, entry["code"], "ok"]
                                   + [f"{curve[index]:.3f}" for index in columns]
                                   + [f"{entry['s21_sim_db']:.3f}",
                                      f"{entry['s21_model_db'] - entry['s21_sim_db']:.3f}",
                                      f"{entry['ripple_db']:.3f}", f"{entry['gd_var_ps']:.2f}"])
                for hertz, model_db, sim_db in zip(frequencies, result["s21_model_mid_db"], result["s21_sim_mid_db"]):
                    curves.writerow([corner, range_name, f"{hertz / 1e9:.2f}", f"{model_db:.3f}", f"{sim_db:.3f}"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--revision", required=True, type=Path)
    parser.add_argument("--codes", required=True, type=Path)
    parser.add_argument("--curves", required=True, type=Path)
    parser.add_argument("runs", nargs="+", type=Path, help="one folder a corner, beside FOLDER.log")
    arguments = parser.parse_args()
    try:
        revision = arguments.revision.read_text().strip()
        corners = [(run.name, run, run.with_name(run.name + ".log")) for run in arguments.runs]
        write(corners, revision, arguments.codes, arguments.curves)
    except (OSError, SweepError, KeyError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
