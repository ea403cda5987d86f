# Phase noise by source plot
# Generator of doc/phase_noise.png, from the noise-by-source table and the free-running oscillator's
# table that the model bench writes at the typical corner
# (python3 doc/plot_phase_noise.py [phase_noise.csv [oscillator_free.csv]]).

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
    if not Path(path).is_file():
        raise SystemExit(f"plot_phase_noise: {path} is missing")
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
    free_table = Path(sys.argv[2]) if len(sys.argv) > 2 else table.with_name("oscillator_free.csv")
    print(f"plot_phase_noise: reading {table} and {free_table}")
    frequency, levels = read_table(table)
    free_frequency, free = read_table(free_table)
    for name, found in ((table, levels), (free_table, free)):
        if "total" not in found:
            raise SystemExit(f"plot_phase_noise: {name} has no total column")
    if not {"white", "flicker", "flicker_bound"} <= set(free):
        raise SystemExit(f"plot_phase_noise: {free_table} lacks the white and flicker columns")

    # draw each source, then the total on top
    figure, (closed, alone) = plt.subplots(1, 2, figsize=(10, 4), dpi=80)
    for name, level in levels.items():
        if name != "total":
            closed.semilogx(frequency, level, linewidth=1.0, label=name.replace("_", " "))
    closed.semilogx(frequency, levels["total"], color="black", linewidth=1.8, label="total")
    closed.set_title("Closed loop by source (estimate)", fontsize=10)
    closed.set_ylim(max(np.min(levels["total"]) - 40, -180), np.max(levels["total"]) + 10)

    # draw the free-running oscillator with its flicker part and the flicker's coherent bound
    alone.semilogx(free_frequency, free["white"], linewidth=1.0, label="devices, white (1/f^2)")
    alone.semilogx(free_frequency, free["flicker"], linewidth=1.0, label="devices, flicker through c0 (1/f^3)")
    alone.semilogx(free_frequency, free["flicker_bound"], linewidth=1.0, linestyle="--",
                   label="flicker, coherent bound")
    if "bias_fm" in free:
        alone.semilogx(free_frequency, free["bias_fm"], linewidth=1.0, label="bias nodes (FM)")
    alone.semilogx(free_frequency, free["total"], color="black", linewidth=1.8, label="total")
    alone.set_title("Free-running oscillator (estimate)", fontsize=10)
    alone.set_ylim(np.max(free["total"]) - 110, np.max(free["total"]) + 10)

    for axes in (closed, alone):
        axes.set_xlabel("offset from 3.2 GHz (Hz)")
        axes.set_ylabel("L (dBc/Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"plot_phase_noise: wrote {OUTPUT} ({OUTPUT.stat().st_size / 1e3:.0f} kB)")


if __name__ == "__main__":
    main()
