import argparse
import csv
import itertools
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
TARGET = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
LAYOUT_PNG = "power_core_layout.png"  # beside the datasheet

CONFIG = "appvane"
CORE_CONFIG = "power_core"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
SIMULATORS = {"icarus": ("Icarus", "-"), "verilator": ("Verilator", "--")}
SIZE = (6, 3.5)  # inches
DPI = 100
PLOT_LIMIT = 80_000  # bytes

SWEEP_COLUMNS = ["load_ma", "efficiency_pct", "fsw_khz", "vout_v", "peak_ma", "iq_ua"]
TRANSIENT_COLUMNS = ["time_us", "vout_v", "il_ma", "ve_v", "vin_v", "iload_ma"]
SUMMARY_COLUMNS = ["kind", "corner", "sim", "figure", "value"]
# mA: (bench, prefix of its figures); 30 mA is the model bench's transistor run
LOAD_BENCHES = {2: ("load_2ma", ""), 30: ("model", "transistor_"), 50: ("load_50ma", "")}
TRANSIENTS = {
    "startup": ("Start-up from enable", "il_ma", "inductor at tt, 2.5 us mean (mA)"),
    "load_step": ("Load step", "il_ma", "current at tt, 2.5 us mean (mA)"),
    "line_step": ("Line step", "vin_v", "supply (V)"),
}

CONVERTER_VIEW = "schematic, power core extracted"
# Words printed beside a row's description, where the figure is not the whole of what the row names
FIGURE_NOTES = {
    "iq_controller": "the figure is the avin pin alone, without peak_comp's input-stage current from pvin",
}
VERDICTS = {"PASS": "PASS (every check passed)",
            "OPEN": "OPEN (every check that failed is on the pending list)",
            "FAIL": "FAIL (a check failed that is not on the pending list)"}
NETLIST_VIEWS = {"schematic": "schematic", "layout": "extracted layout", "configured": "extracted layout"}


class InputError(Exception):
    pass


# CONFIGURATION

def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    if isinstance(included, str):
        included = [included]
    merged = {}
    for name in included:
        merged.update(load_config(ROOT / name))
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def read_pending(path):
    pending = {}
    if path.exists():
        for line in path.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                key, _, reason = line.strip().partition(" ")
                pending[key] = reason.strip()
    return pending


FILE_NOTE = re.compile(r"\s*\([^()]*\b[\w./-]+\.(?:md|rst|toml|py|sp|spice|txt|patch)\b[^()]*\)")
CLAUSE_END = re.compile(r":\s|;\s|,\s(?:so|for|because|which|since|as)\s")


def first_clause(reason):
    # File names are dropped, because the datasheet cites documents by title only.
    text = FILE_NOTE.sub("", reason)
    depth = 0
    for index, character in enumerate(text):
        if character == "(":
            depth += 1
        elif character == ")":
            depth = max(0, depth - 1)
        elif depth == 0 and CLAUSE_END.match(text, index):
            return text[:index].strip()
    return text.strip().rstrip(".")


# SIGN-OFF RUN

class SignoffRun:
    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        if not path.exists():
            raise InputError(f"no report.json in {self.folder}")
        try:
            report = json.loads(path.read_text())
            self.verdict = report["verdict"]
            self.checks = report["checks"]
            self.items = {item["name"]: item for item in self.checks.get("spec", {}).get("items", [])}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise InputError(f"{path} is not a sign-off report ({error})")
        self.faults = self.checks.get("faults", {}).get("items", [])
        self.values = self.read_values()
        self.table = self.read_table()

    def read_values(self):
        values = {}
        path = self.folder / "spec" / "values.csv"
        if not path.exists():
            return values
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise InputError(f"{path} lacks the columns {', '.join(sorted(missing))}")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise InputError(f"{path}: row {record['row']} has the value {record['value']!r}")
                values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
        return values

    def read_table(self):
        # Status column, keyed by the row's about text
        table = {}
        path = self.folder / "spec" / "table.md"
        if path.exists():
            for line in path.read_text().splitlines()[2:]:
                cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
                if len(cells) >= 8:
                    table[cells[0]] = cells[-1]
        return table

    def figures(self, bench, corner):
        found = {}
        folder = self.folder / "spec" / bench / corner
        for name in ("post.log", "command.log", "run.log"):
            path = folder / name
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
                if match:
                    try:
                        found.setdefault(match.group(1), float(match.group(2)))
                    except ValueError:
                        pass
        return found

    def bench_view(self, bench):
        # The cell list that a bench simulated names every extracted cell in a comment line
        for cells in sorted((self.folder / "spec" / bench).glob("*/cells.spice")):
            text = cells.read_text(errors="replace")
            defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
            extracted = set(re.findall(r"^\*\s*(\w+), extracted", text, re.MULTILINE)) & defined
            if not defined:
                continue
            if extracted == defined:
                return "extracted layout"
            if extracted:
                return "schematic, " + " and ".join(sorted(extracted)).replace("_", " ") + " extracted"
            return "schematic"
        return None


# ROWS

def corner_of(where):
    return re.split(r"[ ,]", where.strip())[0]


def number(value, row):
    if row.get("unit") in ("count", "flag"):
        return f"{value:.0f}"
    low, high = row.get("min"), row.get("max")
    scale = max(abs(limit) for limit in (low, high, 1e-30) if limit is not None)
    if abs(value) < 1e-6 * scale:
        value = 0.0
    text = f"{value:.4g}"
    if "e" in text:
        return text

    # Window rows keep a hundredth of their width
    if low is not None and high is not None and high > low:
        decimals = max(0, -math.floor(math.log10((high - low) / 100)))
        if decimals > len(text.partition(".")[2]):
            text = f"{value:.{decimals}f}"
    return text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def worst(values, row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        centre = (low + high) / 2
        return max(values, key=lambda value: abs(value - centre))
    return min(values) if low is not None else max(values)


def statistics(row, measured, notes):
    values = [value for _, value, _ in measured]
    typical = [(where, value) for where, value, _ in measured if corner_of(where) == "tt"]
    typical_text = ""
    if typical:
        wheres = " ".join(where for where, _ in typical)
        numbers = [value for _, value in typical]
        if "3sigma" in wheres:
            typical_text = number(sum(numbers) / len(numbers), row)
            notes.setdefault("sigma", []).append(row["name"])
        elif "sample" in wheres:
            typical_text = number(sum(numbers) / len(numbers), row)
            notes.setdefault("samples", []).append(row["name"])
        elif len(numbers) > 1:
            typical_text = number(worst(numbers, row), row)
            notes.setdefault("cases", []).append(row["name"])
        else:
            typical_text = number(numbers[0], row)

    ran = [corner for corner in CORNERS if any(corner_of(where) == corner for where, _, _ in measured)]
    where_text = "all" if ran == CORNERS else ", ".join(ran)
    samples = re.search(r"(\d+) samples", " ".join(where for where, _, _ in measured))
    if samples:
        where_text += f", {samples.group(1)} samples"
    elif row.get("samples"):
        where_text += f", {len(values)} samples"
    return number(min(values), row), typical_text, number(max(values), row), where_text


def status_text(row, run, pending):
    name = row["name"]
    item = run.items.get(name)
    table_status = run.table.get(row.get("about", ""))
    measured = bool(run.values.get(name))
    if item is not None and (measured or item.get("status") == "pass"):
        status = {"pass": "met", "fail": "not met"}.get(item.get("status"), str(item.get("status")))
    elif item is not None or table_status is None or table_status == "not measured":
        status = "not measured"
    elif table_status.startswith("met"):
        status = "met"
    elif table_status.startswith(("missed", "not met", "fail")):
        status = "not met"
    else:
        status = table_status
    if row.get("stretch"):
        status += " (stretch)"

    reason = pending.get(f"{row['config']}:spec:{name}") or (item or {}).get("pending")
    if reason and status == "met":
        status = "met, still on the pending list"
    elif reason:
        status += f" (pending): {first_clause(reason)}"
    return status


def row_view(row, run):
    bench, figure = row["figure"].split(".", 1)
    if bench == "model":
        # the model bench also runs the converter's transistors at 30 mA
        return CONVERTER_VIEW if figure.startswith("transistor_") else "model"
    view = run.bench_view(bench)
    measured = run.values.get(row["name"])
    if view is None and measured:
        view = NETLIST_VIEWS.get(measured[0][2], measured[0][2])
    if view is None and row["config"] == CORE_CONFIG:
        view = "extracted layout"
    return view or ""


def characteristics(rows, runs, pending):
    notes = {}
    lines = ["| Row | Description | Limit | Min | Typ (tt) | Max | Unit | Corners | View | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        run = runs.get(row["config"])
        measured = run.values.get(row["name"]) if run else None
        low = typical = high = where = ""
        if measured:
            low, typical, high, where = statistics(row, measured, notes)
        status = status_text(row, run, pending) if run else "not measured"
        view = row_view(row, run) if run else ("extracted layout" if row["config"] == CORE_CONFIG else "")
        about = "; ".join(filter(None, [row.get("about", ""), FIGURE_NOTES.get(row["name"])])).replace("|", "/")
        lines.append(f"| {row['name']} | {about} | {limit_text(row)} | {low} | {typical} | {high} | "
                     f"{row.get('unit', '')} | {where} | {view} | {status} |")
    return lines, notes


# MODEL RECORDS

def read_csv(path, columns):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in columns if column not in (reader.fieldnames or [])]
        if missing:
            raise InputError(f"{path} lacks the columns {', '.join(missing)}")
        records = list(reader)
    if not records:
        raise InputError(f"{path} holds no data")
    return records


def numeric(path, columns):
    records = read_csv(path, columns)
    try:
        return {column: np.array([float(record[column]) for record in records]) for column in columns}
    except (TypeError, ValueError) as error:
        raise InputError(f"{path} holds a value that is not a number ({error})")


def corner_key(corner):
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner)


def find_records(folder, prefix, columns):
    # Corner names hold underscores, so the simulator is matched from the end
    pattern = re.compile(re.escape(prefix) + r"_(.+)_(" + "|".join(SIMULATORS) + r")")
    records = {}
    if folder is None or not folder.is_dir():
        return records
    for path in sorted(folder.glob(prefix + "_*.csv")):
        match = pattern.fullmatch(path.stem)
        if match:
            records[(match.group(1), match.group(2))] = numeric(path, columns)
    return dict(sorted(records.items(), key=lambda item: (corner_key(item[0][0]), item[0][1])))


def record_names(keys):
    corners = sorted({corner for corner, _ in keys}, key=corner_key)
    simulators = [SIMULATORS[name][0] for name in SIMULATORS if any(sim == name for _, sim in keys)]
    text = " and ".join(simulators)
    if len(simulators) > 1:
        text += " (Icarus solid, Verilator dashed)"
    return " and ".join(corners), text


# PLOTS

def save(figure, name):
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    if path.stat().st_size > PLOT_LIMIT:
        print(f"warning: {path} is {path.stat().st_size // 1000} kB", file=sys.stderr)
    return f"datasheet/{name}"


def transistor_points(run, figure_of):
    points = {}
    for corner in CORNERS:
        for load, (bench, prefix) in LOAD_BENCHES.items():
            found = run.figures(bench, corner)
            value = figure_of({name[len(prefix):]: number for name, number in found.items() if name.startswith(prefix)})
            if value is not None:
                points.setdefault(corner, []).append((load, value))
    return points


def efficiency_of(figures):
    return figures.get("efficiency_pct")


def frequency_of(figures):
    if "fsw_khz" in figures:
        return figures["fsw_khz"]
    if "fsw_mhz" in figures:
        return 1e3 * figures["fsw_mhz"]
    return None


def sweep_plot(sweeps, points, column, label, name, log_y=False):
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, simulator), data in sweeps.items():
        title, style = SIMULATORS[simulator]
        order = np.argsort(data["load_ma"])
        axes.plot(data["load_ma"][order], data[column][order], style, color=COLOURS.get(corner, "grey"),
                  linewidth=1.2, label=f"model, {corner}, {title}")
    for corner, pairs in points.items():
        loads, values = zip(*pairs)
        axes.plot(loads, values, "o", color=COLOURS.get(corner, "grey"), markeredgecolor="black",
                  markersize=5, label=f"transistors, {corner}")
    axes.set_xscale("log")
    if log_y:
        axes.set_yscale("log")
    axes.set_xlabel("load (mA)")
    axes.set_ylabel(label)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    return save(figure, name)


def event_window(time, signal, before, after):
    # A model record can run for a millisecond, so it is cut to the span around the input's steps
    span = np.ptp(signal)
    if span <= 0:
        return time[0], time[-1]
    moved = np.nonzero(np.abs(signal - signal[0]) > span / 10)[0]
    away = np.nonzero(np.abs(signal - signal[-1]) > span / 10)[0]
    start = time[moved[0]] if moved.size else time[0]
    end = time[away[-1]] if away.size else start
    return max(time[0], start - before), min(time[-1], end + after)


def settle_window(time, vout, band=0.01, margin=1.5):
    outside = np.nonzero(np.abs(vout - vout[-1]) > band * abs(vout[-1]))[0]
    if not outside.size or outside[-1] >= len(time) - 1:
        return time[0], time[-1]
    return time[0], min(time[-1], time[0] + margin * (time[outside[-1]] - time[0]))


def smoothed(values, width=5):
    # The records hold one sample each 0.5 us, which aliases the switching ripple, so the inductor
    # current is shown as a running mean over five samples
    return np.convolve(values, np.ones(width) / width, mode="same")


def transient_plot(kind, records):
    _, second, second_label = TRANSIENTS[kind]
    first = next(iter(records.values()))
    time = first["time_us"]
    if kind == "startup":
        window = settle_window(time, first["vout_v"])
    elif kind == "load_step":
        window = event_window(time, first["iload_ma"], 10, 40)
    else:
        window = event_window(time, first["vin_v"], 10, 40)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (corner, simulator), data in records.items():
        title, style = SIMULATORS[simulator]
        shown = (data["time_us"] >= window[0]) & (data["time_us"] <= window[1])
        colour = COLOURS.get(corner, "grey")
        upper.plot(data["time_us"][shown], data["vout_v"][shown], style, color=colour, linewidth=0.8,
                   label=f"{corner}, {title}")
        # The lower trace is drawn once, at tt where there is a tt record, because the Verilator
        # record repeats the Icarus one and the sampled ripple of every corner makes a large plot
        if simulator == "icarus" and (corner == "tt" or "tt" not in {key[0] for key in records}):
            lower.plot(data["time_us"][shown], smoothed(data[second])[shown], color=colour, linewidth=0.6)
    if kind == "load_step":
        shown = (time >= window[0]) & (time <= window[1])
        lower.plot(time[shown], first["iload_ma"][shown], color="black", linewidth=1.0, label="load")
        lower.legend(fontsize=6, loc="upper left")
    upper.set_ylabel("vout (V)")
    lower.set_ylabel(second_label)
    lower.set_xlabel("time (us)")
    upper.legend(fontsize=6, ncol=2)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    return save(figure, f"{kind}.png"), (time[0], time[-1]), window


# SECTIONS

def design_section():
    text = (ROOT / "README.md").read_text()
    opening = ""
    for paragraph in re.split(r"\n\s*\n", text.split("\n", 1)[1]):
        if paragraph.strip() and not paragraph.lstrip().startswith("#"):
            opening = " ".join(paragraph.split())
            break
    ports = re.search(r"^## Ports\s*\n+((?:\|.*\n)+)", text, re.MULTILINE)
    if not opening or not ports:
        raise InputError("the README has no opening paragraph or no Ports table")
    return ["# Appvane datasheet", "", opening, "", "## Ports", ""] + ports.group(1).splitlines() + [""]


def conditions_section(config):
    lines = ["## Operating conditions", "",
             "The converter runs from a lithium primary cell at 2.2 to 3.3 V over -20 to 85 C. The inductor "
             "(2.2 uH, 0.1 ohm DCR) and the output capacitor (4.7 uF ceramic, 10 mOhm ESR) are off chip. "
             "The 0.6 V reference is fed to vref through 10 kOhm. In the converter testbenches each package "
             "pin (pvin, pgnd, sw) is a 1 nH bond wire.", "",
             "Every row is judged at the corners below. Each transistor corner is paired with the passive "
             "corner that moves the same way.", "",
             "| Corner | Process | Supply (V) | Temperature (C) | Passives (rppd, cmim, HBT) |",
             "|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        passives = [corner.get(key, "typical") for key in ("res", "cap", "hbt")]
        passives = passives[0] if len(set(passives)) == 1 else ", ".join(passives)
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {corner.get('vdd', ''):g} | "
                     f"{corner.get('temp', ''):g} | {passives} |")
    return lines + [""]


def characteristics_section(rows, runs, pending, run_name):
    signoff, core = runs[CONFIG], runs[CORE_CONFIG]
    verdicts = f"the converter configuration ended {VERDICTS.get(signoff.verdict, signoff.verdict)}"
    if core:
        verdicts += f" and the power core's configuration {VERDICTS.get(core.verdict, core.verdict)}"
    else:
        verdicts += ". No run of the power core's configuration was found, so its rows are not measured"
    table, notes = characteristics(rows, runs, pending)
    lines = ["## Electrical characteristics", "",
             f"Every row of the sign-off configuration and of the power core's configuration is listed, with "
             f"the figures of {run_name}. In that run {verdicts}. Min and max are taken over the corners at "
             f"which the row runs, and typ is the tt figure. In every converter row the power core is "
             f"simulated as its extracted layout (capacitance only) and every other block from its "
             f"schematic. Stretch rows are printed but gate nothing.", ""] + table + [""]
    if "sigma" in notes:
        lines.append("- For a row over fixed-seed samples with a 3 sigma statistic, min and max are the mean "
                     "less and plus 3 sigma, and typ is the mean.")
    if "samples" in notes:
        lines.append("- For a row that every sample must hold, min and max are the extreme samples, and typ "
                     "is their mean.")
    if "cases" in notes:
        lines.append(f"- Where a row holds several cases at one corner ({', '.join(notes['cases'])}), typ is "
                     "the worst of them against the limit.")
    return lines + ([""] if notes else [])


def faults_section(configs, runs, run_name):
    lines = []
    for config_name, config in configs.items():
        run = runs.get(config_name)
        if run is None:
            continue
        judged = {fault["name"]: fault.get("fails", "") for fault in config.get("fault", [])}
        for item in run.faults:
            check = judged.get(item["name"], "")
            check = "LVS" if check.startswith("lvs") else check.replace("spec:", "")
            result = "caught" if item.get("status") == "pass" else "not caught"
            detail = item.get("text", "")
            if detail.startswith("caught by") and ": " in detail:
                detail = detail.split(": ", 1)[1]
            detail = detail.split(";")[0].replace("|", "/")
            lines.append(f"| {item['name']} | {check} | {result} | {detail} |")
    if not lines:
        return []
    return ["## Planted faults", "",
            f"Each planted fault is a patch applied to a copy of the cells or the layout, and must fail the "
            f"check named beside it. The results are those of {run_name}.", "",
            "| Fault | Check | Result | Reported for the faulty copy |", "|---|---|---|---|"] + lines + [""]


def curve_caption(sweeps, points, run_name):
    parts = []
    if sweeps:
        corners, simulators = record_names(sweeps.keys())
        parts.append(f"Lines are the model at {corners} in {simulators}, from make sweep.")
    if points:
        parts.append(f"Markers are the transistor figures of load_2ma, of the model bench's transistor run at "
                     f"30 mA and of load_50ma from {run_name} ({CONVERTER_VIEW}).")
    return " ".join(parts)


def model_bench_lines(run, run_name):
    folders = [path.name for path in (run.folder / "spec" / "model").glob("*") if path.is_dir()]
    table = {corner: run.figures("model", corner) for corner in sorted(folders, key=corner_key)}
    table = {corner: figures for corner, figures in table.items() if figures}
    if not table:
        return [f"The model bench did not run in {run_name}, so the model is not compared with the "
                "transistors here.", ""]
    names = []
    for figures in table.values():
        names += [name for name in figures if name not in names]
    lines = [f"The model bench of {run_name} compares the model with the transistors ({CONVERTER_VIEW}) "
             "at the corners below.", "",
             "| Figure | " + " | ".join(table) + " |", "|---|" + "---|" * len(table)]
    for name in names:
        cells = [f"{table[corner][name]:.4g}" if name in table[corner] else "" for corner in table]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines + [""]


def sweep_sections(signoff, sweeps, run_name, numbers):
    lines = ["## Efficiency", ""]
    points = transistor_points(signoff, efficiency_of)
    if sweeps or points:
        link = sweep_plot(sweeps, points, "efficiency_pct", "efficiency (%)", "efficiency.png")
        lines += [f"![Efficiency against load]({link})", "",
                  f"**Figure {next(numbers)}.** Efficiency against load. "
                  f"{curve_caption(sweeps, points, run_name)}", ""]
    if not sweeps:
        lines += ["The model's efficiency sweep was not made, so no model curve is shown. `make sweep` "
                  "makes it.", ""]
    if not points:
        lines += [f"The load benches of {run_name} hold no efficiency figure.", ""]
    lines += model_bench_lines(signoff, run_name)

    lines += ["## Switching frequency", ""]
    points = transistor_points(signoff, frequency_of)
    if sweeps or points:
        link = sweep_plot(sweeps, points, "fsw_khz", "switching frequency (kHz)", "frequency.png", log_y=True)
        lines += [f"![Switching frequency against load]({link})", "",
                  f"**Figure {next(numbers)}.** Switching frequency against load. "
                  f"{curve_caption(sweeps, points, run_name)}", "",
                  "At light load the peak current sits at its floor and the frequency rises with load (SFM). "
                  "Where the frequency flattens at about 2 MHz the VCO is clamped, and the converter runs in "
                  "peak current-mode PWM.", ""]
    if not sweeps:
        lines += ["The model's frequency sweep was not made, so no model curve is shown. `make sweep` "
                  "makes it.", ""]
    if not points:
        lines += [f"The load benches of {run_name} hold no switching frequency figure.", ""]
    return lines


def summary_lines(summary, kind):
    chosen = [record for record in summary if record["kind"] == kind]
    if not chosen:
        return ["The transients summary holds no figure of this record.", ""]
    columns = sorted({(record["corner"], record["sim"]) for record in chosen},
                     key=lambda key: (corner_key(key[0]), key[1]))
    figures = list(dict.fromkeys(record["figure"] for record in chosen))
    values = {(record["figure"], record["corner"], record["sim"]): record["value"] for record in chosen}
    heads = [f"{corner}, {SIMULATORS.get(sim, (sim,))[0]}" for corner, sim in columns]
    lines = ["Figures of the model from make transients:", "",
             "| Figure | " + " | ".join(heads) + " |", "|---|" + "---|" * len(columns)]
    for name in figures:
        cells = []
        for corner, sim in columns:
            text = values.get((name, corner, sim), "")
            try:
                text = f"{float(text):.4g}"
            except ValueError:
                pass
            cells.append(text)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return lines + [""]


def transient_sections(signoff, transients, summary, numbers):
    lines = []
    for kind, (title, _, _) in TRANSIENTS.items():
        lines += [f"## {title}", ""]
        records = transients[kind]
        if kind == "startup" and not (signoff.folder / "spec" / "startup_en").is_dir():
            lines += ["On transistors the start-up from enable runs by make long, outside the sign-off run, and "
                      "is recorded in the Long runs note. The curve here is the model's.", ""]
        if not records:
            lines += [f"The model's {title.lower()} record was not made, so no curve is shown. "
                      "`make transients` makes it.", ""]
            continue
        link, (start, stop), (first, last) = transient_plot(kind, records)
        corners, simulators = record_names(records.keys())
        span = f"The record runs from {start:g} to {stop:g} us"
        if (first, last) != (start, stop):
            span += f" and is shown from {first:.4g} to {last:.4g} us"
        lines += [f"![{title}]({link})", "",
                  f"**Figure {next(numbers)}.** {title}, model at {corners} in {simulators}, from make "
                  f"transients. {span}.", ""]
        if summary is None:
            lines += ["The transients summary was not made. `make transients` makes it.", ""]
        else:
            lines += summary_lines(summary, kind)
    return lines


def layout_section(core, run_name, numbers):
    lines = ["## Power core layout", "",
             f"![Power core layout]({LAYOUT_PNG})", "",
             f"**Figure {next(numbers)}.** Power-stage core, drawn from the kit's PCells. The high-side PMOS "
             "(12 mm, with the sense FET interleaved among its fingers) is at the top and the low-side NMOS "
             "(6 mm) at the bottom. The snapshot is taken from the drawn layout, not from a run.", ""]
    if core is None:
        return lines + ["No run of the power core's configuration was found, so its DRC, LVS and extraction "
                        "are not reported here.", ""]
    rows = []
    for check, label in (("drc", "DRC"), ("lvs", "LVS"), ("pex", "Extraction")):
        for item in core.checks.get(check, {}).get("items", []):
            text = re.sub(r"\s+in\s+\S*/\S*", "", item.get("text", ""))
            rows.append(f"| {label} | {item.get('status', '')} | {text} |")
    if rows:
        lines += [f"The power core's own configuration in {run_name} reported:", "",
                  "| Check | Status | Result |", "|---|---|---|"] + rows + [""]
    return lines


def logic_section():
    return ["## Logic", "",
            "The IP has no synthesised logic. The PWM logic is built from hv gates on the 2.2 to 3.3 V domain, "
            "because the kit's standard cells need a 1.2 V supply, which exists only once the converter runs. "
            "There is therefore no synthesis or digital flow, and the PWM logic is judged on transistors by "
            "its own testbench (pwm_logic_sequences and pwm_blanking above).", ""]


# DATASHEET

def build(arguments):
    signoff = SignoffRun(arguments.signoff)
    core_folder = Path(arguments.power_core) if arguments.power_core else signoff.folder.parent / CORE_CONFIG
    core = SignoffRun(core_folder) if (core_folder / "report.json").exists() else None
    runs = {CONFIG: signoff, CORE_CONFIG: core}
    run_name = f"*{arguments.run_name}*"

    configs = {name: load_config(ROOT / "signoff" / f"{name}.toml") for name in (CONFIG, CORE_CONFIG)}
    rows = [dict(row, config=name) for name, config in configs.items() for row in config.get("spec", [])]
    pending = read_pending(ROOT / "signoff" / "pending")

    model = Path(arguments.model) if arguments.model else None
    sweeps = find_records(model, "sweep", SWEEP_COLUMNS)
    transients = {kind: find_records(model, f"transient_{kind}", TRANSIENT_COLUMNS) for kind in TRANSIENTS}
    summary_path = model / "transients_summary.csv" if model else None
    summary = read_csv(summary_path, SUMMARY_COLUMNS) if summary_path and summary_path.is_file() else None

    made = []
    if sweeps:
        made.append("make sweep")
    if any(transients.values()):
        made.append("make transients")
    if made:
        sources = f"{run_name} and the model records of {' and '.join(made)}"
    else:
        sources = f"{run_name} (the model records were not made)"

    # Plots of an earlier call are removed, so that a record that is gone leaves no picture behind
    for name in ["efficiency", "frequency"] + list(TRANSIENTS):
        (PLOTS / f"{name}.png").unlink(missing_ok=True)

    numbers = itertools.count(1)
    out = [f"Generated by doc/datasheet.py from {sources}. Do not edit this file by hand, run the script "
           "again.", ""]
    out += design_section()
    out += conditions_section(configs[CONFIG])
    out += characteristics_section(rows, runs, pending, run_name)
    out += faults_section(configs, runs, run_name)
    out += sweep_sections(signoff, sweeps, run_name, numbers)
    out += transient_sections(signoff, transients, summary, numbers)
    out += layout_section(core, run_name, numbers)
    out += logic_section()
    TARGET.write_text("\n".join(out).rstrip("\n") + "\n")
    return TARGET


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots.")
    parser.add_argument("--signoff", default="build/signoff/appvane", help="sign-off run folder of the converter")
    parser.add_argument("--power-core", default=None,
                        help="sign-off run folder of the power core (default: power_core beside --signoff)")
    parser.add_argument("--model", default="build/model", help="folder written by make sweep and make transients")
    parser.add_argument("--run-name", required=True, help="name of the run that made the sign-off figures")
    arguments = parser.parse_args()
    try:
        target = build(arguments)
    except (InputError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
