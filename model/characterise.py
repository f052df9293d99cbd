import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
BUCK = ROOT / "cells" / "buck.spice"
LEVELS = 10
FOLD_LEVELS = 5

# Log lines that end a run, such as errors, failed measurements and stalled transients
FATAL = re.compile(
    r"^[ \t]*error|\berror:|failed!|aborted|timestep too small|no such vector|"
    r"source stepping failed|interrupted due to error",
    re.IGNORECASE | re.MULTILINE,
)


class CharacterisationError(Exception):
    pass


# PARAMETERS
# Each deck and the values that it must print
RESULTS = {
    "switch": ["supply", "r_hs", "r_ls", "v_diode", "t_dead"],
    "gate_charge": ["q_gate", "e_stage", "i2t_high", "i2t_low", "e_diode"],
    "vco_table": [f"{kind}_{level}" for level in range(1, LEVELS + 1)
                  for kind in ("ve", "f", "ith")] + ["ready_v", "f_clamp", "slope",
                                                      "fold_found", "v_fold"],
    "timing": ["ready_v", "peak_static", "i_trip", "t_peak", "t_min_on", "t_zc_gn"],
    "zero_current": ["ready_v", "i_zcd", "t_zc_delay"],
    "supply": ["ready_v", "iq_idle", "q_cycle"],
    "foldback": ["ready_v"] + [f"fold_{kind}_{level}" for level in range(1, FOLD_LEVELS + 1)
                               for kind in ("v", "f", "hold")],
}

# Scale and unit on stdout, in order of priority
UNITS = {"r_hs": (1e3, "mohm"), "r_ls": (1e3, "mohm"), "q_gate": (1e12, "pc"), "e_switch": (1e12, "pj")}
for level in range(1, LEVELS + 1):
    UNITS.update({f"ve_{level}": (1, "v"), f"f_{level}": (1e-6, "mhz"),
                  f"ith_{level}": (1e3, "ma")})
UNITS.update({"f_clamp": (1e-6, "mhz"), "slope": (1e-6, "a_per_us"), "t_peak": (1e9, "ns"),
              "t_min_on": (1e9, "ns"), "i_zcd": (1e3, "ma"), "t_zcd": (1e9, "ns"),
              "iq_idle": (1e6, "ua"), "q_cycle": (1e12, "pc"), "v_diode": (1, "v"),
              "t_dead": (1e9, "ns"), "v_fold": (1, "v")})
for level in range(1, FOLD_LEVELS + 1):
    UNITS.update({f"fold_v_{level}": (1, "v"), f"fold_f_{level}": (1e-6, "mhz"),
                  f"fold_hold_{level}": (1, "flag")})


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise CharacterisationError(f"{name} is not set")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CharacterisationError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{what} is {text}")
    return value


def simulate(name, run_dir, paths):
    text = (DECKS / f"{name}.sp").read_text()
    for key, path in paths.items():
        text = text.replace(f"@{key}@", str(path))
    folder = run_dir / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environment).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    fatal = FATAL.search(text)
    if fatal:
        start = text.rfind("\n", 0, fatal.start()) + 1
        line = text[start:].splitlines()[0].strip()
        raise CharacterisationError(f"{name}: {line} (see {log})")
    if status != 0:
        raise CharacterisationError(f"{name}: ngspice exited with {status} (see {log})")

    results = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["RESULT"]:
            if len(fields) != 3:
                raise CharacterisationError(f"{name}: no value in {line.strip()!r} (see {log})")
            results[fields[1]] = number(fields[2], f"{name}: {fields[1]}")

    # A run that ends paused at a stop condition prints its own count
    rows = re.findall(r"(?:No\. of Data Rows\s*:|Data rows:)\s*(\d+)", text)
    if not rows:
        raise CharacterisationError(f"{name}: no data rows in {log}")
    return results, seconds, int(rows[-1])


def check(results, name, supply):
    # Runs whose starting state or search went wrong, though every value is a number
    def flag(key, reason):
        if results.get(key, 0.0) < 0.5:
            raise CharacterisationError(f"{name}: {reason}")

    if "ready_v" in results and results["ready_v"] < supply / 2:
        raise CharacterisationError(f"{name}: bias not ready at the start "
                                    f"(ready {results['ready_v']:.3g} V)")
    if name == "switch" and abs(results.get("supply", 0.0) - supply) > 1e-3:
        raise CharacterisationError(f"switch: header vdd {results.get('supply')} V differs "
                                    f"from SIGNOFF_VDD {supply} V")
    if name == "timing":
        flag("peak_static", "static peak trip not reached on the slow ramp")
    if name == "vco_table":
        flag("fold_found", "start-up hold did not follow vout through the foldback level")
        for level in range(1, LEVELS + 1):
            if results[f"f_{level}"] < 0 or results[f"ith_{level}"] <= 0:
                raise CharacterisationError(f"vco_table: level {level} has f "
                                            f"{results[f'f_{level}']} Hz and threshold "
                                            f"{results[f'ith_{level}']} A")


def characterise():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    run_dir = Path(setting("SIGNOFF_DIR")).resolve()
    supply = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        setting(variable)
    for path in (header, netlist, BUCK):
        if not path.is_file():
            raise CharacterisationError(f"{path} does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "params.txt").unlink(missing_ok=True)
    paths = {"HEADER": header, "NETLIST": netlist, "BUCK": BUCK}

    found = {}
    costs = []
    for name, keys in RESULTS.items():
        results, seconds, rows = simulate(name, run_dir, paths)
        costs.append(f"{name} {seconds:.1f} {rows}")
        (run_dir / "runs.txt").write_text("deck cpu_s rows\n" + "\n".join(costs) + "\n")
        for key in keys:
            if key not in results:
                raise CharacterisationError(f"{name}: {key} missing from the log")
        check(results, name, supply)
        found.update(results)

    # Switching energy: the stage's loss in the cycle beyond both switches' conduction and the body diode
    found["e_switch"] = (found["e_stage"] - found["r_hs"] * found["i2t_high"] - found["r_ls"] * found["i2t_low"]
                         - found["e_diode"])

    # The comparator's delay to zc and the logic and driver's from zc to gn add up
    found["t_zcd"] = found["t_zc_delay"] + found["t_zc_gn"]

    (run_dir / "params.txt").write_text(
        "".join(f"{key} = {found[key]:.6g}\n" for key in UNITS))
    for key, (scale, unit) in UNITS.items():
        print(f"char_{key}_{unit} = {found[key] * scale:.5g}")


def main():
    try:
        characterise()
    except (CharacterisationError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
