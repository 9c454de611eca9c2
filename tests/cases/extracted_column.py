#!/usr/bin/env python3
"""Writes extracted_column.spice and extracted_column_garbled.spice from pattern_column.spice."""
import random
import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
CELL = [("acc", "{node} {wl} BL VSS sg13_hv_nmos w=2u l=0.6u ng=1"),
        ("fg", "{node} SLG {node} {node} sg13_lv_pmos w=0.5u l=0.5u ng=1"),
        ("fb", "{node} SLB {node} {node} sg13_lv_pmos w=0.5u l=0.5u ng=1"),
        ("fa", "{node} SLA {node} {node} sg13_lv_pmos w=0.5u l=0.5u ng=1")]


def devices(schematic):
    joined = re.sub(r"\n\+ ", " ", schematic)
    column = joined.split(".subckt otp_column", 1)[1].split(".ends", 1)[0]
    ports = column.splitlines()[0].split()
    found = []
    for line in column.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("Cw"):
            continue
        if words[-1] == "otp_cell":
            row = int(words[0][2:])
            for key, text in CELL:
                found.append((key, row, text.format(node="xr%d_node" % row, wl=words[1])))
        else:
            found.append(("periphery", None, " ".join(w for w in words[1:] if w != "m=1")))
    return ports, found


def extracted(ports, found, seed, garble=None):
    chance = random.Random(seed)
    order = list(found)
    chance.shuffle(order)
    lines = []
    for number, (key, row, text) in enumerate(order):
        words = text.split()
        if chance.random() < 0.5:
            words[0], words[2] = words[2], words[0]
        if garble and garble == (key, row):
            words[0] = "BL"
        lines.append("X%d %s pre_layout=0" % (number, " ".join(words)))
    nets = sorted({w for _, _, text in found for w in text.split()[:4]} - {"VSS"})
    for number, net in enumerate(nets):
        lines.append("Cw%d %s VSS %.6g" % (number, net, chance.uniform(0.2e-15, 20e-15)))
    lines.append("Cw%d BL SLB %.6g" % (len(nets), 1.7e-15))
    head = ["* otp_column in the form of a Magic extraction, written by tests/cases/extracted_column.py",
            ".GLOBAL GND", ".subckt otp_column %s" % " ".join(ports)]
    return "\n".join(head + lines + [".ends otp_column", ""])


def main():
    ports, found = devices((HERE / "pattern_column.spice").read_text())
    (HERE / "extracted_column.spice").write_text(extracted(ports, found, 7))
    (HERE / "extracted_column_garbled.spice").write_text(extracted(ports, found, 7, garble=("fb", 9)))


if __name__ == "__main__":
    main()
