"""CPU time of each bench in a finished signoff run, from the line that ends every deck's ngspice log.

Each deck ends with `shell python3 $ROOT/kinline/cputime.py --ngspice`, which prints the CPU time of the
ngspice above it. ngspice's own rusage gives elapsed time only, which exceeds the CPU time while the
runs of a CI run wait for cores.
"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^ngspice CPU time \(seconds\) = (\S+)", re.M)


def stat_fields(text):
    """Name, parent pid and user plus system clock ticks of one /proc/PID/stat line."""
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def ngspice_seconds():
    """CPU seconds so far of the nearest ngspice among this process's ancestors."""
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat_fields(Path(f"/proc/{pid}/stat").read_text())
        if name == "ngspice":
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = parent
    raise SystemExit("no ngspice above this process")


def seconds(text):
    """Seconds of every CPU time line in one log; an unreadable number is an error, no line an empty list."""
    found = []
    for value in LINE.findall(text):
        try:
            found.append(float(value))
        except ValueError:
            raise ValueError(f"unreadable CPU time {value!r}") from None
    return found


def group(run, root):
    """Configuration, bench and fault of one run folder: (config, 'fault NAME' or '', bench)."""
    parts = run.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{run}: not a bench run folder (no spec/ in its path)")
    bench = parts[parts.index("spec") + 1]
    fault = f"fault {parts[parts.index('faults') + 1]}" if "faults" in parts else ""
    return parts[0], fault, bench


def collect(root):
    """{(config, fault, bench): [seconds of each run]} and the run folders whose logs hold no time.

    A run folder holds a deck's run.sp, or the model bench's model_*.log; its time is the sum over its logs.
    """
    folders = {path.parent for pattern in ("run.sp", "model_*.log") for path in root.rglob(pattern)}
    table = defaultdict(list)
    untimed = []
    for folder in sorted(folders):
        logs = [log for log in folder.glob("*.log") if not log.name.startswith("post")]
        times = [time for log in logs for time in seconds(log.read_text(errors="replace"))]
        if times:
            table[group(folder, root)].append(sum(times))
        else:
            untimed.append(folder)
    return table, untimed


def render(table):
    """Markdown table: bench, runs, CPU-s a run, CPU-min in all, largest first, with the sum."""
    rows = sorted(table.items(), key=lambda item: -sum(item[1]))
    lines = ["| configuration | bench | runs | CPU-s a run | CPU-min in all |", "|---|---|---|---|---|"]
    for (config, fault, bench), times in rows:
        name = f"{bench} ({fault})" if fault else bench
        least, most = f"{min(times):.0f}", f"{max(times):.0f}"
        each = least if least == most else f"{least} to {most}"
        lines.append(f"| {config} | {name} | {len(times)} | {each} | {sum(times) / 60:.1f} |")
    everything = [time for times in table.values() for time in times]
    lines.append(f"| all | | {len(everything)} | | {sum(everything) / 60:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, nargs="?", help="signoff's output folder, build/signoff")
    parser.add_argument("--ngspice", action="store_true", help="print the CPU time of the calling ngspice")
    args = parser.parse_args(argv)
    if args.ngspice:
        print(f"ngspice CPU time (seconds) = {ngspice_seconds():.2f}")
        return
    if args.root is None:
        parser.error("give signoff's output folder")
    if not args.root.is_dir():
        sys.exit(f"no signoff output in {args.root}")
    table, untimed = collect(args.root)
    if not table:
        sys.exit(f"no bench run under {args.root} printed its CPU time")
    print(render(table))
    for folder in untimed:
        print(f"untimed run (its logs hold no CPU time line): {folder}")


if __name__ == "__main__":
    main()
