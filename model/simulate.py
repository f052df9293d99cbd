"""Building and running the real-number model in Icarus and Verilator."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "appvane.sv", ROOT / "model" / "appvane_tb.sv"]
SIMULATORS = ("icarus", "verilator")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


class ModelError(Exception):
    """A build or run of the model failed, or its output can't be read."""


def read_parameters(path):
    """The characterisation's name = value lines as {name: float}; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, sep, value = line.partition(" = ")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: not a parameter line: {line[:60]}") from None
        if not sep or found[name.strip()] != found[name.strip()]:
            raise ModelError(f"{path}:{number}: not a parameter line: {line[:60]}")
    return found


def plusargs(parameters):
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def build(simulator, folder):
    """Compile the model and its testbench into folder; returns the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        image = folder / "appvane_tb.vvp"
        command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES]
        runner = ["vvp", "-n", str(image)]
    elif simulator == "verilator":
        # Options that Debian's Verilator 5.032, which .ci/run installs where the image has none, also takes
        command = ["verilator", "--binary", "--timing", "-j", "1",
                   "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "appvane_tb",
                   "-Mdir", str(folder / "verilator"), "-o", "appvane_tb"] + [str(s) for s in SOURCES]
        runner = [str(folder / "verilator" / "appvane_tb")]
    else:
        raise ModelError(f"no simulator {simulator}")
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / f"build_{simulator}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{simulator} build failed, see {folder}/build_{simulator}.log")
    return runner


def run(runner, arguments, log):
    """Run a built testbench; returns its figures {name: text} in printed order and its FAIL lines."""
    done = subprocess.run(runner + arguments, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"the model run stopped with status {done.returncode}, see {log}")
    figures, failures = {}, []
    for line in done.stdout.splitlines():
        if line.startswith("FAIL: "):
            failures.append(line[6:])
        elif match := FIGURE.match(line):
            figures[match[1]] = match[2]
    if "failures" not in figures:
        raise ModelError(f"the model run ended without its failure count, see {log}")
    return figures, failures
