"""Load-step figures (undershoot and recovery) from the load_step waveform, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

from . import figures
from .waveform import MeasureError, read, report, seconds

COLUMNS = ["v(out)", "v(xdut.gp)", "v(pvin)"]


def step_figures(columns, step_at, settle, hold=0.0):
    """Undershoot against the cycle-averaged output before the step, and the time to return within 1 %."""
    time, out = columns["time"], columns["v(out)"]
    edges = figures.turn_on_edges(time, columns["v(xdut.gp)"], columns["v(pvin)"])
    before = edges[(edges >= settle) & (edges < step_at)]
    if len(before) < 3:
        raise MeasureError(f"{len(before)} switching edges before the step, too few to average over")
    level = figures.mean_between(time, out, before[0], before[-1])
    after = edges[edges > step_at]
    if len(after) < 3:
        raise MeasureError("the converter stopped switching after the step")
    width = float(max(figures.frequency(after) ** -1, (before[-1] - before[0]) / (len(before) - 1)))
    averaged = figures.moving_average(time, out, width)
    return {
        "undershoot_mv": 1e3 * figures.undershoot(time, out, (before[0], before[-1]), step_at, time[-1]),
        "recovery_us": 1e6 * figures.recovery(time, averaged, level, 0.01 * level, step_at, hold),
        "vout_before": level,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tstop", required=True)
    parser.add_argument("--settle", required=True, help="start of the window before the step")
    parser.add_argument("--step", required=True, help="time at which the load starts to rise")
    parser.add_argument("--hold", default="0", help="time the output must stay in its band before the end of the run")
    parser.add_argument("--file", default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt"))
    args = parser.parse_args(argv)
    return report(lambda: step_figures(read(args.file, COLUMNS, seconds(args.tstop)), seconds(args.step), seconds(args.settle), seconds(args.hold)))


if __name__ == "__main__":
    sys.exit(main())
