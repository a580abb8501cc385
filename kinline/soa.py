"""Largest V_CE and forward V_BC of every npn13G2 from ngspice `show q : vbe vbc` tables."""

import os
import sys
from pathlib import Path


class SoaError(ValueError):
    pass


def parse_show(text):
    """Return {device: [(vbe, vbc), ...]} over every show table in the text."""
    points = {}
    names = None
    values = {}

    def flush():
        if names is None:
            return
        if set(values) != {"vbe", "vbc"}:
            raise SoaError(f"show table for {names[0]} lacks vbe or vbc")
        for column, name in enumerate(names):
            points.setdefault(name, []).append((values["vbe"][column], values["vbc"][column]))

    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            flush()
            names = fields[1:]
            values = {}
            if not names:
                raise SoaError("show table with no device")
        elif names is not None and fields[0] in ("vbe", "vbc"):
            if len(fields) != len(names) + 1:
                raise SoaError(f"{fields[0]} row has {len(fields) - 1} values for {len(names)} devices")
            try:
                values[fields[0]] = [float(field) for field in fields[1:]]
            except ValueError as error:
                raise SoaError(f"unreadable {fields[0]} row: {line.strip()}") from error
        elif names is not None and fields[0] not in ("model",):
            flush()
            names = None
            values = {}
    flush()
    if not points:
        raise SoaError("no npn13G2 operating point in the log")
    return points


def worst(points):
    """Largest V_CE and V_BC with the device that sets each."""
    vce = max((vbe - vbc, name) for name, rows in points.items() for vbe, vbc in rows)
    vbc = max((vbc, name) for name, rows in points.items() for _, vbc in rows)
    return vce, vbc


def main(argv):
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SoaError("no log given and SIGNOFF_DIR is not set")
        path = Path(folder) / "run.log"
    if not path.is_file():
        raise SoaError(f"{path}: no such log")
    (vce, vce_device), (vbc, vbc_device) = worst(parse_show(path.read_text(errors="replace")))
    print(f"largest V_CE at {vce_device}, largest V_BC at {vbc_device}", file=sys.stderr)
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbc_max_v = {vbc:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SoaError as error:
        print(f"soa: {error}", file=sys.stderr)
        sys.exit(1)
