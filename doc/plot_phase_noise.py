# Phase noise by source plot
# Generator of doc/phase_noise.png, from the noise-by-source table that the model bench writes at the
# typical corner (python3 doc/plot_phase_noise.py [table.csv]).

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TABLE = ROOT / "build/signoff/dulgyro/spec/model/typical/phase_noise.csv"
OUTPUT = ROOT / "doc/phase_noise.png"


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise SystemExit(f"plot_phase_noise: {path} is not a noise-by-source table")
    header = rows[0]
    try:
        values = np.array([[float(x) for x in row] for row in rows[1:]])
    except ValueError as error:
        raise SystemExit(f"plot_phase_noise: {path}: {error}")
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise SystemExit(f"plot_phase_noise: {path} has ragged or non-finite rows")
    names = [name.removeprefix("l_").removesuffix("_dbc_per_hz") for name in header[1:]]
    return values[:, 0], dict(zip(names, values[:, 1:].T))


def main():
    table = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_TABLE
    print(f"plot_phase_noise: reading {table}")
    frequency, levels = read_table(table)
    if "total" not in levels:
        raise SystemExit(f"plot_phase_noise: {table} has no total column")

    # draw each source, then the total on top
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, level in levels.items():
        if name != "total":
            axes.semilogx(frequency, level, linewidth=1.0, label=name.replace("_", " "))
    axes.semilogx(frequency, levels["total"], color="black", linewidth=1.8, label="total")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title("Closed-loop phase noise by source (estimate)")
    axes.set_ylim(max(np.min(levels["total"]) - 40, -180), np.max(levels["total"]) + 10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_phase_noise: wrote {OUTPUT}")


if __name__ == "__main__":
    main()
