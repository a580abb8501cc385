"""Plots the datasheet's S-parameter figure from the sparam bench's Touchstone files.

Run after `signoff run signoff/kinline.toml` (or `signoff sim ... sparam`), with the
view that the run simulated, "extracted core" or "schematic":
    python3 doc/plot_sparam.py build/signoff/kinline/spec/sparam/tt "extracted core" doc/sparam_tt.png

The corner in the titles is the name of the run folder.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

LABELS = {
    "sparam_range0_code0": "high range, code 0",
    "sparam_range0_code15": "high range, code 15",
    "sparam_range1_code0": "low range, code 0",
    "sparam_range1_code15": "low range, code 15",
}


def main(folder, view, output):
    files = sorted(Path(folder).glob("sparam_range*_code*.s2p"))
    if len(files) != len(LABELS):
        raise SystemExit(f"{folder}: expected {len(LABELS)} Touchstone files, found {len(files)}")
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for path in files:
        network = skrf.Network(str(path))
        frequency = network.f / 1e9
        label = LABELS[path.stem]
        gain.semilogx(frequency, 20 * np.log10(np.abs(network.s[:, 1, 0])), label=label)
        if "code15" in path.stem:
            match.semilogx(frequency, 20 * np.log10(np.abs(network.s[:, 0, 0])), label=f"S11, {label}")
            match.semilogx(frequency, 20 * np.log10(np.abs(network.s[:, 1, 1])), "--", label=f"S22, {label}")
    gain.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", title=f"gain, {view}, {Path(folder).name}")
    match.set(xlabel="frequency (GHz)", ylabel="dB", title=f"match, {view}, {Path(folder).name}", ylim=(-40, 0))
    for axes in (gain, match):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_sparam.py FOLDER VIEW OUTPUT.png")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
