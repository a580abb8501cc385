"""Calibration against the tone amplitude at the in pin, from the runs of `make tone-sweep`."""

import argparse
import csv
import dataclasses
import math
import re
import sys
from pathlib import Path

from kinline.logs import printed

BENCH = "cal"
PARAMETER = "tone_peak"
FIGURES = ["vin_peak_v", "gain_db", "gain_pretrim_db", "code", "cycles"]
WHOLE_FIGURES = ["code", "cycles"]
BAND_DB = (9.5, 10.5)
NOMINAL_MV = 50
COLUMNS = ["corner", "tone_mv", "status", "exit", "cpu_min", "vin_peak_mv", "gain_db", "gain_pretrim_db",
           "code", "cycles", "missed_rows"]


class SweepError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    corner: str
    tone_mv: int
    exit: int | None = None
    failure: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    missed: list = dataclasses.field(default_factory=list)
    cpu_min: float | None = None
    view: str = ""

    @property
    def gain_db(self):
        return None if self.failure else self.figures["gain_db"]


@dataclasses.dataclass
class Edge:
    tone_mv: float
    cause: str


@dataclasses.dataclass
class Window:
    lower: Edge
    upper: Edge
    holds_nominal: bool


# one run

def name_of(log):
    match = re.fullmatch(r"(\w+)\.(\d+)\.log", Path(log).name)
    if not match:
        raise SweepError(f"{log}: the name is not CORNER.MILLIVOLTS.log")
    return match.group(1), int(match.group(2))


def view_of(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        return ""
    extracted = re.findall(r"^\* (\S+), extracted by ", cells.read_text(errors="replace"), re.M)
    if extracted:
        return f"{', '.join(extracted)} extracted, other cells from schematic"
    return "schematic"


def read_figures(run, folder):
    points = sorted((folder / "spec" / BENCH).glob("*/run.log"))
    if len(points) != 1:
        raise SweepError(f"{len(points)} run logs under {folder / 'spec' / BENCH}, expected one")
    point = points[0].parent
    run.view = view_of(point)
    found = {}
    for name in ("run.log", "post.log"):
        if (point / name).is_file():
            found |= printed((point / name).read_text(errors="replace"))

    for name in FIGURES:
        if name not in found:
            raise SweepError(f"{name} not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise SweepError(f"{name} printed as {found[name]!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"{name} is {value}")
        if name in WHOLE_FIGURES:
            if value != round(value):
                raise SweepError(f"{name} is {value:g}, not a whole number")
            value = int(value)
        run.figures[name] = value


def read_run(log):
    """Figures, missed rows, exit status and CPU time of one run; whatever went wrong lands in failure."""
    log = Path(log)
    corner, tone_mv = name_of(log)
    run = Run(corner, tone_mv)

    timing = log.with_suffix(".time")
    if timing.is_file():
        found = re.search(r"user_s=([\d.]+) system_s=([\d.]+)", timing.read_text(errors="replace"))
        if found:
            run.cpu_min = (float(found.group(1)) + float(found.group(2))) / 60

    if not log.is_file():
        run.failure = "no log"
        return run
    text = log.read_text(errors="replace")
    status = re.findall(r"^exit (\d+)$", text, re.M)
    if len(status) != 1:
        run.failure = "no exit status in the log" if not status else "more than one exit status in the log"
        return run
    run.exit = int(status[0])
    run.missed = [name for name, verdict in re.findall(r"^row (\w+), ([^:]+):", text, re.M)
                  if not verdict.startswith(("met", "measured"))]

    # signoff's summary line names the point that it ran, so a log filed under the wrong name is caught
    summary = re.search(rf"^{BENCH} (\S+) {PARAMETER}=(\S+): (.*)$", text, re.M)
    if not summary:
        lines = [line for line in text.splitlines() if line.strip() and not line.startswith("exit ")]
        run.failure = "no summary line for the run: " + (" ".join(lines[-3:]) or "signoff printed nothing")
        return run
    if summary.group(1) != corner or summary.group(2) != f"{tone_mv}m":
        run.failure = f"the log is of {summary.group(1)} at {PARAMETER}={summary.group(2)}"
        return run
    if not re.match(r"\w+=", summary.group(3)):
        run.failure = summary.group(3).strip() or "an empty summary line"
        return run
    try:
        read_figures(run, log.with_suffix(""))
    except SweepError as error:
        run.failure = str(error)
        return run
    if run.exit != 0 and not run.missed:
        run.failure = f"exit {run.exit}, though no row was missed"
    return run


def outcome(run):
    if run.failure:
        return f"failed: {run.failure}"
    if run.missed:
        return f"missed {', '.join(run.missed)} (exit {run.exit})"
    return "ok"


# window

def inside(gain_db):
    return gain_db is not None and BAND_DB[0] <= gain_db <= BAND_DB[1]


def segment(left, right):
    """Fraction of the way from the lower tone to the higher over which every corner stays in the band,
    gain taken as linear in the logarithm of the amplitude, with the corner and limit that bound each end."""
    low, high = (0.0, None), (1.0, None)
    for corner in left:
        start, slope = left[corner], right[corner] - left[corner]
        if slope == 0:
            if not inside(start):
                return None
            continue
        for limit in BAND_DB:
            fraction = (limit - start) / slope
            bound = f"{corner} {'rises above' if limit == BAND_DB[1] else 'falls below'} {limit:g} dB"
            entering = (limit == BAND_DB[0]) == (slope > 0)
            if entering and fraction > low[0]:
                low = (fraction, bound)
            if not entering and fraction < high[0]:
                high = (fraction, bound)
    if low[0] > high[0]:
        return None
    return low, high


def window(runs):
    """Tones within which every corner's calibrated gain stays in the band: the stretch that holds the
    nominal 50 mV, or else the widest one, or None where no swept tone is in the band."""
    corners = sorted({run.corner for run in runs})
    tones = sorted({run.tone_mv for run in runs})
    gains = {(run.corner, run.tone_mv): run.gain_db for run in runs}
    if len(gains) != len(runs):
        raise SweepError("two runs of the same corner and tone")
    columns = [{corner: gains.get((corner, tone)) for corner in corners} for tone in tones]
    complete = [all(gain is not None for gain in column.values()) for column in columns]

    # stretches on a scale where tone k sits at k, each end with the crossing that bounds it, if any
    stretches = [[index, None, index, None] for index, column in enumerate(columns)
                 if all(map(inside, column.values()))]
    for index in range(len(tones) - 1):
        if complete[index] and complete[index + 1]:
            bounds = segment(columns[index], columns[index + 1])
            if bounds:
                (low, low_cause), (high, high_cause) = bounds
                stretches.append([index + low, low_cause, index + high, high_cause])
    if not stretches:
        return None

    merged = []
    for stretch in sorted(stretches, key=lambda item: (item[0], item[1] is None)):
        if merged and stretch[0] <= merged[-1][2]:
            last = merged[-1]
            if stretch[2] > last[2] or stretch[2] == last[2] and stretch[3]:
                last[2:] = stretch[2:]
        else:
            merged.append(stretch)

    def tone_at(position):
        index = math.floor(position)
        if index == position:
            return float(tones[index])
        return math.exp(math.log(tones[index]) + (position - index) * math.log(tones[index + 1] / tones[index]))

    def edge(position, cause, direction):
        if cause:
            return Edge(tone_at(position), cause)
        neighbour = int(position) + direction
        if not 0 <= neighbour < len(tones):
            return Edge(tone_at(position), "nothing was swept")
        missing = ", ".join(corner for corner, gain in columns[neighbour].items() if gain is None)
        return Edge(tone_at(position), f"the run of {missing} at {tones[neighbour]} mV gave no calibrated gain")

    found = [Window(edge(start, start_cause, -1), edge(end, end_cause, +1), False)
             for start, start_cause, end, end_cause in merged]
    for stretch in found:
        stretch.holds_nominal = stretch.lower.tone_mv <= NOMINAL_MV <= stretch.upper.tone_mv
    return max(found, key=lambda stretch: (stretch.holds_nominal, stretch.upper.tone_mv / stretch.lower.tone_mv))


def window_text(found):
    band = f"{BAND_DB[0]:g} to {BAND_DB[1]:g} dB"
    if found is None:
        return f"There is no window: at no tone swept is every corner's calibrated gain within {band}."
    lower, upper = found.lower, found.upper
    span = f"from {lower.tone_mv:.3g} to {upper.tone_mv:.3g} mV peak at the in pin"
    ends = f"Below {lower.tone_mv:.3g} mV {lower.cause}, and above {upper.tone_mv:.3g} mV {upper.cause}."
    if found.holds_nominal:
        return f"The calibrated gain stays within {band} at every corner {span}. {ends}"
    return (f"At the nominal {NOMINAL_MV} mV, swept or interpolated, some corner's calibrated gain is outside "
            f"{band} or missing. The widest window in which every corner stays within {band} runs {span}. {ends}")


# outputs

def number(value, digits, scale=1):
    return "" if value is None else f"{value * scale:.{digits}f}"


def table_rows(runs):
    for run in runs:
        figures = {} if run.failure else run.figures
        yield {
            "corner": run.corner,
            "tone_mv": str(run.tone_mv),
            "status": "ok" if not run.failure else run.failure,
            "exit": "" if run.exit is None else str(run.exit),
            "cpu_min": number(run.cpu_min, 1),
            "vin_peak_mv": number(figures.get("vin_peak_v"), 2, scale=1e3),
            "gain_db": number(figures.get("gain_db"), 3),
            "gain_pretrim_db": number(figures.get("gain_pretrim_db"), 3),
            "code": str(figures.get("code", "")),
            "cycles": str(figures.get("cycles", "")),
            "missed_rows": " ".join(run.missed),
        }


def write_csv(path, runs, revision, view):
    with open(path, "w", newline="") as stream:
        stream.write(f"# written by kinline/tone_sweep.py from `make tone-sweep` at revision {revision}\n")
        stream.write(f"# view: {view}\n")
        writer = csv.DictWriter(stream, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table_rows(runs))


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines


def page(runs, revision, view):
    corners = list(dict.fromkeys(run.corner for run in runs))
    tones = sorted({run.tone_mv for run in runs})
    lines = [
        "Calibration against tone amplitude",
        "==================================",
        "",
        f"These results were written by ``make tone-sweep`` on revision {revision}. Each run is the cal bench "
        f"(start-up calibration from a supply ramp, high range, 1 GHz tone) simulated by ``signoff sim`` with "
        f"{view}, at the corner and tone named in its row. The tone is set by the bench's {PARAMETER} "
        f"parameter as the peak at a matched in pin, and vin_peak is the fundamental that the bench measures "
        f"at the pin after done.",
        "",
        f"Corners: {', '.join(corners)}. Tones: {', '.join(map(str, tones))} mV peak.",
        "",
        window_text(window(runs)) + " The window is taken between the tones swept, with the gain interpolated "
        "linearly against the logarithm of the amplitude.",
        "",
    ]
    rows = []
    for run, row in zip(runs, table_rows(runs)):
        rows.append([run.corner, row["tone_mv"], row["vin_peak_mv"], row["gain_db"], row["gain_pretrim_db"],
                     row["code"], row["cycles"], row["exit"], row["cpu_min"], outcome(run)])
    lines += list_table(["corner", "tone (mV)", "vin_peak (mV)", "gain_db", "gain_pretrim_db", "code", "cycles",
                         "exit status", "CPU min", "outcome"], rows)
    lines += ["", "Failed runs", "-----------", ""]
    failed = [run for run in runs if run.failure]
    for run in failed:
        lines.append(f"- {run.corner} at {run.tone_mv} mV: {run.failure}.")
    if not failed:
        lines.append("Every run printed its figures.")
    return "\n".join(lines) + "\n"


def read_table(path):
    """The CSV that write_csv leaves, back as runs, with its revision and view."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SweepError(f"{path}: last line cut short")
    revision = re.search(r"^# written by .* at revision (\S+)$", text, re.M)
    view = re.search(r"^# view: (.+)$", text, re.M)
    if not revision or not view:
        raise SweepError(f"{path}: no revision or view in its comment lines")

    reader = csv.DictReader(line for line in text.splitlines() if not line.startswith("#"))
    if reader.fieldnames != COLUMNS:
        raise SweepError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
    runs = []
    for line_number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise SweepError(f"{path}: row {line_number} has the wrong number of fields")
        try:
            run = Run(row["corner"], int(row["tone_mv"]), missed=row["missed_rows"].split())
            if row["status"] != "ok":
                run.failure = row["status"]
            else:
                run.figures = {name: float(row[name]) for name in ("gain_db", "gain_pretrim_db")}
                run.figures["vin_peak_v"] = float(row["vin_peak_mv"]) / 1e3
        except ValueError as error:
            raise SweepError(f"{path}: row {line_number}: {error}") from None
        runs.append(run)
    if not runs:
        raise SweepError(f"{path}: no runs")
    return runs, revision.group(1), view.group(1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tone_sweep")
    parser.add_argument("--revision", required=True, type=Path, help="file holding the revision that was run")
    parser.add_argument("--csv", required=True, type=Path)
    parser.add_argument("--page", required=True, type=Path)
    parser.add_argument("logs", nargs="+", type=Path, help="CORNER.MILLIVOLTS.log, beside its run folder")
    arguments = parser.parse_args(argv)
    try:
        revision = arguments.revision.read_text().strip()
        if not revision:
            raise SweepError(f"{arguments.revision} is empty")
        runs = [read_run(log) for log in arguments.logs]
        views = {run.view for run in runs if run.view}
        if len(views) > 1:
            raise SweepError(f"the runs simulated different views: {'; '.join(sorted(views))}")
        view = views.pop() if views else "no view known, since no run left its cells"
        write_csv(arguments.csv, runs, revision, view)
        arguments.page.write_text(page(runs, revision, view))
    except (OSError, SweepError) as error:
        print(f"tone_sweep: {error}", file=sys.stderr)
        return 1
    failed = [f"{run.corner} {run.tone_mv} mV" for run in runs if run.failure]
    if failed:
        print(f"tone_sweep: {len(failed)} of {len(runs)} runs failed: {', '.join(failed)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
