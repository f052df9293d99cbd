"""Long records on the model at one corner: the efficiency sweep, or the start-up, load-step and line-step transients."""

import argparse
import os
import sys
from pathlib import Path

from model.bench import STEADY_START, characterise
from model.simulate import SIMULATORS, ModelError, build, plusargs, run

TESTS = {
    "sweep": [("sweep", STEADY_START)],
    "transients": [("startup", []), ("load_step", STEADY_START), ("line_step", STEADY_START)],
}


def record_name(test, corner, simulator):
    return f"sweep_{corner}_{simulator}.csv" if test == "sweep" else f"transient_{test}_{corner}_{simulator}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(TESTS))
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    summary = ["kind,corner,sim,figure,value"]
    mismatches = failures = 0
    try:
        parameters = characterise(folder)
        runners = {simulator: build(simulator, folder / simulator) for simulator in SIMULATORS}
        for test, start in TESTS[args.record]:
            found = {}
            for simulator, runner in runners.items():
                out = folder / record_name(test, corner, simulator)
                found[simulator] = run(runner, plusargs(parameters) + start + [f"+test={test}", f"+out={out}"],
                                       folder / f"{test}_{simulator}.log")
                for figure, value in found[simulator][0].items():
                    summary.append(f"{test},{corner},{simulator},{figure},{value}")
            icarus, verilator = (found[simulator][0] for simulator in SIMULATORS)
            differing = [name for name in icarus.keys() | verilator.keys() if icarus.get(name) != verilator.get(name)]
            files = [folder / record_name(test, corner, simulator) for simulator in SIMULATORS]
            same_record = files[0].read_bytes() == files[1].read_bytes()
            mismatches += len(differing) + (0 if same_record else 1)
            for name in differing:
                print(f"{test}: simulators differ on {name}", file=sys.stderr)
            if not same_record:
                print(f"{test}: the Icarus and Verilator records differ", file=sys.stderr)
            for failure in found["icarus"][1]:
                print(f"{test}: {failure}", file=sys.stderr)
            failures += len(found["icarus"][1])
            for figure, value in icarus.items():
                if figure != "failures":
                    print(f"{test}_{figure} = {value}")
    except ModelError as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    (folder / f"{args.record}_summary_{corner}.csv").write_text("\n".join(summary) + "\n")
    print(f"simulator_mismatches = {mismatches}")
    print(f"testbench_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
