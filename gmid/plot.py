"""Plots of the gm/ID tables for doc/gmid.rst, one PNG per device.

Run by make gmid: python3 gmid/plot.py gmid/tables doc/gmid
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

DEVICES = ["nfet_01v8", "pfet_01v8"]
CORNERS = [("tt", "27", "-"), ("ss", "m40", "--"), ("ff", "85", ":")]
LENGTHS = [0.15, 0.5, 2.0, 16.0]
VDS = 0.9
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def read(path):
    with open(path) as table:
        lines = [line for line in table if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        sys.exit(f"{path}: no rows")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def curves(rows, length):
    picked = [row for row in rows if row["l"] == length and row["vds"] == VDS and row["id_w"] > 1e-12]
    if not picked:
        sys.exit(f"no rows at L = {length} um and VDS = {VDS} V")
    return picked


def plot(folder, device, out):
    figure, axes = plt.subplots(1, 3, figsize=(15, 4.5))
    for process, temperature, style in CORNERS:
        path = Path(folder) / f"{device}_{process}_{temperature}.csv"
        rows = read(path)
        celsius = temperature.replace("m", "-")
        for length, colour in zip(LENGTHS, COLOURS):
            picked = curves(rows, length)
            label = f"L {length:g} um, {process} {celsius} C"
            gm_id = [row["gm_id"] for row in picked]
            axes[0].semilogx([row["id_w"] for row in picked], gm_id, style, color=colour, label=label)
            high = [row for row in picked if 3 <= row["gm_id"] <= 30]
            axes[1].semilogy([row["gm_id"] for row in high], [row["ft"] for row in high], style, color=colour)
            axes[2].semilogy([row["gm_id"] for row in high], [row["gm_id"] / row["gds_id"] for row in high], style, color=colour)
    axes[0].set(xlabel="ID/W (A/um)", ylabel="gm/ID (1/V)", title=f"{device}, VDS {VDS} V")
    axes[1].set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)", title="transit frequency")
    axes[2].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", title="intrinsic gain")
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=6, ncol=1)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py TABLES OUTDIR")
    folder, outdir = sys.argv[1], Path(sys.argv[2])
    outdir.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        plot(folder, device, outdir / f"{device}.png")


main()
