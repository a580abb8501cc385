import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_search_through_cosim_and_kit_buffers():
    library = ROOT / "build" / "cosim" / "kinline_cal_cosim.so"
    assert library.is_file(), f"{library} is missing: run make cosim first"
    result = subprocess.run(["ngspice", "-b", "tests/cases/cosim_smoke.sp"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    figures = dict(re.findall(r"^(\w+) = (.+)$", result.stdout, re.M))
    assert figures.get("code_sequence", "").split() == ["8", "8", "4", "6", "7", "6"]
    assert figures.get("done_cycle") == "28"
    assert figures.get("failures") == "0"
