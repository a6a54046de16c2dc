import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from tinshade import datasheet  # noqa: E402

FULL_SCALE = 1.2
LIMIT_PCT = 0.5
BAND_HZ = 156.25e3


def small_figure():
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.grid(True, linewidth=0.4)
    return figure, axes


def dc_error(folder, output, run):
    points = datasheet.dc_sweep(folder)
    vin = [point[0] for point in points]
    error_mv = [1000 * (point[1] - point[0]) for point in points]
    limit_mv = 10 * LIMIT_PCT * FULL_SCALE
    figure, axes = small_figure()
    axes.plot(vin, error_mv, "o-", markersize=4)
    axes.axhline(limit_mv, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-limit_mv, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("mean code - input (mV)")
    axes.set_title(f"DC error, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def spectrum(path, output, run):
    frequency, level = datasheet.read_columns(path, ("frequency_hz", "level_dbfs"))
    figure, axes = small_figure()
    axes.semilogx([f / 1e3 for f in frequency[1:]], level[1:], linewidth=0.6)
    axes.axvline(BAND_HZ / 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Output spectrum, -6 dBFS, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def sndr(path, output, run):
    level, value = datasheet.read_columns(path, ("level_dbfs", "sndr_db"))
    figure, axes = small_figure()
    axes.plot(level, value, "o-", markersize=3)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title(f"SNDR against input level, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


PLOTS = {"dc": dc_error, "spectrum": spectrum, "sndr": sndr}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    arguments = parser.parse_args()
    try:
        PLOTS[arguments.plot](arguments.source, arguments.output, arguments.run)
    except (datasheet.DatasheetError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
