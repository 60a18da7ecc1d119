import pathlib
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt
from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import osc_measure as measure


def main(output, tables):
    if not tables:
        raise SystemExit('osc_plot: no tuning table given')
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    # offset the corners sideways so their bars stay apart
    tables = sorted(tables)
    for index, table in enumerate(tables):
        corner = pathlib.Path(table).parent.name
        rows = measure.read_tuning(table)
        offset = 0.3 * (index - (len(tables) - 1) / 2)
        bands = [row[0] + offset for row in rows]
        axes.vlines(bands, [row[3] for row in rows], [row[4] for row in rows], linewidth=1.2, color=f'C{index}', label=corner)
    axes.axhspan(0.995, 1.25, color='grey', alpha=0.2, label='0.995 to 1.25 GHz')
    axes.set_xlabel('band code')
    axes.set_ylabel('frequency, vctrl 0.2 to 0.42 V (GHz)')
    axes.set_yscale('log')
    axes.yaxis.set_major_locator(FixedLocator([0.4, 0.5, 0.6, 0.8, 1.0, 1.25, 1.6, 2.0, 2.5, 3.0]))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_locator(NullLocator())
    axes.grid(True, which='both', alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2:])
