import re
from pathlib import Path

NETLIST = Path(__file__).resolve().parent.parent / "build" / "cells" / "trim_dac.spice"


def devices(prefix):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make netlist"
    found = {}
    for line in NETLIST.read_text().splitlines():
        fields = line.split()
        match = re.fullmatch(rf"X{prefix}\[?(\d+)\]?", fields[0]) if fields else None
        if match:
            found[int(match.group(1))] = fields[1:]
    return found


def test_seven_qb_alike():
    qb = devices("Qb")
    assert sorted(qb) == list(range(1, 8))
    assert {tuple(fields) for fields in qb.values()} == {("nb", "na", "ne", "vss", "npn13G2", "Nx=1")}


def test_twelve_rx_in_series():
    rx = devices("Rx")
    assert sorted(rx) == list(range(1, 13))
    for fields in rx.values():
        assert fields[2:] == ["vss", "rppd", "w=2u", "l=1.74u", "m=1", "b=0"]
    chain = [rx[1][0]] + [rx[k][1] for k in range(1, 13)]
    assert chain[0] == "ne" and chain[-1] == "vss"
    assert all(rx[k + 1][0] == rx[k][1] for k in range(1, 12))
    assert len(set(chain)) == 13
