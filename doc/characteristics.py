"""Writes the datasheet's table of characteristics from the run folders of a signoff run.

Run after `signoff run signoff/kinline.toml` and `signoff run signoff/core.toml`:
    python3 doc/characteristics.py REVISION build/signoff/kinline build/signoff/core > doc/characteristics.rst
The crossings column is read from doc/crossings_results.rst, which `make crossings` writes.
"""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kinline.logs import printed  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold"]
CROSSINGS = Path("doc/crossings_results.rst")
CONFIGS = [Path("signoff/kinline.limits.toml"), Path("signoff/core.limits.toml"), Path("signoff/kinline.toml")]

# bench, figure, text
FIGURES = [
    ("cal", "gain_db", "calibrated gain at the 1 GHz, 50 mV tone (dB)"),
    ("cal", "gain_pretrim_db", "gain before trim, code 1000 (dB)"),
    ("cal", "code", "code after calibration"),
    ("cal", "cycles", "cycles from reset release to done"),
    ("trim", "gain_mid_db", "small-signal gain at 1 GHz, code 1000 (dB)"),
    ("trim", "span_up_db", "trim span above the mid code (dB)"),
    ("trim", "span_down_db", "trim span below the mid code (dB)"),
    ("trim", "step_max_db", "largest trim step (dB)"),
    ("trim", "gm_re_mid", "gm (Re + re) of Q1 at the mid code"),
    ("range", "delta_min_db", "high range less low range, least over codes 0, 8, 15 (dB)"),
    ("range", "delta_max_db", "high range less low range, most over codes 0, 8, 15 (dB)"),
    ("sparam", "bw_min_ghz", "3-dB bandwidth, both ranges, codes 0 and 15 (GHz)"),
    ("core", "bw_min_ghz", "3-dB bandwidth of the core between the lumped lines (GHz)"),
    ("sparam", "s11_max_db", "worst S11, 0.5 to 15 GHz (dB)"),
    ("sparam", "s22_max_db", "worst S22, 0.5 to 15 GHz (dB)"),
    ("sparam", "k_min", "least Rollett K, 0.1 to 60 GHz"),
    ("sparam", "delta_max", "largest abs(delta), 0.1 to 60 GHz"),
    ("sparam", "ripple_db", "abs(S21) ripple, 0.1 to 18 GHz (dB)"),
    ("sparam", "peak_db", "largest rise of abs(S21) above 1 GHz, up to 67 GHz (dB)"),
    ("vbb", "overshoot_pct", "vbb overshoot, code steps 0111 to 1000 and 1000 to 0100 (%)"),
    ("vbb", "settle_ns", "in-pin settling to 10% of a code step (ns)"),
    ("detector", "error_pct", "sense path error at the 50 mV tone, nominal devices (%)"),
    ("noise", "nf_db", "noise figure at 10 GHz, high range, code 8, estimated from .noise (dB)"),
    ("power", "total_mw", "total power, code 15, high range, tone on (mW)"),
    ("power", "operating_mw", "power after done, sense path asleep, code 15, high range, tone on (mW)"),
    ("range", "mode_step_db", "change of the 1 GHz gain when the sense path sleeps, codes 0, 8, 15 (dB)"),
    ("detector", "wake_ns", "wake of the sense path, to within 0.25% of its settled balance (ns)"),
    ("cal", "cell_vce_max_v", "largest V_CE of the gain cells over calibration (V)"),
    ("cal", "cell_vbc_max_v", "largest forward V_BC of the gain cells over calibration (V)"),
    ("model", "s21_err_db", "model against transistors, S21 at 1 GHz, worst of 16 codes (dB)"),
    ("model", "gd_var_ps", "group delay variation, 1 to 15 GHz, on the model (ps)"),
    ("model", "gd_var_amp_ps", "the same between the pins, without the coupling capacitors (ps)"),
    ("model", "ripple_db", "abs(S21) ripple, 0.1 to 18 GHz, on the model (dB)"),
    ("model", "nf_model_db", "noise figure at 10 GHz, on the model (dB)"),
]


def limits():
    found = {}
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            low, high = row.get("min"), row.get("max")
            text = f"{low:g} to {high:g}" if low is not None and high is not None else (
                f"{low:g} or more" if low is not None else f"{high:g} or less")
            if row.get("stretch"):
                text += " (stretch)"
            found.setdefault(row["figure"], text)
    return found


def crossing_figures(path):
    """(bench, figure) to the values of the four crossings, from the Figures table of the crossings page."""
    text = path.read_text()
    if "Figures\n~~~~~~~" not in text:
        raise SystemExit(f"characteristics: {path} has no Figures table")
    table = text.split("Figures\n~~~~~~~", 1)[1].split("\n~~~", 1)[0]
    cells = re.findall(r"^   [* ] - ?(.*)$", table, re.M)
    width = 8
    if len(cells) % width:
        raise SystemExit(f"characteristics: {path}: the Figures table is not {width} columns wide")
    rows = [cells[index:index + width] for index in range(0, len(cells), width)]
    return {(row[0], row[1]): row[2:6] for row in rows[1:]}


def spread_text(values):
    """Least to most of the crossings' values; the page marks a row's verdict as '(met)' or '(missed)'."""
    numbers = []
    for value in values:
        try:
            numbers.append(float(value.split()[0]))
        except (ValueError, IndexError):
            return "not run" if not value else value
    low, high = min(numbers), max(numbers)
    text = f"{low:.5g}" if low == high else f"{low:.5g} to {high:.5g}"
    missed = sum("missed" in value for value in values)
    return text + (f", missed at {missed} of {len(values)}" if missed else "")


def run_figures(folders, bench, corner):
    for folder in folders:
        run = folder / "spec" / bench / corner
        if run.is_dir():
            figures = {}
            for name in ("run.log", "post.log", "command.log"):
                if (run / name).is_file():
                    figures |= printed((run / name).read_text(errors="replace"))
            return figures
    return None


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: characteristics.py REVISION RUN_FOLDER [RUN_FOLDER ...]")
    revision, folders = argv[0], [Path(folder) for folder in argv[1:]]
    bounds = limits()
    crossings = crossing_figures(CROSSINGS)
    crossing_revision = re.search(r"on revision (\w+)", CROSSINGS.read_text()).group(1)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    rows = [["figure", *CORNERS, "crossings", "limit", "bench"]]
    for bench, name, text in FIGURES:
        cells = []
        for corner in CORNERS:
            figures = run_figures(folders, bench, corner)
            cells.append("not run" if figures is None else figures.get(name, "not printed"))
        if all(cell == "not run" for cell in cells):
            raise SystemExit(f"characteristics: no run of bench {bench} in {', '.join(map(str, folders))}")
        crossing = crossings.get((bench, name))
        rows.append([text, *cells, "not run" if crossing is None else spread_text(crossing),
                     bounds.get(f"{bench}.{name}", ""), bench])
    for row in rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    lines += ["", f"Written by doc/characteristics.py from the signoff run folders of revision {revision}, "
              f"and for the crossings column (least to most over the four) from doc/crossings_results.rst, "
              f"`make crossings` at revision {crossing_revision}.", ""]
    sys.stdout.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
