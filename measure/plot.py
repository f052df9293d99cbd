"""PNG of output voltage, inductor current and switching node from a converter run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .waveform import MeasureError, read

COLUMNS = ["v(out)", "i(lout)", "v(sw)"]


def plot(folder, target, span=4e-6):
    files = sorted(Path(folder).glob("**/wave.txt"))
    if not files:
        raise MeasureError(f"no wave.txt under {folder}")
    columns = read(files[0], COLUMNS, 0)
    time = columns["time"]
    shown = time >= time[-1] - span
    micro = 1e6 * time[shown]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 6))
    axes[0].plot(micro, columns["v(out)"][shown])
    axes[0].set_ylabel("vout (V)")
    axes[1].plot(micro, 1e3 * columns["i(lout)"][shown])
    axes[1].set_ylabel("inductor (mA)")
    axes[2].plot(micro, columns["v(sw)"][shown])
    axes[2].set_ylabel("sw (V)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"{files[0].parent.name}, blocks from their schematics, power core extracted")
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    try:
        plot(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
