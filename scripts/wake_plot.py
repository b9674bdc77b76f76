"""Plot a wake-up from the waveform file that benches/wake.sp writes into its run folder."""

import argparse
import math
import sys
from pathlib import Path

COLUMNS = ("time", "vout", "ready", "en", "vt")


def read(path):
    """Columns of wrdata's output (a time column before each vector), by name. A short or garbled row is an error."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * (len(COLUMNS) - 1):
            raise ValueError(f"{path}:{number}: {len(words)} columns, expected {2 * (len(COLUMNS) - 1)}")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not a number")
        rows.append([values[0], *values[1::2]])
    if len(rows) < 2:
        raise ValueError(f"{path}: no waveform")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def plot(wave, title, output, end_us=25.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    micro = [t * 1e6 for t in wave["time"]]
    final = wave["vout"][-1] * 1e3
    figure, (logic, analog, detail) = plt.subplots(3, 1, sharex=True, figsize=(6, 5), height_ratios=(1, 2, 2))
    logic.plot(micro, wave["en"], label="EN")
    logic.plot(micro, wave["ready"], label="READY")
    logic.set_ylabel("V")
    logic.legend(loc="center right", fontsize=8)

    for axis in (analog, detail):
        axis.plot(micro, [v * 1e3 for v in wave["vout"]], label="VOUT")
        axis.plot(micro, [v * 1e3 for v in wave["vt"]], "--", label="VT")
        axis.set_ylabel("mV")
    analog.legend(loc="lower right", fontsize=8)

    # the band of the settling row, 0.2 mV either side of the final value
    detail.axhspan(final - 0.2, final + 0.2, color="0.85")
    detail.set_ylim(final - 1, final + 1)
    detail.set_xlim(0, end_us)
    detail.set_xlabel("time (us)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--title", default="wake-up")
    args = parser.parse_args()
    plot(read(args.waveform), args.title, args.png)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"wake_plot: {error}")
