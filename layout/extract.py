#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extract.py   Magic extraction with parallel devices merged
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

GDS_DIR       = pathlib.Path("build/gds")
SCHEMATIC_DIR = pathlib.Path("cells")
OUT_DIR       = pathlib.Path("build/extracted/merged")
MAGICRC       = "sky130A/libs.tech/magic/sky130A.magicrc"

# Every capacitor that Magic finds is kept. A threshold of 0.1 fF dropped only
# 0.2% of the pump and DAC's capacitance, yet moved the trim bench's offset by
# 4.4 ps at tt.
CTHRESH_FF = 0

# Conservative merging joins only devices of equal W and L, so every merged
# device is a whole number of identical fingers.
EXTRACT_COMMANDS = """\
select top cell
extract path .
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh {cthresh}
"""

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
""" + EXTRACT_COMMANDS + """\
ext2spice merge conservative
ext2spice -p . -o {cell}.spice {cell}
quit -noprompt
"""


# ------------------------------------------------------------------------------
# Netlist helpers
# ------------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def schematic_ports(cell):
    path = SCHEMATIC_DIR / f"{cell}.spice"
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return [field for field in fields[2:] if "=" not in field]
    sys.exit(f"extract: no .subckt {cell} in {path}")


def wrap(words, first, indent="+ ", width=100):
    lines, line = [], first
    for word in words:
        if len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line += " " + word
    lines.append(line)
    return lines


# ------------------------------------------------------------------------------
# Rewrite of Magic's netlist
# ------------------------------------------------------------------------------
def rewrite(cell, raw, ports):
    body, capacitors, found = [], [], None
    counts = {"devices": 0, "merged": 0, "capacitors": 0}
    for line in logical_lines(raw):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            found = fields[2:]
            continue
        if keyword == ".ends":
            continue
        if keyword.startswith("c"):
            capacitors.append(fields[1:])
            continue
        if not keyword.startswith("x"):
            sys.exit(f"extract: {cell}: unexpected line from Magic: {line}")
        counts["devices"] += 1

        # The kit scales mismatch with 1/sqrt(mult), so a merged device gets
        # mult equal to its count, or it would draw the mismatch of one finger.
        multiplier = [field for field in fields if field.lower().startswith("m=")]
        if multiplier:
            count = multiplier[0].split("=", 1)[1]
            if not re.fullmatch(r"[0-9]+", count):
                sys.exit(f"extract: {cell}: merged device with count {count}: {line}")
            if any(field.lower().startswith("mult=") for field in fields):
                sys.exit(f"extract: {cell}: Magic already wrote mult: {line}")
            fields = [f"m={count}" if field in multiplier else field for field in fields]
            fields.append(f"mult={count}")
            counts["merged"] += 1
        body.append(" ".join(fields))

    if found is None:
        sys.exit(f"extract: {cell}: Magic wrote no subcircuit")
    missing = sorted(set(ports) - set(found))
    extra = sorted(set(found) - set(ports))
    if missing or extra:
        sys.exit(f"extract: {cell}: ports differ from the schematic, missing {missing}, extra {extra}")

    # Magic writes the capacitors in a different order on every run, so they
    # are sorted and renumbered to keep the netlist comparable between runs.
    counts["capacitors"] = len(capacitors)
    for index, fields in enumerate(sorted(capacitors)):
        body.append(" ".join([f"C{index}"] + fields))

    header = [f"* {cell}, extracted by Magic with parallel devices merged",
              f"* {counts['devices']} devices, {counts['merged']} of them merged, "
              f"{counts['capacitors']} capacitors"]
    text = header + wrap(ports, f".subckt {cell}") + body + [f".ends {cell}", ""]
    return "\n".join(text), counts


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
def extract(cell, pdk_root):
    gds = GDS_DIR / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"extract: {gds} is missing, run make layout first")
    work = OUT_DIR / cell
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*"):
        old.unlink()

    script = work / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell, cthresh=CTHRESH_FF))
    rcfile = pathlib.Path(pdk_root) / MAGICRC
    with open(work / "magic.log", "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=work, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    raw = work / f"{cell}.spice"
    if status.returncode != 0 or not raw.is_file():
        sys.exit(f"extract: Magic failed on {cell}, see {work / 'magic.log'}")

    text, counts = rewrite(cell, raw.read_text(), schematic_ports(cell))
    target = OUT_DIR / f"{cell}.spice"
    target.write_text(text)
    print(f"{target}: {counts['devices']} devices ({counts['merged']} merged), "
          f"{counts['capacitors']} capacitors")


def main():
    parser = argparse.ArgumentParser(description="Extract drawn cells with Magic, parallel devices merged.")
    parser.add_argument("cells", nargs="+", help="cell names, read from build/gds/CELL.gds")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("extract: PDK_ROOT is not set")
    for cell in args.cells:
        extract(cell, pdk_root)


if __name__ == "__main__":
    main()
