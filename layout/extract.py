import collections
import os
import re
import subprocess
import sys

import pya

GDS, OUT = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/power_core.gds", "build/layout/power_core.spice")
CELL = "power_core"
SCHEMATIC = "cells/power_core.spice"
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
WORK = os.path.join(os.path.dirname(OUT) or ".", "magic")
SUPPLIES = ("pvin", "pgnd")

# FLAT COPY FOR MAGIC
# The tie cells' own labels (sub!, well) are global names to Magic and would join nets, so only the top
# cell's labels are kept. Pin shapes are dropped too, because Magic reads them as metal.
layout = pya.Layout()
layout.read(GDS)
top = layout.cell(CELL)
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(pya.Shapes.STexts)
top.flatten(True)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == 2 and info.layer in (8, 10, 30, 50, 67, 126, 134):
        top.shapes(index).clear()
os.makedirs(WORK, exist_ok=True)
layout.write(os.path.join(WORK, "flat.gds"))

# MAGIC, CAPACITANCE ONLY
script = f"""crashbackups stop
drc off
gds read flat.gds
load {CELL}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
quit -noprompt
"""
with open(os.path.join(WORK, "extract.tcl"), "w") as file:
    file.write(script)
with open(os.path.join(WORK, "extract.log"), "w") as log:
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], cwd=WORK, stdout=log,
                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)


def cards(path):
    text = open(path).read()
    return [line for line in re.sub(r"\n\+", " ", text).splitlines() if line.strip() and not line.startswith("*")]


def value(text):
    number, scale = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text).groups()
    return float(number) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[scale.lower()[:1]]


def node(name):
    return re.sub(r"[^\w!\[\]]+", "_", name).strip("_")


# MERGE THE FINGERS
# Every finger is one device to Magic. Parallel fingers of one size become one device with ng fingers,
# as the schematic has them, so the converter simulates three transistors instead of 2,600.
lines = cards(os.path.join(WORK, "flat.spice"))
nodes = set()
groups, capacitors = {}, {}
for line in lines:
    words = line.split()
    if words[0][0] in "Xx" and len(words) > 6:
        drain, gate, source, body = map(node, words[1:5])
        nodes |= {drain, gate, source, body}
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if source not in SUPPLIES and drain in SUPPLIES:
            drain, source = source, drain
            params["as"], params["ad"], params["ps"], params["pd"] = params["ad"], params["as"], params["pd"], params["ps"]
        key = (words[5], drain, gate, source, body, params["w"], params["l"])
        group = groups.setdefault(key, collections.Counter())
        group["ng"] += 1
        for name in ("as", "ad", "ps", "pd"):
            group[name] += value(params[name])
    elif words[0][0] in "Cc" and node(words[1]) != node(words[2]) and value(words[3]) > 0:
        # Magic names a coupling's two nodes in either order from one run to the next, so each
        # pair is kept in name order and summed: the netlist, and so every simulation's arithmetic,
        # is the same in every build.
        pair = tuple(sorted((node(words[1]), node(words[2]))))
        capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])

named = {}
for line in cards(SCHEMATIC):
    words = line.split()
    if words[0][0] in "Xx" and len(words) > 5:
        named.setdefault(tuple(words[1:4]), words[0])

body = []
for count, ((model, drain, gate, source, bulk, width, length), group) in enumerate(sorted(groups.items())):
    name = named.get((drain, gate, source), f"x{count}")
    body.append(f"{name} {drain} {gate} {source} {bulk} {model} w={value(width) * group['ng'] * 1e6:.6g}u l={length} "
                f"ng={group['ng']} as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u pre_layout=0")
body += [f"cw{count} {a} {b} {farads:.6g}" for count, ((a, b), farads) in enumerate(sorted(capacitors.items()))]
missing = sorted({"pvin", "pgnd", "sw", "gp", "gn", "sns"} - nodes)
if missing:
    sys.exit(f"extract: no device touches {' '.join(missing)}")
with open(OUT, "w") as file:
    file.write(f"* {CELL}, extracted by Magic with its fingers merged\n.subckt {CELL} pvin pgnd sw gp gn sns\n")
    file.write("\n".join(body) + f"\n.ends {CELL}\n")
print(f"{OUT}: {len(groups)} devices from {sum(group['ng'] for group in groups.values())} fingers, "
      f"{sum(capacitors.values()) * 1e15:.0f} fF of wiring")
