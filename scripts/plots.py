#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plots.py  generates the datasheet's PNG plots in doc/img
#-------------------------------------------------------------------------------
"""Generates the datasheet's PNG plots in doc/img (pumod_spectrum.png, pumod_sndr.png,
pumod_wake.png) from the files of one run named on the command line; the --label text in
each footer names that run."""

import argparse
import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# The script runs from scripts/, so the project's root goes on the path for pumod.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pumod import measure, model, raw, spectrum  # noqa: E402

#-------------------------------------------------------------------------------
# Settings
#-------------------------------------------------------------------------------
# the model bench's decimation and record, so the plot shows what the row judges
DECIMATION  = model.DECIMATION
RECORD      = model.RECORD
BAND_HZ     = 10e3
SNDR_ROW_DB = 76          # the specification's peak SNDR
SIZE        = (6.4, 4.0)  # inches, 640 x 400 at DPI
DPI         = 100
SWEEP_HEAD  = ["amplitude_dbfs", "sndr_db"]


class PlotError(Exception):
    """An input file does not hold what its plot needs."""


def figure(label, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    fig.text(0.01, 0.01, f"Run: {label}", fontsize=7, color="0.35")
    return fig, axes[:, 0]


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


#-------------------------------------------------------------------------------
# Output spectrum
#-------------------------------------------------------------------------------
def plot_spectrum(stream_path, label, out):
    bits, fs_hz = spectrum.read_bits(stream_path)
    fs_out = fs_hz / DECIMATION
    samples = spectrum.sinc3(bits, DECIMATION)
    if samples.size < RECORD:
        raise PlotError(f"{stream_path}: {samples.size} decimated samples, fewer than {RECORD}")
    samples = samples[-RECORD:]
    tone = spectrum.sndr(samples, fs_out, BAND_HZ)
    frequency, level = spectrum.spectrum(samples, fs_out)
    bin_hz = frequency[1]

    fig, (axes,) = figure(label)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.6, color="C0")
    axes.axvspan(frequency[1], BAND_HZ, color="C2", alpha=0.08)
    axes.axvline(BAND_HZ, color="C2", linewidth=0.8, linestyle="--")
    axes.text(BAND_HZ, 5, " 10 kHz", color="C2", fontsize=8, va="top")
    axes.set_xlim(frequency[1], fs_out / 2)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"Output spectrum after sinc3 ({fs_out / 1e3:g} kS/s, {samples.size} points)",
                   fontsize=10)
    axes.text(0.98, 0.95,
              f"tone {tone.amplitude_dbfs:.1f} dBFS at {tone.frequency_hz:.0f} Hz\n"
              f"SNDR {tone.sndr_db:.1f} dB in 0 to 10 kHz\n"
              f"7-term Blackman-Harris, NBW {spectrum.noise_bandwidth() * bin_hz:.1f} Hz",
              transform=axes.transAxes, ha="right", va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.8"})
    axes.grid(True, which="both", linewidth=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "pumod_spectrum.png")


#-------------------------------------------------------------------------------
# SNDR against input amplitude
#-------------------------------------------------------------------------------
def read_sweep(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise PlotError(f"{path}: empty file")
    head = [cell.strip() for cell in rows[0]]
    if head[:2] != SWEEP_HEAD:
        raise PlotError(f"{path}: header should begin {','.join(SWEEP_HEAD)}, found {rows[0]}")
    amplitudes, values = [], []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(head):
            raise PlotError(f"{path}: line {number} should hold {len(head)} values: {row}")
        try:
            amplitudes.append(float(row[0]))
            values.append(float(row[1]))
        except ValueError:
            raise PlotError(f"{path}: line {number} is not two numbers: {row}") from None
    if not amplitudes:
        raise PlotError(f"{path}: no rows under the header")
    order = np.argsort(amplitudes)
    return np.array(amplitudes)[order], np.array(values)[order]


def plot_sweep(sweep_path, label, out):
    amplitudes, values = read_sweep(sweep_path)
    best_amplitude, best = spectrum.peak(amplitudes, values)

    fig, (axes,) = figure(label)
    axes.plot(amplitudes, values, marker="o", markersize=3, linewidth=1, color="C0")
    axes.axhline(SNDR_ROW_DB, color="C3", linewidth=0.8, linestyle="--")
    axes.text(amplitudes[0], SNDR_ROW_DB + 1, f"specification {SNDR_ROW_DB} dB", color="C3",
              fontsize=8)
    axes.plot([best_amplitude], [best], marker="o", markersize=6, color="C1")
    axes.annotate(f"peak {best:.1f} dB at {best_amplitude:g} dBFS", (best_amplitude, best),
                  textcoords="offset points", xytext=(-8, 6), ha="right", fontsize=8)
    axes.set_ylim(min(0, np.min(values) - 5), max(SNDR_ROW_DB, best) + 10)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 0 to 10 kHz (dB)")
    axes.set_title("SNDR against input amplitude", fontsize=10)
    axes.grid(True, linewidth=0.3)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    save(fig, out / "pumod_sndr.png")


#-------------------------------------------------------------------------------
# Wake from power-down release
#-------------------------------------------------------------------------------
def plot_wake(raw_path, label, out):
    plot = raw.read_one(raw_path)
    names = ["time", "v(pd)", "v(clk)", "v(dvalid)", "v(xdut.out1p)", "v(xdut.out1n)",
             "v(xdut.out2p)", "v(xdut.out2n)"]
    missing = [name for name in names if name not in plot]
    if missing:
        raise PlotError(f"{raw_path}: no vector {', '.join(missing)}")
    time = plot["time"]
    pd, clock, dvalid = plot["v(pd)"], plot["v(clk)"], plot["v(dvalid)"]
    high = float(np.max(clock))
    if not high > 0:
        raise PlotError(f"{raw_path}: CLK never rises")
    t_pd = measure.first_crossing(time, pd, high / 2, "fall")
    t_valid = measure.first_crossing(time, dvalid, high / 2, "rise", after=t_pd)
    us = time * 1e6

    fig, (logic, analog) = figure(label, rows=2)
    step = 1.4 * high
    for offset, (name, wave) in enumerate((("DVALID", dvalid), ("CLK", clock), ("PD", pd))):
        logic.plot(us, wave + offset * step, linewidth=0.7, color=f"C{offset}")
        logic.text(us[0], offset * step + 0.5 * high, f"{name} ", ha="right", va="center",
                   fontsize=8)
    logic.set_yticks([])
    logic.set_title(f"Wake from power-down: DVALID {(t_valid - t_pd) * 1e6:.2f} us after PD falls",
                    fontsize=10)

    for name, style in (("out1p", "C0-"), ("out1n", "C0--"), ("out2p", "C1-"), ("out2n", "C1--")):
        analog.plot(us, plot[f"v(xdut.{name})"], style, linewidth=0.7, label=name.upper())
    analog.set_ylabel("integrator outputs (V)")
    analog.set_xlabel("time (us)")
    analog.legend(fontsize=7, ncol=4, loc="lower right")
    for axes in (logic, analog):
        axes.axvline(t_pd * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        axes.axvline(t_valid * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        axes.grid(True, linewidth=0.3)
    analog.set_xlim(us[0], us[-1])
    fig.tight_layout(rect=(0.03, 0.04, 1, 1))
    save(fig, out / "pumod_wake.png")


#-------------------------------------------------------------------------------
# Command line
#-------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Make the datasheet's PNG plots.")
    parser.add_argument("--stream", type=pathlib.Path,
                        help="bit-stream file of the model at the peak amplitude")
    parser.add_argument("--sweep", type=pathlib.Path,
                        help="CSV of amplitude_dbfs,sndr_db rows with a header line")
    parser.add_argument("--wake", type=pathlib.Path, help="raw file of the wake bench")
    parser.add_argument("--label", required=True,
                        help="the run the files come from, printed in each footer")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "img",
                        help="folder of the PNGs (default doc/img)")
    args = parser.parse_args()
    if not (args.stream or args.sweep or args.wake):
        parser.error("give at least one of --stream, --sweep and --wake")
    if not args.out.is_dir():
        parser.error(f"{args.out} is not a folder")

    try:
        if args.stream:
            plot_spectrum(args.stream, args.label, args.out)
        if args.sweep:
            plot_sweep(args.sweep, args.label, args.out)
        if args.wake:
            plot_wake(args.wake, args.label, args.out)
    except (OSError, PlotError, spectrum.SpectrumError, raw.RawError,
            measure.MeasureError) as error:
        sys.exit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
