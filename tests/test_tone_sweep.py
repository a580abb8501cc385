import importlib.util
import math
from pathlib import Path

import pytest

from kinline import tone_sweep

CASES = Path(__file__).parent / "cases" / "tone_runs"


def runs_of(gains, tones=(25, 50, 100)):
    runs = []
    for corner, values in gains.items():
        for tone, gain in zip(tones, values):
            run = tone_sweep.Run(corner, tone)
            if gain is None:
                run.failure = "no summary line for the run"
            else:
                run.figures = {"gain_db": gain, "gain_pretrim_db": gain, "vin_peak_v": tone / 1e3}
            runs.append(run)
    return runs


def test_known_run():
    run = tone_sweep.read_run(CASES / "tt.25.log")
    assert (run.corner, run.tone_mv, run.exit, run.failure, run.missed) == ("tt", 25, 0, "", [])
    assert run.figures["vin_peak_v"] == pytest.approx(0.0264915, abs=1e-6)
    assert run.figures["gain_db"] == pytest.approx(10.119)
    assert run.figures["gain_pretrim_db"] == pytest.approx(10.122)
    assert (run.figures["code"], run.figures["cycles"]) == (8, 28)
    assert run.cpu_min == pytest.approx((363.37 + 1.20) / 60)
    assert run.view == "gain_core extracted, other cells from schematic"


def test_missed_row_is_a_result():
    run = tone_sweep.read_run(CASES / "slow_cold.50.log")
    assert run.failure == ""
    assert (run.exit, run.missed) == (1, ["untrimmed_gain"])
    assert run.figures["gain_pretrim_db"] == pytest.approx(11.352)
    assert tone_sweep.outcome(run) == "missed untrimmed_gain (exit 1)"


@pytest.mark.parametrize("log, failure", [
    ("tt.35.log", "gain_db not printed"),
    ("tt.70.log", "gain_db printed as '1O.119'"),
    ("tt.100.log", "exit 2, though no row was missed"),
    ("slow_hot.50.log", "ngspice: doAnalyses: TRAN:  Timestep too small"),
    ("fast_cold.25.log", "no exit status in the log"),
    ("tt.50.log", "the log is of tt at tone_peak=25m"),
    ("tt.60.log", "no log"),
])
def test_broken_run_is_a_failure(log, failure):
    run = tone_sweep.read_run(CASES / log)
    assert failure in run.failure
    assert run.gain_db is None
    assert tone_sweep.outcome(run).startswith("failed: ")


def test_garbled_log_name_stops_the_writer():
    with pytest.raises(tone_sweep.SweepError, match="CORNER.MILLIVOLTS"):
        tone_sweep.read_run(CASES / "tt-25.log")


def test_known_window():
    found = tone_sweep.window(runs_of({"tt": [9.0, 10.0, 10.2], "slow_hot": [9.8, 10.1, 11.0]}))
    lower, upper = found.lower, found.upper
    assert found.holds_nominal
    assert lower.tone_mv == pytest.approx(25 * math.sqrt(2))
    assert lower.cause == "tt falls below 9.5 dB"
    assert upper.tone_mv == pytest.approx(50 * 2 ** (0.4 / 0.9))
    assert upper.cause == "slow_hot rises above 10.5 dB"


def test_window_worst_in_both_orders():
    first = {"tt": [9.0, 10.0, 10.2], "slow_hot": [9.8, 10.1, 11.0]}
    second = {"tt": first["slow_hot"], "slow_hot": first["tt"]}
    one = tone_sweep.window(runs_of(first))
    other = tone_sweep.window(runs_of(second))
    assert (other.lower.tone_mv, other.upper.tone_mv) == pytest.approx((one.lower.tone_mv, one.upper.tone_mv))
    assert other.lower.cause == "slow_hot falls below 9.5 dB"
    assert other.upper.cause == "tt rises above 10.5 dB"


def test_window_of_a_falling_gain():
    found = tone_sweep.window(runs_of({"fast_cold": [10.8, 10.0, 9.0]}))
    lower, upper = found.lower, found.upper
    assert lower.tone_mv == pytest.approx(25 * 2 ** 0.375)
    assert lower.cause == "fast_cold rises above 10.5 dB"
    assert upper.tone_mv == pytest.approx(50 * math.sqrt(2))
    assert upper.cause == "fast_cold falls below 9.5 dB"


def test_window_stops_at_the_sweep_and_at_a_failed_run():
    found = tone_sweep.window(runs_of({"tt": [9.8, 10.0, 10.2], "slow_cold": [10.0, 10.1, None]}))
    lower, upper = found.lower, found.upper
    assert (lower.tone_mv, lower.cause) == (25, "nothing was swept")
    assert upper.tone_mv == 50
    assert "slow_cold at 100 mV gave no calibrated gain" in upper.cause


def test_widest_window_when_the_nominal_tone_misses():
    found = tone_sweep.window(runs_of({"tt": [10.0, 10.6, 10.2], "slow_hot": [9.8, 10.1, 10.3]}))
    assert not found.holds_nominal
    assert (found.lower.tone_mv, found.upper.tone_mv) == pytest.approx((25, 25 * 2 ** (5 / 6)))
    assert tone_sweep.window_text(found).startswith("At the nominal 50 mV")


def test_no_window():
    assert tone_sweep.window(runs_of({"tt": [9.0, None, 9.2], "slow_hot": [10.0, 10.0, 10.0]})) is None
    assert "no window" in tone_sweep.window_text(None)


def test_window_between_two_tones():
    found = tone_sweep.window(runs_of({"tt": [9.0, 11.0]}, tones=(25, 100)))
    assert (found.lower.tone_mv, found.upper.tone_mv) == pytest.approx((25 * 4 ** 0.25, 25 * 4 ** 0.75))
    assert found.holds_nominal
    assert tone_sweep.window(runs_of({"tt": [9.0, 9.4]}, tones=(25, 100))) is None


def test_writer_end_to_end(tmp_path):
    revision = tmp_path / "revision"
    revision.write_text("20e8e5dd97\n")
    table, page = tmp_path / "tone_sweep.csv", tmp_path / "tone_sweep.rst"
    logs = [CASES / name for name in ("tt.25.log", "tt.35.log", "slow_cold.50.log", "slow_hot.50.log")]
    status = tone_sweep.main(["--revision", str(revision), "--csv", str(table), "--page", str(page), *map(str, logs)])
    assert status == 0

    runs, found_revision, view = tone_sweep.read_table(table)
    assert (found_revision, view) == ("20e8e5dd97", "gain_core extracted, other cells from schematic")
    assert [(run.corner, run.tone_mv, bool(run.failure)) for run in runs] == [
        ("tt", 25, False), ("tt", 35, True), ("slow_cold", 50, False), ("slow_hot", 50, True)]
    assert runs[0].figures["gain_db"] == pytest.approx(10.119)
    assert runs[0].figures["vin_peak_v"] == pytest.approx(0.02649)

    text = page.read_text()
    assert "revision 20e8e5dd97" in text
    assert "- tt at 35 mV: gain_db not printed." in text
    assert "- slow_hot at 50 mV: ngspice: doAnalyses" in text
    assert "missed untrimmed_gain (exit 1)" in text


def test_writer_fails_without_a_revision(tmp_path):
    revision = tmp_path / "revision"
    revision.write_text("")
    arguments = ["--revision", str(revision), "--csv", str(tmp_path / "a.csv"), "--page", str(tmp_path / "a.rst")]
    assert tone_sweep.main([*arguments, str(CASES / "tt.25.log")]) == 1


def test_truncated_table_fails(tmp_path):
    table = tmp_path / "tone_sweep.csv"
    tone_sweep.write_csv(table, [tone_sweep.read_run(CASES / "tt.25.log")], "20e8e5dd97", "schematic")
    text = table.read_text()
    table.write_text(text[:-8])
    with pytest.raises(tone_sweep.SweepError, match="cut short"):
        tone_sweep.read_table(table)
    table.write_text(text.replace(",10.119,", ",10.119,,"))
    with pytest.raises(tone_sweep.SweepError, match="wrong number of fields"):
        tone_sweep.read_table(table)
    with pytest.raises(tone_sweep.SweepError, match="missing"):
        tone_sweep.read_table(tmp_path / "none.csv")


def test_plot_from_the_table(tmp_path):
    spec = importlib.util.spec_from_file_location("plots", Path(__file__).parents[1] / "doc" / "plots.py")
    plots = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plots)
    table = tmp_path / "tone_sweep.csv"
    tone_sweep.write_csv(table, runs_of({"tt": [9.0, 10.0, 10.2], "slow_hot": [9.8, 10.1, None]}), "20e8e5dd97",
                         "schematic")
    picture = tmp_path / "tone_sweep.png"
    assert plots.main(["tone-sweep", str(table), str(picture)]) == 0
    assert picture.stat().st_size > 0
    assert plots.main(["tone-sweep", str(tmp_path / "none.csv"), str(picture)]) == 1
