"""The model bench: characterise the blocks, run the model at 1 and 30 mA in both simulators, run the transistors at 30 mA."""

import os
import subprocess
import sys
from pathlib import Path
from string import Template

from model.simulate import ROOT, SIMULATORS, ModelError, build, plusargs, read_parameters, run

# The transistor run: 6 us of window (11 cycles near the clamp) hold the efficiency to well
# under the 3 points that the agreement allows. The 30 mA drift and gate-voltage rows read it too.
TSTOP, WINDOW_START = "9u", "3u"
STEADY_START = ["+vout_start=1.2", "+ve_start=1.1"]


def characterise(folder):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py")], capture_output=True, text=True)
    (folder / "characterise.log").write_text(done.stderr)
    if done.returncode != 0:
        raise ModelError(f"characterisation failed: {done.stderr.strip().splitlines()[-1:] or 'no reason'}")
    print(done.stdout, end="")
    # the corner's supply and temperature travel with the characterised values
    return read_parameters(folder / "params.txt") | {"vdd": float(os.environ["SIGNOFF_VDD"]),
                                                       "temp": float(os.environ["SIGNOFF_TEMP"])}


def transistors(folder):
    """The converter's transistors at 30 mA, by the measure of the load benches."""
    run_folder = folder / "transistors"
    run_folder.mkdir(exist_ok=True)
    deck = Template((ROOT / "model" / "decks" / "converter_30ma.sp").read_text()).substitute(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, tstop=TSTOP)
    (run_folder / "converter_30ma.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "converter_30ma.sp"], cwd=run_folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (run_folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the transistor run failed, see {run_folder}/run.log")
    done = subprocess.run([sys.executable, "-m", "measure.converter", "--tstop", TSTOP, "--start", WINDOW_START,
                           "--figures", "efficiency_pct,vout_avg,fsw_mhz,iq_ua,peak_ma,cycles,diode_ns,drift_mv,gate_max_v,gate_max_pair,gate_max_us",
                           "--file", str(run_folder / "wave.txt")], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the transistor run can't be measured: {done.stderr.strip()}")
    return dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        parameters = characterise(folder)

        # MODEL IN BOTH SIMULATORS
        results = {}
        for simulator in SIMULATORS:
            runner = build(simulator, folder / simulator)
            results[simulator] = run(runner, plusargs(parameters) + STEADY_START + ["+test=bench"],
                                     folder / f"bench_{simulator}.log")
        figures, failures = results["icarus"]
        other, _ = results["verilator"]
        mismatched = sorted(name for name in figures.keys() | other.keys() if figures.get(name) != other.get(name))

        # TRANSISTORS AT 30 MA
        measured = transistors(folder)
    except ModelError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name != "failures":
            print(f"model_{name} = {value}")
    for name in mismatched:
        print(f"simulators differ on {name}: icarus {figures.get(name)}, verilator {other.get(name)}", file=sys.stderr)
    for failure in failures:
        print(f"model testbench: {failure}", file=sys.stderr)
    for name, value in measured.items():
        print(f"transistor_{name} = {value}")
    model_30ma = float(figures["efficiency_30ma_pct"])
    print(f"efficiency_1ma_pct = {figures['efficiency_1ma_pct']}")
    print(f"agreement_points = {abs(model_30ma - float(measured['efficiency_pct'])):.4f}")
    print(f"simulator_mismatches = {len(mismatched)}")
    print(f"testbench_failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
