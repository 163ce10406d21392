"""Draws the datasheet's waveform plots from the runs of benches/plots/plots.toml."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

GENERATOR = {"Software": "benches/plots/draw.py (make plots)"}


def columns(path, count):
    """Time and COUNT signals of a wrdata file written with wr_singlescale."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != count + 1:
        raise SystemExit(f"draw: {path} has {data.shape} values, not {count} signals and time")
    return data[:, 0], [data[:, 1 + index] for index in range(count)]


def startup(runs, out):
    time, (enable, excitation) = columns(runs / "startup_waves" / "tt" / "startup_waves.txt", 2)
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    axis.plot(1e6 * time, excitation, color="tab:blue")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("excitation (uA)")
    axis.set_xlim(0, 20)
    axis.grid(alpha=0.3)
    axis.set_title("Excitation after enable at 2 us (startup_waves, tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png", metadata=GENERATOR)


def measurement(runs, out):
    time, signals = columns(runs / "measure_waves" / "tt" / "measure_waves.txt", 10)
    sensor_ua, reference_ua, sensor_mv, reference_mv, top_p, top_n, enable, track, conv, done = signals
    time = 1e6 * time
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)

    axes[0].plot(time, sensor_ua, label="into FS")
    axes[0].plot(time, reference_ua, label="into FR")
    axes[0].set_ylabel("force (uA)")
    axes[0].set_ylim(-40, 40)    # the cable's discharge at each reversal reaches about 0.9 mA
    axes[0].legend(fontsize=8, loc="upper right")

    axes[1].plot(time, sensor_mv, label="SSP - SSN")
    axes[1].plot(time, reference_mv, label="SRP - SRN")
    axes[1].set_ylabel("sense (mV)")
    axes[1].legend(fontsize=8, loc="upper right")

    axes[2].plot(time, top_p, label="positive top plate")
    axes[2].plot(time, top_n, label="negative top plate")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(fontsize=8, loc="upper right")

    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title("One measurement at Rs = 0.5 Rref, code 16 (measure_waves, tt)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "measurement.png", metadata=GENERATOR)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 benches/plots/draw.py RUNS_FOLDER OUT_FOLDER")
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    startup(runs, out)
    measurement(runs, out)


if __name__ == "__main__":
    main()
