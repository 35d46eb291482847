import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from tables import CORNERS, DatasheetError

COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
WIDTH_IN = 8.0
DPI = 100
LARGEST_BYTES = 100_000


# READING

def read_columns(path, wanted):
    """Columns by name from a whitespace table whose first line holds the names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    lines = [line.split() for line in lines if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no waveform")
    names = lines[0]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in wanted}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DatasheetError(f"{path} line {number} has {len(words)} columns, the header has {len(names)}")
        for name in wanted:
            columns[name].append(parse(words[names.index(name)], path, number))
    return columns


def parse(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path} line {number}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{path} line {number}: {text} is not finite")
    return value


def read_transfer(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    if len(lines) < 3 or any(len(words) != 2 for words in lines):
        raise DatasheetError(f"{path} must hold three or more lines of charge and level")
    return [(parse(q, path, n), parse(v, path, n)) for n, (q, v) in enumerate(lines, start=1)]


def read_noise(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    devices, total, inside = [], None, False
    for line in lines:
        words = line.split()
        if line.startswith("# device"):
            inside = True
        elif inside and words == ["#"]:
            inside = False
        elif inside and len(words) == 4:
            devices.append((words[1], parse(words[2], path, 0)))
        elif line.startswith("enc_electrons ="):
            total = parse(words[2], path, 0)
    if not devices or total is None:
        raise DatasheetError(f"{path} holds no per-device noise table and total")
    return devices, total


# DRAWING

def finish(figure, path, run_name):
    figure.text(0.99, 0.01, f"run {run_name}", ha="right", va="bottom", fontsize=7, color="0.4")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > LARGEST_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {LARGEST_BYTES}")


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"the run has no folder {folder}")
    return folder


def transfer(run, run_name, out):
    figure, (levels, residuals) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True,
                                               gridspec_kw={"height_ratios": [3, 2]})
    for corner in CORNERS:
        points = read_transfer(corner_folder(run, "transfer", corner) / "transfer.txt")
        charges = [q for q, _ in points]
        held = [v for _, v in points]
        count = len(points)
        mean_q, mean_v = sum(charges) / count, sum(held) / count
        gain = sum((q - mean_q) * (v - mean_v) for q, v in points) / sum((q - mean_q) ** 2 for q in charges)
        offset = mean_v - gain * mean_q
        levels.plot(charges, held, "o-", color=COLOURS[corner], markersize=3, label=f"{corner}, {gain:.2f} mV/fC")
        residuals.plot(charges, [v - (gain * q + offset) for q, v in points], "o-", color=COLOURS[corner], markersize=3)
    levels.set_ylabel("held level at out (mV)")
    levels.set_title("Transfer: held level against charge")
    levels.legend(fontsize=8)
    levels.grid(alpha=0.3)
    residuals.set_ylabel("from fitted line (mV)")
    residuals.set_xlabel("charge (fC)")
    residuals.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "datasheet_transfer.png", run_name)


def shaping(run, run_name, out):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.6))
    node = "v(xbench.xdut.shaped)"
    for corner in CORNERS:
        columns = read_columns(corner_folder(run, "shaping", corner) / "shaped_code_1.txt", ["time", node])
        baseline = columns[node][0]
        axes.plot([(t - 1.01e-6) * 1e6 for t in columns["time"]], [(v - baseline) * 1e3 for v in columns[node]],
                  color=COLOURS[corner], label=corner)
    axes.set_xlim(-0.5, 3)
    axes.set_xlabel("time after the charge (us)")
    axes.set_ylabel("shaper output (mV)")
    axes.set_title("Shaped pulse for 15 fC, trim code 1 at 27 C")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "datasheet_shaping.png", run_name)


def noise(noise_run, run_name, out):
    devices, total = read_noise(corner_folder(noise_run, "noise_breakdown", "typical") / "post.log")
    devices = devices[:14]
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 4.4))
    names = [name for name, _ in devices][::-1]
    axes.barh(names, [value for _, value in devices][::-1], color="tab:blue")
    axes.set_xlabel("ENC (e- rms), devices add in squares")
    axes.set_title(f"Noise by device at typical, total {total:.1f} e-")
    axes.tick_params(axis="y", labelsize=8)
    axes.grid(axis="x", alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "datasheet_noise.png", run_name)


def chain(run, run_name, out):
    hold_a, hold_b = "v(xbench.xdut.xpeak.xcella_hold)", "v(xbench.xdut.xpeak.xcellb_hold)"
    flags = ["v(valid)", "v(cell)", "v(lost)", "v(pileup)"]
    columns = read_columns(corner_folder(run, "chain", "typical") / "chain.dat", ["time", "v(out)", hold_a, hold_b, *flags])
    shown = [index for index, t in enumerate(columns["time"]) if t >= 5e-6]
    if not shown:
        raise DatasheetError("chain.dat ends before the events")
    time_us = [columns["time"][index] * 1e6 for index in shown]
    figure, (analog, logic) = plt.subplots(2, 1, figsize=(WIDTH_IN, 5.6), sharex=True,
                                           gridspec_kw={"height_ratios": [3, 2]})
    for name, text, colour in ((hold_a, "hold node, cell A", "tab:blue"), (hold_b, "hold node, cell B", "tab:orange"),
                               ("v(out)", "out", "black")):
        analog.plot(time_us, [columns[name][index] for index in shown], color=colour, label=text, linewidth=1)
    analog.set_ylabel("V")
    analog.set_title("Chain at typical: 2, 30, 15 and 10 fC at 10, 20, 25 and 35 us")
    analog.legend(fontsize=8, loc="upper right")
    analog.grid(alpha=0.3)
    top = max(max(columns[name]) for name in flags) or 1.0
    for position, name in enumerate(flags):
        level = 1.5 * (len(flags) - 1 - position)
        logic.plot(time_us, [level + columns[name][index] / top for index in shown], color="black", linewidth=1)
    logic.set_yticks([1.5 * (len(flags) - 1 - position) + 0.5 for position in range(len(flags))])
    logic.set_yticklabels([name[2:-1] for name in flags])
    logic.set_xlabel("time (us)")
    logic.grid(axis="x", alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    finish(figure, out / "datasheet_chain.png", run_name)


def draw_all(run, noise_run, run_name, out):
    transfer(run, run_name, out)
    shaping(run, run_name, out)
    noise(noise_run, run_name, out)
    chain(run, run_name, out)
