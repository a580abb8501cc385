"""Figures that benches print as 'name = number', read back from their logs."""

import re


def printed(text):
    """Each 'name = number' line of an ngspice or post log, last value kept, as signoff judges it."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)", line)
        if not match or match.group(3).strip() == "bytes.":
            continue
        try:
            value = f"{float(match.group(2).split(',')[0]):.5g}"
        except ValueError:
            value = match.group(2)
        found.pop(match.group(1).lower(), None)
        found[match.group(1).lower()] = value
    return found
