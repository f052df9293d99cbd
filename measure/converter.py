"""Steady-state converter figures from a bench's waveform file, printed as name = value."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .waveform import MeasureError, read, report, seconds

COLUMNS = ["v(out)", "v(xdut.gp)", "v(xdut.gn)", "v(sw)", "v(pvin)", "v(pgnd)", "v(bat)",
           "i(vpvin)", "i(vavin)", "i(vagnd)", "i(lout)",
           "v(xdut.xpeak.pg)", "v(xdut.xzero.rg)", "v(xdut.xdriver.dg)"]


def quiescent(columns, first, last):
    """Controller current: the larger of what avin supplies and what returns through agnd.

    The agnd return also holds what the peak comparator draws from pvin through the sense FET
    and from sw, less the zero-current comparator's reference, which returns through pgnd.
    """
    time = columns["time"]
    drawn = figures.mean_between(time, columns["i(vavin)"], first, last)
    returned = figures.mean_between(time, columns["i(vagnd)"], first, last)
    return max(drawn, returned)


GATE_PAIRS = [("gp", "pvin"), ("gp", "sw"), ("gp", "pgnd"), ("gn", "pgnd"), ("gn", "sw"),
              ("pg", "sw"), ("rg", "sw"), ("dg", "sw")]
NODES = {"gp": "v(xdut.gp)", "gn": "v(xdut.gn)", "sw": "v(sw)", "pvin": "v(pvin)", "pgnd": "v(pgnd)",
         "pg": "v(xdut.xpeak.pg)", "rg": "v(xdut.xzero.rg)", "dg": "v(xdut.xdriver.dg)"}


def gate_stress(columns, first, last):
    """Largest gate-source or gate-drain voltage within [first, last], of either switch and of the devices on sw.

    Returns the voltage, the pair as "gate to other" and the time at which it is reached. The devices
    on sw are the peak comparator's input pass devices (gate pg), the zero-current replica (gate rg)
    and the damping switch (gate dg).
    """
    time = columns["time"]
    window = np.nonzero((time >= first) & (time <= last))[0]
    worst = (-1.0, "", 0.0)
    for gate, other in GATE_PAIRS:
        across = np.abs(columns[NODES[gate]][window] - columns[NODES[other]][window])
        index = int(np.argmax(across))
        if across[index] > worst[0]:
            worst = (float(across[index]), f"{gate} to {other}", float(time[window[index]]))
    return worst


def steady(columns, start):
    """Every figure that the converter benches print, over the whole cycles after start."""
    time = columns["time"]
    gate = columns["v(xdut.gp)"]
    supply = columns["v(bat)"]
    edges = figures.cycles(figures.turn_on_edges(time, gate, supply), start)
    first, last = edges[0], edges[-1]
    power_in = supply * (columns["i(vpvin)"] + columns["i(vavin)"])
    # The inductor current, not the load's, so that charge drawn from the output capacitor is not counted as output
    power_out = columns["v(out)"] * columns["i(lout)"]
    hertz = figures.frequency(edges)
    gate_volts, gate_pair, gate_time = gate_stress(columns, first, last)
    diode = figures.time_outside(time, columns["v(sw)"], -0.3, float(supply.max()) + 0.3, first, last)
    return {
        "vout_avg": figures.mean_between(time, columns["v(out)"], first, last),
        "ripple_mv": 1e3 * figures.ripple(time, columns["v(out)"], first, last),
        "fsw_khz": 1e-3 * hertz,
        "fsw_mhz": 1e-6 * hertz,
        "period_spread_pct": figures.period_spread_pct(edges),
        "efficiency_pct": 100 * figures.efficiency(time, power_in, power_out, first, last),
        "iq_ua": 1e6 * quiescent(columns, first, last),
        "diode_ns": 1e9 * diode / (len(edges) - 1),
        "peak_spread_pct": figures.spread_pct(figures.cycle_peaks(time, columns["i(lout)"], edges)),
        "peak_ma": 1e3 * float(columns["i(lout)"][(time >= first) & (time <= last)].max()),
        "cycles": len(edges) - 1,
        "drift_mv": 1e3 * figures.drift(time, columns["v(out)"], edges),
        "gate_max_v": gate_volts,
        "gate_max_pair": gate_pair,
        "gate_max_us": 1e6 * gate_time,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tstop", required=True, help="end of the transient, as in the deck (40u)")
    parser.add_argument("--start", required=True, help="start of the measuring window (20u)")
    parser.add_argument("--figures", required=True, help="names to print, with commas")
    parser.add_argument("--file", default=str(Path(os.environ.get("SIGNOFF_DIR", ".")) / "wave.txt"))
    args = parser.parse_args(argv)

    def chosen():
        found = steady(read(args.file, COLUMNS, seconds(args.tstop)), seconds(args.start))
        names = args.figures.split(",")
        if unknown := [name for name in names if name not in found]:
            raise MeasureError(f"no figure named {', '.join(unknown)}")
        return {name: found[name] for name in names}

    return report(chosen)


if __name__ == "__main__":
    sys.exit(main())
