"""Plots of a whole-circuit run: the integrators and bitstream against time, or the bitstream's spectrum."""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import bitstream, post, spectrum  # noqa: E402
from .waves import WaveError, at_times, column, read_table  # noqa: E402


def plot(table_path, image_path, title):
    table = read_table(table_path)
    time = table["time"] * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=100)
    axes[0].plot(time, column(table, "inp") - column(table, "inn"), color="tab:gray")
    axes[0].set_ylabel("input (V)")
    axes[1].plot(time, column(table, "u1p") - column(table, "u1n"), label="u1")
    axes[1].plot(time, column(table, "u2p") - column(table, "u2n"), label="u2")
    axes[1].set_ylabel("integrators (V)")
    axes[1].legend(loc="upper right")
    axes[2].step(time, column(table, "bit"), where="post", color="black", linewidth=0.8)
    axes[2].set_ylabel("bit (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title)
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)


def plot_spectrum(table_path, image_path, title, vdd, count, settle=32, period=2e-6):
    """Hann-windowed spectrum of count bits after settle cycles, in dB of full scale."""
    table = read_table(table_path)
    times = bitstream.cycle_times(1 + settle, count, period, post.BIT_OFFSET * period)
    bits = bitstream.decide(at_times(table, "bit", times), vdd)
    power = spectrum.power_spectrum(bits)
    frequency = np.arange(power.size) / (count * period)
    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(np.maximum(power[1:], 1e-20) / 0.5), linewidth=0.7)
    for edge in spectrum.BAND:
        axes.axvline(edge / 1e3, color="tab:gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-140, 5)
    axes.set_title(title)
    figure.tight_layout()
    figure.savefig(image_path)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["spectrum"] and len(argv) == 6:
            plot_spectrum(argv[1], argv[2], argv[3], float(argv[4]), int(argv[5]))
            return 0
        if len(argv) != 3:
            print("usage: python3 -m nuthatch.plot TABLE IMAGE TITLE\n"
                  "       python3 -m nuthatch.plot spectrum TABLE IMAGE TITLE VDD COUNT", file=sys.stderr)
            return 2
        plot(*argv)
    except (WaveError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
