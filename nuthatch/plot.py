"""Plot of a whole-circuit run: both integrator outputs and the bitstream against time."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .waves import WaveError, column, read_table  # noqa: E402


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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m nuthatch.plot TABLE IMAGE TITLE", file=sys.stderr)
        return 2
    try:
        plot(*argv)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
