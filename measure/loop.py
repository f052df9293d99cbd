"""Loop gain and phase margin from the injected tones of the loop_gain bench, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasureError, read, seconds

COLUMNS = ["v(out)", "v(sense)"]


def products_on_tones(tones):
    """Second-order products (sum, difference or second harmonic) of the tones that fall on a tone."""
    found = []
    for index, first in enumerate(tones):
        for second in tones[index:]:
            for product in (first + second, abs(first - second)):
                hit = [tone for tone in tones if abs(product - tone) <= 1e-6 * max(tones)]
                if hit and product > 0:
                    found.append((first, second, hit[0]))
    return found


def margin(columns, tones, start, stop):
    if hits := products_on_tones(tones):
        first, second, tone = hits[0]
        raise MeasureError(f"a product of the {first:.4g} and {second:.4g} Hz tones falls on the {tone:.4g} Hz tone")
    gain = figures.loop_gain(columns["time"], columns["v(out)"], columns["v(sense)"], tones, start, stop)
    return figures.phase_margin(np.asarray(tones), gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tones", required=True, help="tone frequencies, with commas (10k,20k)")
    parser.add_argument("--runs", required=True, help="FILE:NAME:TSTOP:START pairs, with commas, one for each load")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tones = [seconds(word) for word in args.tones.split(",")]
    lines = []
    try:
        for run in args.runs.split(","):
            file, name, tstop, start = run.split(":")
            degrees, crossing = margin(read(folder / file, COLUMNS, seconds(tstop)), tones, seconds(start), seconds(tstop))
            lines += [f"{name} = {degrees:.4g}", f"{name.replace('phase_margin', 'crossover').replace('_deg', '')}_khz = {crossing / 1e3:.4g}"]
    except (MeasureError, ValueError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
