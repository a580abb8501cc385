import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SYMBOL = ROOT / "cells" / "kinline_amp.sym"
LEF = ROOT / "build" / "layout" / "gain_core.lef"
CORE_NETLIST = ROOT / "build" / "cells" / "gain_core.spice"
TOP = ROOT / "tests" / "cases" / "views" / "kinline_amp_top.sch"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"

DIRECTIONS = {"input": "in", "output": "out", "supply": "inout", "ground": "inout"}


def readme_ports():
    """[(port, direction)] from the table under the Ports heading."""
    lines = (ROOT / "README.md").read_text().splitlines()
    start = lines.index("## Ports") + 1
    rows = []
    for line in lines[start:]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            break
    header, _, *body = rows
    port, direction = header.index("port"), header.index("direction")
    return [(row[port], DIRECTIONS[row[direction]]) for row in body]


def symbol_pins():
    """[(name, dir)] in the order of the symbol's pin boxes."""
    found = re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", SYMBOL.read_text(), re.M)
    assert found, f"{SYMBOL} has no pins"
    return found


def expanded(name):
    bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not bus:
        return [name]
    base, first, last = bus.group(1), int(bus.group(2)), int(bus.group(3))
    step = -1 if first > last else 1
    return [f"{base}[{bit}]" for bit in range(first, last + step, step)]


def test_symbol_pins_are_readme_ports():
    assert symbol_pins() == readme_ports()


def test_lef_pins_are_core_ports():
    if not LEF.exists():
        pytest.fail(f"{LEF.relative_to(ROOT)} is missing: run `make layout`")
    if not CORE_NETLIST.exists():
        pytest.fail(f"{CORE_NETLIST.relative_to(ROOT)} is missing: run `make netlist`")
    pins = re.findall(r"^\s*PIN\s+(\S+)", LEF.read_text(), re.M)
    subckt = re.search(r"^\.subckt\s+gain_core\s+(.*)$", CORE_NETLIST.read_text(), re.M | re.I)
    assert subckt, f"{CORE_NETLIST} has no .subckt gain_core line"
    assert pins == subckt.group(1).split()


def test_symbol_netlists(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
        "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'cells'}",
        "-o", str(tmp_path), str(TOP),
    ]
    run = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    netlist = tmp_path / f"{TOP.stem}.spice"
    assert run.returncode == 0 and netlist.exists(), run.stdout + run.stderr

    text = netlist.read_text()
    instances = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    assert len(instances) == 1, instances
    nets = [net for name, _ in symbol_pins() for net in expanded(name)]
    assert len(nets) == 14
    assert instances[0] == ["x1", *nets, "kinline_amp"]

    # an empty subcircuit here would shadow the real one in a simulation
    assert not re.search(r"^\.subckt\s+kinline_amp\b", text, re.M | re.I)
