"""Vout/Id of the thesis's discrete circuit, equations against ngspice.

Run by make thesis-plot: python3 doc/plots/thesis_transfer.py build/thesis doc/thesis_transfer.png
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CASES = [("matched", "R1 = R2 = 1 MOhm, ideal", "tab:blue"), ("built", "R1 = 0.99, R2 = 1.01 MOhm, ideal", "tab:orange"), ("finite", "matched, gain 2900", "tab:green")]


def equations(path):
    rows = {}
    for line in open(path):
        if line.startswith("#") or line.startswith("case"):
            continue
        case, f, re, im = line.strip().split(",")
        rows.setdefault(case, []).append((float(f), complex(float(re), float(im))))
    return rows


def ngspice(path):
    rows = []
    for line in open(path):
        f, re, im = (float(word) for word in line.split())
        rows.append((f, complex(re, im)))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: thesis_transfer.py RUNDIR OUT.png")
    folder = Path(sys.argv[1])
    rust = equations(folder / "equations.csv")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 7), sharex=True)
    for case, label, colour in CASES:
        points = rust[case]
        f = [point[0] for point in points]
        magnitude.semilogx(f, [abs(point[1]) / 1e6 for point in points], color=colour, label=f"equations, {label}")
        phase.semilogx(f, [math.degrees(math.atan2(point[1].imag, point[1].real)) for point in points], color=colour)
        simulated = ngspice(folder / f"thesis_{case}.data")[::4]
        f = [point[0] for point in simulated]
        magnitude.semilogx(f, [abs(point[1]) / 1e6 for point in simulated], "o", color=colour, markersize=4, fillstyle="none", label=f"ngspice, {label}")
        phase.semilogx(f, [math.degrees(math.atan2(point[1].imag, point[1].real)) for point in simulated], "o", color=colour, markersize=4, fillstyle="none")
    magnitude.set(ylabel="|Vout/Id| (MOhm)", title="Thesis circuit, figure 2.1: R4 = 10 MOhm, R3 = 10 kOhm, C1 = C2 = 0.01 uF")
    phase.set(xlabel="frequency (Hz)", ylabel="phase (deg)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


main()
