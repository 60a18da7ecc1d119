import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    """Frequencies and each named line (dBc/Hz) of the model bench's phase noise table."""
    with open(path) as table:
        names = table.readline().strip().split(",")
        rows = np.loadtxt(table, delimiter=",", ndmin=2)
    if len(names) < 3 or names[0] != "frequency_hz" or names[-1] != "total":
        raise SystemExit(f"noise_plot: {path} has no frequency, lines and total")
    if rows.shape[1] != len(names) or rows.shape[0] < 2 or not np.all(np.isfinite(rows)):
        raise SystemExit(f"noise_plot: {path} is garbled")
    return rows[:, 0], {name.replace("_", " "): rows[:, index] for index, name in enumerate(names[1:], start=1)}


def main(output, path):
    frequencies, lines = read_table(path)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for index, (name, values) in enumerate(lines.items()):
        if name == "total":
            axes.semilogx(frequencies, values, color="black", linewidth=2, label=name)
        else:
            # a sampled line is zero above half the reference rate
            shown = values > -250
            axes.semilogx(frequencies[shown], values[shown], color=f"C{index % 10}", linewidth=1, label=name)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(np.max(lines["total"]) - 60, np.max(lines["total"]) + 5)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: noise_plot.py output.png phase_noise.csv")
    main(sys.argv[1], sys.argv[2])
