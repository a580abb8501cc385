import subprocess
from pathlib import Path

import pytest

from kinline import cputime


def run(root, relative, text, name="run.log"):
    folder = root / relative
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / name).write_text(text)
    return folder


def timed(value):
    return f"gain_db = 9.9\nngspice CPU time (seconds) = {value}\n"


def test_runs_grouped_by_bench_and_fault(tmp_path):
    run(tmp_path, "kinline/spec/cal/tt", timed("120.5"))
    run(tmp_path, "kinline/spec/cal/slow_hot", timed("180"))
    run(tmp_path, "kinline/spec/detector/tt_sample_1", timed("30"))
    run(tmp_path, "kinline/faults/trim_msb_half/spec/trim/tt", timed("35"))
    table, untimed = cputime.collect(tmp_path)
    assert sorted(table[("kinline", "", "cal")]) == [120.5, 180.0]
    assert table[("kinline", "fault trim_msb_half", "trim")] == [35.0]
    assert untimed == []
    text = cputime.render(table)
    assert "| kinline | cal | 2 | 120 to 180 | 5.0 |" in text
    assert "| all | | 4 | | 6.1 |" in text


def test_largest_bench_first_in_both_orders(tmp_path):
    run(tmp_path, "core/spec/core/tt", timed("10"))
    run(tmp_path, "kinline/spec/vbb/tt", timed("70"))
    lines = cputime.render(cputime.collect(tmp_path)[0]).splitlines()
    assert "vbb" in lines[2] and "core" in lines[3]


def test_model_bench_sums_its_decks(tmp_path):
    folder = tmp_path / "kinline/spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "model_cells_high.log").write_text(timed("14"))
    (folder / "model_amp_high.log").write_text(timed("21"))
    (folder / "command.log").write_text("s21_err_db = 0.1\n")
    table, _ = cputime.collect(tmp_path)
    assert table[("kinline", "", "model")] == [35.0]


def test_run_without_time_is_listed(tmp_path):
    run(tmp_path, "kinline/spec/cal/tt", timed("100"))
    silent = run(tmp_path, "kinline/spec/detector/tt", "error: latch not low before the ramp\n")
    table, untimed = cputime.collect(tmp_path)
    assert untimed == [silent]
    assert ("kinline", "", "detector") not in table


def test_garbled_time_fails(tmp_path):
    run(tmp_path, "kinline/spec/cal/tt", "ngspice CPU time (seconds) = 1.2.3\n")
    with pytest.raises(ValueError):
        cputime.collect(tmp_path)


def test_nothing_timed_fails(tmp_path):
    run(tmp_path, "kinline/spec/cal/tt", "no time here\n")
    with pytest.raises(SystemExit):
        cputime.main([str(tmp_path)])


def test_stat_line_with_spaces_in_the_name():
    line = "4242 (ng spice) S 17 4242 17 0 -1 4194304 900 0 0 0 250 31 0 0 20 0 1 0 99 1000 50"
    assert cputime.stat_fields(line) == ("ng spice", 17, 281)


def test_ngspice_prints_its_own_time(tmp_path):
    root = Path(__file__).resolve().parent.parent
    deck = tmp_path / "deck.sp"
    deck.write_text("rc\nV1 in 0 sin(0 1 1e9)\nR1 in out 50\nC1 out 0 1p\n.control\ntran 1p 20n\n"
                    "shell python3 $ROOT/kinline/cputime.py --ngspice\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", "-D", f"ROOT={root}", str(deck)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)
    found = cputime.seconds(done.stdout)
    assert len(found) == 1 and 0 < found[0] < 30


def test_no_ngspice_above_fails():
    with pytest.raises(SystemExit):
        cputime.ngspice_seconds()
