"""Start-up from enable: time to regulation and peak inductor current, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

from . import figures
from .waveform import read, report, seconds

COLUMNS = ["v(out)", "i(lout)"]
TARGET, BAND = 1.2, 0.036


def startup_figures(columns, enable_at, width=0.5e-6):
    """Time from enable until the averaged output stays inside 1.2 V +- 3 %, and the largest inductor current."""
    time = columns["time"]
    averaged = figures.moving_average(time, columns["v(out)"], width)
    return {
        "startup_vout_us": 1e6 * figures.recovery(time, averaged, TARGET, BAND, enable_at),
        "peak_il_ma": 1e3 * float(columns["i(lout)"][time >= enable_at].max()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tstop", required=True)
    parser.add_argument("--enable", required=True, help="time at which en rises")
    parser.add_argument("--file", default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt"))
    args = parser.parse_args(argv)
    return report(lambda: startup_figures(read(args.file, COLUMNS, seconds(args.tstop)), seconds(args.enable)))


if __name__ == "__main__":
    sys.exit(main())
