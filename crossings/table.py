import argparse
import re
import sys
import tomllib
from pathlib import Path

from kinline.logs import printed

CONFIG = Path("crossings/crossings.toml")
LIMITS = [Path("signoff/kinline.limits.toml"), Path("signoff/kinline.toml")]
SETTINGS = ["process", "hbt", "res", "cap", "vdd", "vddl", "temp"]


class LogError(ValueError):
    pass


def crossings(path):
    """The corners that the crossing configuration adds, with every setting."""
    found = {}
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        settings = dict(corner)
        settings.update(settings.pop("params", {}))
        found[settings.pop("name")] = settings
    if not found:
        raise LogError(f"{path} adds no corner")
    return found


def limit_rows(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"{low:g}{unit} or more"
    return f"{high:g}{unit} or less"


def read_run(log, bench, crossing):
    """Figures, row verdicts, fault text and exit status of one run."""
    text = log.read_text(errors="replace")
    run = {"figures": {}, "rows": {}, "misses": [], "fault": "", "exit": None, "seconds": None}

    status = re.search(r"^exit (\d+)$", text, re.M)
    if not status:
        raise LogError(f"{log}: no exit status")
    run["exit"] = int(status.group(1))

    summary = re.search(rf"^{bench} {crossing}: (.*)$", text, re.M)
    if summary and re.match(r"\w+=", summary.group(1)):
        # signoff's summary line stops at 30 names, so the figures are read from the run's own logs
        folder = log.with_suffix("") / "spec" / bench / crossing
        for name in ("run.log", "post.log"):
            if (folder / name).is_file():
                run["figures"] |= printed((folder / name).read_text(errors="replace"))
        if not run["figures"]:
            raise LogError(f"{folder}: signoff printed figures, but the logs hold none")
    elif summary:
        run["fault"] = summary.group(1)
    else:
        lines = [line for line in text.splitlines() if line.strip() and not line.startswith("exit ")]
        run["fault"] = " ".join(lines[-3:]) or "signoff printed nothing"

    for line in re.findall(r"^row \w+, .*$", text, re.M):
        name, verdict = re.match(r"row (\w+), ([^:]+):", line).groups()
        run["rows"][name] = verdict
        if not verdict.startswith("met"):
            run["misses"].append(line)

    timing = log.with_suffix(".time")
    if timing.is_file():
        found = re.search(r"user_s=([\d.]+) system_s=([\d.]+)", timing.read_text())
        if found:
            run["seconds"] = float(found.group(1)) + float(found.group(2))
    return run


def mark(verdicts):
    if not verdicts:
        return ""
    if any(verdict.startswith("missed") for verdict in verdicts):
        return "missed"
    if all(verdict.startswith("met") for verdict in verdicts):
        return "met"
    return ", ".join(sorted(set(verdicts)))


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else f"   {'*' if index == 0 else ' '} -")
    return lines


def page(corners, runs, rows, revision):
    benches = list(dict.fromkeys(bench for bench, _ in runs))
    lines = [
        f"These results were written by ``make crossings`` on revision {revision}. "
        "Every figure comes from the extracted gain core with the other blocks as schematics, simulated by "
        "``signoff sim`` at the crossing named in its column, and met or missed is signoff's own verdict "
        "on the specification's row for that figure.",
        "",
        "Settings",
        "~~~~~~~~",
        "",
    ]
    lines += list_table(["crossing", *SETTINGS], [[name, *(str(settings.get(key, "")) for key in SETTINGS)]
                                                  for name, settings in corners.items()])
    lines += ["", "Runs", "~~~~", ""]

    run_rows = []
    for (bench, crossing), run in runs.items():
        minutes = f"{run['seconds'] / 60:.1f}" if run["seconds"] is not None else ""
        missed = [name for name, verdict in run["rows"].items() if not verdict.startswith("met")]
        if run["fault"]:
            outcome = "failed"
        elif missed:
            outcome = "missed " + ", ".join(missed)
        else:
            outcome = "every row met"
        run_rows.append([bench, crossing, str(run["exit"]), minutes, outcome])
    lines += list_table(["bench", "crossing", "exit status", "CPU min", "outcome"], run_rows)

    lines += ["", "Figures", "~~~~~~~", ""]
    figure_rows = []
    for bench in benches:
        shown = [name for (other, _), run in runs.items() if other == bench for name in run["figures"]]
        judged = [figure.partition(".")[2] for figure in rows if figure.partition(".")[0] == bench]
        names = list(dict.fromkeys(shown + judged))
        for name in names:
            limits = rows.get(f"{bench}.{name}", [])
            cells = []
            for crossing in corners:
                run = runs.get((bench, crossing))
                if run is None:
                    cells.append("not run")
                elif run["fault"]:
                    cells.append("run failed")
                else:
                    value = run["figures"].get(name, "not printed")
                    verdict = mark([run["rows"].get(row["name"], "no verdict printed") for row in limits])
                    cells.append(f"{value} ({verdict})" if verdict else value)
            limit = ", ".join(dict.fromkeys(limit_text(row) for row in limits))
            names_of_rows = ", ".join(row["name"] for row in limits)
            figure_rows.append([bench, name, *cells, limit, names_of_rows])
    lines += list_table(["bench", "figure", *corners, "limit", "row"], figure_rows)

    lines += ["", "Missed rows and failed runs", "~~~~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    troubled = [(bench, crossing, run) for (bench, crossing), run in runs.items() if run["fault"] or run["misses"]]
    for bench, crossing, run in troubled:
        said = ([f"{bench} {crossing}: {run['fault']}"] if run["fault"] else []) + run["misses"]
        lines += [f"{bench} at {crossing}, as signoff printed it::", "", *(f"   {line}" for line in said), ""]
    if not troubled:
        lines += ["Every run printed its figures and met every row.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--revision", required=True, help="file holding the revision that was run")
    parser.add_argument("--output", required=True)
    parser.add_argument("logs", nargs="+", help="BENCH.CROSSING.log files")
    args = parser.parse_args(argv)

    corners = crossings(CONFIG)
    rows = limit_rows(LIMITS)
    runs = {}
    for path in map(Path, args.logs):
        bench, _, crossing = path.name.removesuffix(".log").partition(".")
        if crossing not in corners:
            raise LogError(f"{path}: {crossing!r} is no crossing")
        runs[bench, crossing] = read_run(path, bench, crossing)
    order = list(dict.fromkeys(bench for bench, _ in runs))
    runs = dict(sorted(runs.items(), key=lambda item: (order.index(item[0][0]), list(corners).index(item[0][1]))))
    revision = Path(args.revision).read_text().strip()
    if not revision:
        raise LogError(f"{args.revision} is empty")
    Path(args.output).write_text(page(corners, runs, rows, revision))


if __name__ == "__main__":
    try:
        main()
    except (LogError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
