import sys
from pathlib import Path

import numpy as np

# SYNTHETIC MODEL RECORDS
# Shapes only, for exercising doc/datasheet.py. None of these numbers is a model or transistor result.

PULSE_CHARGE = 12e-9  # C a floor pulse
CLAMP = 2e6  # Hz
CORNERS = {"tt": (3.0, 80e-6, 0.45), "ss_hot": (2.2, 75e-6, 0.60)}  # supply, quiescent current, switch ohms
SIMULATORS = {"icarus": 1.0, "verilator": 1.002}


def sweep(supply, quiescent, resistance, skew):
    load = np.logspace(-1, 2, 31) * 1e-3
    frequency = np.minimum(load / PULSE_CHARGE, CLAMP)
    output = 1.2 * load
    loss = quiescent * supply + 0.35e-9 * frequency * supply + resistance * load ** 2
    efficiency = 100 * output / (output + loss) * skew
    peak = np.maximum(85e-3, 2 * load)
    return {"load_ma": 1e3 * load, "efficiency_pct": np.minimum(efficiency, 99.0), "fsw_khz": 1e-3 * frequency,
            "vout_v": 1.2 - 0.02 * load, "peak_ma": 1e3 * peak, "iq_ua": 1e6 * quiescent * np.ones_like(load)}


def transient(kind, supply, skew, stop=400e-6, step=20e-9):
    time = np.arange(0, stop, step)
    ripple = 20 * np.abs(((time * CLAMP) % 1.0) - 0.5)
    vin = np.full_like(time, supply)
    load = np.full_like(time, 30.0)
    vout = np.full_like(time, 1.2)
    if kind == "startup":
        vout = 1.2 * np.clip(time / 120e-6, 0, 1) ** 0.8
        load = 1.0 + 0 * time
        inductor = 60 * (time < 125e-6) + ripple
    elif kind == "load_step":
        load = 5 + 45 * np.clip((time - 200e-6) / 1e-6, 0, 1)
        after = np.clip(time - 200e-6, 0, None)
        vout = 1.2 - 0.02 * skew * np.exp(-after / 4e-6) * (time > 200e-6) * np.minimum(after / 1e-6, 1)
        inductor = load + ripple
    else:
        vin = supply + 0.5 * np.clip((time - 200e-6) / 10e-6, 0, 1)
        after = np.clip(time - 200e-6, 0, None)
        vout = 1.2 + 0.004 * skew * np.exp(-after / 8e-6) * (time > 200e-6)
        inductor = load + ripple
    return {"time_us": 1e6 * time, "vout_v": vout, "il_ma": inductor, "ve_v": 0.8 + 0 * time,
            "vin_v": vin, "iload_ma": load}


def write(path, columns):
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), delimiter=",",
               header=",".join(names), comments="", fmt="%.6g")


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    summary = ["kind,corner,sim,figure,value"]
    for corner, (supply, quiescent, resistance) in CORNERS.items():
        for simulator, skew in SIMULATORS.items():
            write(folder / f"sweep_{corner}_{simulator}.csv", sweep(supply, quiescent, resistance, skew))
            for kind in ("startup", "load_step", "line_step"):
                write(folder / f"transient_{kind}_{corner}_{simulator}.csv", transient(kind, supply, skew))
            summary += [f"startup,{corner},{simulator},startup_us,{120 * skew:.4g}",
                        f"load_step,{corner},{simulator},undershoot_mv,{20 * skew:.4g}",
                        f"load_step,{corner},{simulator},recovery_us,{18 * skew:.4g}",
                        f"line_step,{corner},{simulator},overshoot_mv,{4 * skew:.4g}"]
    (folder / "transients_summary.csv").write_text("\n".join(summary) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
