#!/usr/bin/env python3
"""Draw the datasheet's plots from one run of signoff/batram.toml.

Usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER LABEL

RUN_FOLDER is the run's output folder (build/signoff/batram after
`signoff run signoff/batram.toml`), and LABEL names that run on every plot.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "fastn_hot", "slown_cold"]
ACCESS_LIMIT_NS = 4.0
MODEL_ACCESS_LIMIT_NS = 2.05


class RunError(Exception):
    pass


def figure(log, name):
    text = log.read_text(errors="replace") if log.exists() else None
    if text is None:
        raise RunError(f"{log}: no such log")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RunError(f"{log}: no figure {name}")
    return float(found[-1])


def columns(path):
    if not path.exists():
        raise RunError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    if not rows:
        raise RunError(f"{path}: no data")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


# READ WAVEFORM
def read_waveform(run, output, label):
    data = columns(run / "spec" / "read" / "ss_hot" / "read_wave.txt")
    time = [value * 1e9 for value in data["time"]]
    window = [index for index, value in enumerate(time) if 34.0 <= value <= 38.0]
    figure_, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6))
    shown = [("v(clk)", "CLK", 0), ("v(xdut.pre_n)", "PRE_N", 0), ("v(xdut.wl_far)", "far word line", 0),
             ("v(xdut.sae)", "SAE", 0), ("v(xdut.bl0)", "BL0", 1), ("v(xdut.blb0)", "BLB0", 1),
             ("v(q0)", "Q0", 2), ("v(qb0)", "QB0", 2)]
    for name, title, row in shown:
        if name not in data:
            raise RunError(f"read_wave.txt has no column {name}")
        axes[row].plot([time[i] for i in window], [data[name][i] for i in window], label=title)
    for axis in axes:
        axis.set_ylabel("V")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="center right", fontsize=8)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Read of row 15 at ss_hot, extracted core and columns\n({label})", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output / "read_ss_hot.png", dpi=90)
    plt.close(figure_)


# BUTTERFLY
def butterfly(run, output, label):
    folders = sorted((run / "spec" / "read_snm").glob("fastn_hot_sample_*"))
    if not folders:
        raise RunError("no read_snm runs at fastn_hot")
    figure_, axis = plt.subplots(figsize=(4.8, 4.8))
    for folder in folders:
        data = columns(folder / "snm.dat")
        sweep = data["v-sweep"]
        axis.plot(sweep, data["outa"], color="tab:blue", linewidth=0.5, alpha=0.5)
        axis.plot(data["outb"], sweep, color="tab:red", linewidth=0.5, alpha=0.5)
    axis.set_xlabel("QB (V)")
    axis.set_ylabel("Q (V)")
    axis.set_aspect("equal")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Read butterfly, fastn_hot, {len(folders)} mismatch samples\n({label})", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output / "butterfly_fastn_hot.png", dpi=90)
    plt.close(figure_)


# ACCESS AGAINST CORNER
def access(run, output, label):
    transistor = [figure(run / "spec" / "read" / corner / "run.log", "access_ns") for corner in CORNERS]
    model = [figure(run / "spec" / "model" / corner / "command.log", "access_ns") for corner in CORNERS]
    single = [figure(run / "spec" / "model" / corner / "command.log", "transistor_access_ns") for corner in CORNERS]
    positions = range(len(CORNERS))
    figure_, axis = plt.subplots(figsize=(6.4, 3.8))
    width = 0.27
    axis.bar([p - width for p in positions], transistor, width, label="read bench, transistors")
    axis.bar(list(positions), single, width, label="model bench, one transistor read")
    axis.bar([p + width for p in positions], model, width, label="real-number model")
    axis.axhline(MODEL_ACCESS_LIMIT_NS, color="gray", linestyle="--", linewidth=1)
    axis.text(len(CORNERS) - 0.5, MODEL_ACCESS_LIMIT_NS, "model budget at ss_hot", ha="right", va="bottom", fontsize=7)
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("read access (ns)")
    axis.set_ylim(0, max(ACCESS_LIMIT_NS * 0.6, max(transistor + model) * 1.3))
    axis.legend(fontsize=7, loc="upper left")
    axis.set_title(f"Read access against corner, extracted core and columns\n({label})", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output / "access_corners.png", dpi=90)
    plt.close(figure_)


# MODEL AGAINST TRANSISTORS
def agreement(run, output, label):
    error = [figure(run / "spec" / "model" / corner / "command.log", "access_error_pct") for corner in CORNERS]
    figure_, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.bar(CORNERS, error, color="tab:green")
    axis.axhline(15, color="gray", linestyle="--", linewidth=1)
    axis.text(len(CORNERS) - 0.5, 15, "limit 15%", ha="right", va="bottom", fontsize=7)
    axis.set_ylabel("|model - transistor| / transistor (%)")
    axis.set_ylim(0, 20)
    axis.set_title(f"Model access error against one transistor read ({label})", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output / "model_agreement.png", dpi=90)
    plt.close(figure_)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    run, output, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    output.mkdir(parents=True, exist_ok=True)
    try:
        read_waveform(run, output, label)
        butterfly(run, output, label)
        access(run, output, label)
        agreement(run, output, label)
    except RunError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
