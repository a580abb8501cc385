import argparse
import csv
import io
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kinline import tone_sweep  # noqa: E402
from kinline.model_bench import CODES, MID_CODE, RANGES  # noqa: E402
from kinline.sparam import TouchstoneError, read_network  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:purple"}
TARGET_DB = {"high": 10.0, "low": 4.0}

FIGURE_SIZE = (8, 5)
DPI = 100
SPARAM_BAND_GHZ = (0.1, 67)
SPARAM_LABEL_GHZ = 1.0

TONE_HZ = 1e9
CLOCK_PERIOD = 10e-9
FIRST_CLOCK_EDGE = 5e-9
RESET_RELEASE = 350e-9
CAL_END = 730e-9
CAL_COLUMNS = ["time", "v(in)", "v(out)", "v(ctl0)", "v(ctl1)", "v(ctl2)", "v(ctl3)", "v(done)"]
CAL_GAIN_SCALE_DB = (8, 12)
CAPTION_WIDTH = 150
PNG_COLOURS = 128


class PlotError(ValueError):
    pass


def colour_of(corner):
    return COLOURS.get(corner, "tab:gray")


# the antialiased lines give a full-colour PNG several times the size of a palette one
def save(figure, output, caption_lines):
    lines = [wrapped for line in caption_lines for wrapped in textwrap.wrap(line, CAPTION_WIDTH)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.022 * (len(lines) + 1), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(PNG_COLOURS)
    image.save(output, optimize=True)


# run folders

def view_of(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing, so the simulated view is unknown")
    extracted = re.findall(r"^\* (\S+), extracted by ", cells.read_text(errors="replace"), re.M)
    if extracted:
        return f"{', '.join(extracted)} extracted, other cells from schematic"
    return "schematic"


def deck_parameter(folder, name):
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: missing")
    found = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", deck.read_text(errors="replace"), re.M | re.I)
    if not found:
        raise PlotError(f"{deck}: no .param {name}")
    return float(found.group(1))


# model sweep tables

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise PlotError(f"{path}: last line cut short, no newline at its end")
    revision = re.search(r"^#.* at revision (\S+)", text, re.M)
    if not revision:
        raise PlotError(f"{path}: no revision in its comment lines")

    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path}: no header line")
    rows = list(csv.reader(lines))
    header = rows[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise PlotError(f"{path}: row {number} has {len(row)} fields, the header {len(header)}")
        table.append(dict(zip(header, row)))
    if not table:
        raise PlotError(f"{path}: no data")
    return table, revision.group(1)


def number(path, row, name):
    try:
        value = float(row[name])
    except ValueError:
        raise PlotError(f"{path}: {row['corner']} {row['range']}: {name} is {row[name]!r}, not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: {row['corner']} {row['range']}: {name} is not finite")
    return value


def read_codes(path, corners):
    table, revision = read_table(path, ["corner", "range", "code", "status",
                                        "s21_model_db_1ghz", "s21_transistors_db_1ghz"])
    failed = {}
    skipped = []
    gains = {}
    seen = {}
    for row in table:
        corner, range_name, status = row["corner"], row["range"], row["status"]
        if corner not in corners:
            raise PlotError(f"{path}: corner {corner!r} is not one of {', '.join(corners)}")
        if not range_name:
            if status == "ok":
                raise PlotError(f"{path}: {corner}: a row with no range")
            failed[corner] = status
            continue
        if range_name not in RANGES:
            raise PlotError(f"{path}: {corner}: unknown range {range_name!r}")
        try:
            code = int(row["code"])
        except ValueError:
            raise PlotError(f"{path}: {corner} {range_name}: code {row['code']!r}") from None
        key = (corner, range_name)
        seen.setdefault(key, []).append(code)
        if status != "ok":
            skipped.append(f"{corner} {range_name} code {code} ({status})")
            continue
        gains.setdefault(key, {})[code] = (number(path, row, "s21_model_db_1ghz"),
                                           number(path, row, "s21_transistors_db_1ghz"))

    # a run cut short drops whole corners or codes, so every one must be accounted for
    for corner in corners:
        if corner in failed:
            continue
        for range_name in RANGES:
            codes = sorted(seen.get((corner, range_name), []))
            if codes != list(CODES):
                raise PlotError(f"{path}: {corner} {range_name} has codes {codes}, not 0 to 15 once each")
    return gains, failed, skipped, revision


def read_curves(path, corners, failed):
    table, revision = read_table(path, ["corner", "range", "frequency_ghz", "s21_model_db", "s21_transistors_db"])
    curves = {}
    for row in table:
        if row["corner"] not in corners or row["range"] not in RANGES:
            raise PlotError(f"{path}: unexpected corner or range {row['corner']!r} {row['range']!r}")
        curves.setdefault((row["corner"], row["range"]), []).append(
            [number(path, row, name) for name in ("frequency_ghz", "s21_model_db", "s21_transistors_db")])

    lengths = set()
    for corner in corners:
        for range_name in RANGES:
            key = (corner, range_name)
            if corner in failed:
                if key in curves:
                    raise PlotError(f"{path}: {corner} has curves, but its run failed ({failed[corner]})")
                continue
            if key not in curves:
                raise PlotError(f"{path}: no curve for {corner} {range_name}")
            curve = np.array(curves[key])
            if np.any(np.diff(curve[:, 0]) <= 0):
                raise PlotError(f"{path}: {corner} {range_name}: frequencies do not increase")
            curves[key] = curve
            lengths.add(len(curve))
    if len(lengths) > 1:
        raise PlotError(f"{path}: curves of different lengths {sorted(lengths)}")
    return curves, revision


def sweep_source(path, revision):
    return f"Data: {Path(path).name}, written by `make model-sweep` at revision {revision}."


def failed_lines(failed, skipped):
    lines = [f"Not plotted: {corner} ({status})." for corner, status in failed.items()]
    if skipped:
        lines.append(f"Not plotted: {'; '.join(skipped)}.")
    return lines


# figures

def plot_sparam(arguments):
    folder = Path(arguments.folder)
    networks = {}
    views = set()
    for corner in arguments.corners:
        run = folder / corner
        if not run.is_dir():
            raise PlotError(f"{run}: no run folder for corner {corner}")
        views.add(view_of(run))
        for range_name, range_index in RANGES.items():
            for code in (0, 15):
                networks[corner, range_name, code] = read_network(run / f"sparam_range{range_index}_code{code}.s2p")
    if len(views) != 1:
        raise PlotError(f"{folder}: the corners simulated different views: {'; '.join(sorted(views))}")

    figure, (gain, match) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for (corner, range_name, code), network in networks.items():
        frequency = network.f / 1e9
        colour = colour_of(corner)
        label = corner if range_name == "high" and code == 15 else None
        style = "-" if code == 15 else "--"
        gain.semilogx(frequency, network.s_db[:, 1, 0], style, color=colour, lw=1, label=label)
        if code == 15:
            match.semilogx(frequency, network.s_db[:, 0, 0], "-", color=colour, lw=1)
            match.semilogx(frequency, network.s_db[:, 1, 1], ":", color=colour, lw=1)

    # group labels just above the highest corner at the label's frequency
    for range_name in RANGES:
        for code in (0, 15):
            top = max(np.interp(SPARAM_LABEL_GHZ * 1e9, network.f, network.s_db[:, 1, 0])
                      for key, network in networks.items() if key[1:] == (range_name, code))
            gain.text(SPARAM_LABEL_GHZ, top + 0.3, f"{range_name} range, code {code}", fontsize=7, va="bottom")

    gain.set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", xlim=SPARAM_BAND_GHZ,
             title="|S21|, code 15 solid, code 0 dashed")
    match.set(xlabel="frequency (GHz)", ylabel="dB", xlim=SPARAM_BAND_GHZ, ylim=(-40, 0),
              title="|S11| solid, |S22| dotted, code 15")
    for axes in (gain, match):
        axes.grid(True, which="both", alpha=0.3)
    gain.legend(fontsize=7, loc="lower left")
    save(figure, arguments.output, [
        f"Data: {arguments.run}, sparam bench at {', '.join(arguments.corners)}, {views.pop()}. "
        f"|S11| and |S22| of both ranges.",
    ])


def plot_gain_code(arguments):
    gains, failed, skipped, revision = read_codes(arguments.codes, arguments.corners)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for (corner, range_name), by_code in gains.items():
        codes = list(CODES)
        model = [by_code[code][0] if code in by_code else np.nan for code in codes]
        transistors = [by_code[code][1] if code in by_code else np.nan for code in codes]
        colour = colour_of(corner)
        label = corner if range_name == "high" else None
        axes.plot(codes, model, "-", color=colour, lw=1, label=label)
        axes.plot(codes, transistors, "o", color=colour, ms=3.5, mfc="none")
    for range_name, target in TARGET_DB.items():
        axes.axhline(target, color="black", lw=0.6, ls=":")
        axes.text(15.3, target, f"{range_name} range\ntarget", fontsize=7, va="center")

    axes.set(xlabel="code", ylabel="|S21| at 1 GHz (dB)", xticks=list(CODES), xlim=(-0.5, 16.8),
             title="gain against code, model lines, transistors circles")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, arguments.output, [
        sweep_source(arguments.codes, revision) + " Model from the cell benches of the extracted core, "
        "transistors are the whole amplifier.",
        *failed_lines(failed, skipped),
    ])


def plot_model(arguments):
    _, failed, _, codes_revision = read_codes(arguments.codes, arguments.corners)
    curves, revision = read_curves(arguments.curves, arguments.corners, failed)
    if revision != codes_revision:
        raise PlotError(f"{arguments.curves} is of revision {revision}, {arguments.codes} of {codes_revision}")

    figure, (gain, error) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, height_ratios=(3, 1))
    for (corner, range_name), curve in curves.items():
        frequency, model, transistors = curve.T
        colour = colour_of(corner)
        label = corner if range_name == "high" else None
        gain.semilogx(frequency, model, "-", color=colour, lw=1, label=label)
        gain.semilogx(frequency, transistors, "--", color=colour, lw=1)
        error.semilogx(frequency, model - transistors, "-" if range_name == "high" else "--", color=colour, lw=1)

    gain.set(ylabel="|S21| (dB)", title=f"code {MID_CODE}, both ranges, model solid, transistors dashed")
    gain.legend(fontsize=7, loc="center left")
    error.set(xlabel="frequency (GHz)", ylabel="model less\ntransistors (dB)")
    error.text(0.01, 0.8, "high range solid, low range dashed", transform=error.transAxes, fontsize=7)
    for axes in (gain, error):
        axes.grid(True, which="both", alpha=0.3)
    save(figure, arguments.output, [
        sweep_source(arguments.curves, revision) + " Model from the cell benches of the extracted core, "
        "transistors are the whole amplifier.",
        *failed_lines(failed, []),
    ])


def read_waveform(folder):
    path = Path(folder) / "cal_waveform.dat"
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    with open(path, errors="replace") as stream:
        header = stream.readline().split()
        if header != CAL_COLUMNS:
            raise PlotError(f"{path}: header {' '.join(header)}, not {' '.join(CAL_COLUMNS)}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(CAL_COLUMNS):
        raise PlotError(f"{path}: {data.shape[0]} lines of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise PlotError(f"{path}: time goes backwards")
    if time[-1] < CAL_END * (1 - 1e-9):
        raise PlotError(f"{path}: ends at {time[-1] * 1e9:.1f} ns, before {CAL_END * 1e9:.0f} ns")
    return {name: data[:, index] for index, name in enumerate(CAL_COLUMNS)}


def window_integral(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return np.trapezoid(np.concatenate(([edges[0]], values[inside], [edges[1]])),
                        np.concatenate(([start], time[inside], [stop])))


def tone_amplitude(time, values, start, stop):
    phase = 2 * np.pi * TONE_HZ * time
    in_phase = window_integral(time, values * np.sin(phase), start, stop)
    quadrature = window_integral(time, values * np.cos(phase), start, stop)
    return np.hypot(in_phase, quadrature)


def plot_calibration(arguments):
    folder = Path(arguments.folder)
    view = view_of(folder)
    half = deck_parameter(folder, "vddl") / 2
    wave = read_waveform(folder)
    time = wave["time"]

    code = sum((wave[f"v(ctl{bit})"] > half).astype(int) << bit for bit in range(4))
    done = (wave["v(done)"] > half).astype(int)
    rises = np.flatnonzero(np.diff(done) > 0)
    done_time = time[rises[0] + 1] if rises.size else None

    # windows start at the clock's rising edges, where the code changes, so each window holds one code
    starts = np.arange(FIRST_CLOCK_EDGE, time[-1] - CLOCK_PERIOD * (1 - 1e-9), CLOCK_PERIOD)
    gain_db = np.array([20 * np.log10(tone_amplitude(time, wave["v(out)"], start, start + CLOCK_PERIOD)
                                      / tone_amplitude(time, wave["v(in)"], start, start + CLOCK_PERIOD))
                        for start in starts])

    figure, (code_axes, gain_axes) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    code_axes.step(time * 1e9, code, where="post", color="tab:blue", lw=1.2, label="code")
    code_axes.set(ylabel="code", ylim=(-0.5, 15.5), yticks=[0, 4, 8, 12, 15],
                  title=f"calibration at {folder.name}, high range, 50 mV tone at 1 GHz")
    done_axes = code_axes.twinx()
    done_axes.step(time * 1e9, done, where="post", color="tab:orange", lw=1, label="done")
    done_axes.set(ylabel="done", ylim=(-0.1, 1.6), yticks=[0, 1])
    code_axes.legend(handles=code_axes.lines + done_axes.lines, fontsize=7, loc="upper left")

    low, high = CAL_GAIN_SCALE_DB
    gain_axes.step(np.append(starts, starts[-1] + CLOCK_PERIOD) * 1e9, np.append(gain_db, gain_db[-1]),
                   where="post", color="tab:green", lw=1.2)
    gain_axes.axhline(TARGET_DB["high"], color="black", lw=0.6, ls=":")
    gain_axes.text(time[-1] * 1e9 - 4, TARGET_DB["high"] - 0.1, "target", fontsize=7, ha="right", va="top")
    gain_axes.set(xlabel="time (ns)", ylabel="gain at 1 GHz (dB)", ylim=CAL_GAIN_SCALE_DB, xlim=(0, time[-1] * 1e9))

    marks = [(RESET_RELEASE, "reset released")]
    if done_time is not None:
        marks.append((done_time, "done"))
    for axes in (code_axes, gain_axes):
        axes.grid(True, alpha=0.3)
        for mark, _ in marks:
            axes.axvline(mark * 1e9, color="gray", lw=0.8, ls="--")
    for mark, text in marks:
        gain_axes.text(mark * 1e9 + 4, high - 0.4, text, fontsize=7, va="top")

    notes = []
    off_scale = starts[~((gain_db >= low) & (gain_db <= high))]
    if off_scale.size:
        notes.append(f"Gain off the scale in {off_scale.size} windows between {off_scale[0] * 1e9:.0f} "
                     f"and {(off_scale[-1] + CLOCK_PERIOD) * 1e9:.0f} ns (supply start-up).")
    if done_time is None:
        notes.append("Done never rose.")
    save(figure, arguments.output, [
        f"Data: {arguments.run}, cal bench at {folder.name}, {view}. Gain demodulated over 10 ns windows "
        f"that start at the clock's rising edges.",
        *notes,
    ])


def plot_tone_sweep(arguments):
    runs, revision, view = tone_sweep.read_table(arguments.table)
    found = tone_sweep.window(runs)
    tones = sorted({run.tone_mv for run in runs})

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axhspan(*tone_sweep.BAND_DB, color="tab:green", alpha=0.15, lw=0)
    if found:
        axes.axvspan(found.lower.tone_mv, found.upper.tone_mv, color="tab:gray", alpha=0.15, lw=0)

    # a failed run leaves a gap in its corner's line, so no gain is drawn across it
    plotted = []
    for corner in dict.fromkeys(run.corner for run in runs):
        points = sorted((run.tone_mv, np.nan if run.failure else run.figures["gain_db"],
                         np.nan if run.failure else run.figures["gain_pretrim_db"])
                        for run in runs if run.corner == corner)
        tone, gain, pretrim = np.array(points).T
        axes.semilogx(tone, gain, "o-", color=colour_of(corner), lw=1.2, ms=4, label=corner)
        axes.semilogx(tone, pretrim, "--", color=colour_of(corner), lw=0.8)
        plotted += [value for value in [*gain, *pretrim] if np.isfinite(value)]

    low, high = tone_sweep.BAND_DB
    bottom = min([low - 1, *plotted]) - 0.2
    top = max([high + 1, *plotted]) + 0.2
    axes.set_xscale("log")
    axes.set_xticks(tones, [f"{tone:g}" for tone in tones])
    axes.minorticks_off()
    if found:
        title = f"window {found.lower.tone_mv:.3g} to {found.upper.tone_mv:.3g} mV (gray)"
    else:
        title = "no window"
    axes.set(xlabel="tone at a matched in pin, peak (mV)", ylabel="gain at 1 GHz (dB)", ylim=(bottom, top),
             xlim=(tones[0] / 1.1, tones[-1] * 1.1), title=f"calibrated gain against tone amplitude, {title}")
    axes.text(tones[-1], low + 0.05, f"{low:g} to {high:g} dB", fontsize=7, ha="right", va="bottom")
    axes.axvline(tone_sweep.NOMINAL_MV, color="black", lw=0.6, ls=":")
    axes.text(tone_sweep.NOMINAL_MV * 1.02, bottom + 0.1, f"nominal {tone_sweep.NOMINAL_MV} mV", fontsize=7)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")

    failed = [f"{run.corner} at {run.tone_mv} mV ({run.failure})" for run in runs if run.failure]
    save(figure, arguments.output, [
        f"Data: {Path(arguments.table).name}, written by `make tone-sweep` at revision {revision}, cal bench, "
        f"{view}. Calibrated gain solid, gain before trim at code 1000 dashed.",
        tone_sweep.window_text(found),
        *([f"Not plotted: {'; '.join(failed)}."] if failed else []),
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sparam", help="|S21|, |S11| and |S22| over the corners in both ranges")
    command.add_argument("folder", help="the sparam bench's folder, with one run folder a corner")
    command.add_argument("output")
    command.add_argument("--run", required=True, help='the run, e.g. "CI run of 65d5ad0"')
    command.add_argument("--corners", nargs="+", default=CORNERS)
    command.set_defaults(plot=plot_sparam)

    command = commands.add_parser("gain-code", help="|S21| at 1 GHz against code")
    command.add_argument("codes", help="doc/model_sweep.csv")
    command.add_argument("output")
    command.add_argument("--corners", nargs="+", default=CORNERS)
    command.set_defaults(plot=plot_gain_code)

    command = commands.add_parser("model", help="model against transistors at the mid code")
    command.add_argument("curves", help="doc/model_sweep_mid.csv")
    command.add_argument("output")
    command.add_argument("--codes", required=True, help="doc/model_sweep.csv, for the corners whose run failed")
    command.add_argument("--corners", nargs="+", default=CORNERS)
    command.set_defaults(plot=plot_model)

    command = commands.add_parser("calibration", help="code and gain against time at tt")
    command.add_argument("folder", help="the cal bench's run folder at tt")
    command.add_argument("output")
    command.add_argument("--run", required=True, help='the run, e.g. "CI run of 65d5ad0"')
    command.set_defaults(plot=plot_calibration)

    command = commands.add_parser("tone-sweep", help="calibrated gain against tone amplitude at every corner")
    command.add_argument("table", help="doc/tone_sweep.csv")
    command.add_argument("output")
    command.set_defaults(plot=plot_tone_sweep)

    arguments = parser.parse_args(argv)
    try:
        arguments.plot(arguments)
    except (PlotError, TouchstoneError, tone_sweep.SweepError, OSError) as error:
        print(f"plots.py {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
