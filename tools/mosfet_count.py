#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mosfet_count.py: MOSFETs of each block of a SPICE hierarchy
# ----------------------------------------------------------------------------
"""Usage: python3 tools/mosfet_count.py TOP FILE... [--extracted CELL=NETLIST]

Prints one line per instance of TOP's subcircuit (its blocks) with the MOSFETs below it, then the
total. A MOSFET is an instance of a model named sg13_lv_nmos or sg13_lv_pmos (the kit's
subcircuits) or an M line; a multi-finger device (ng=) counts once, and the kit's passives none. --extracted replaces a cell's
schematic by the named netlist (the drawn core's extraction). An instance of a subcircuit that no
file defines fails the count."""
import re
import sys
from collections import Counter

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "rppd", "rsil", "rhigh")


def read_subckts(texts):
    """Subcircuit name -> list of (instance name, master) from SPICE texts (continuations joined)."""
    subckts, current = {}, None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                subckts[current] = []
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "xm":
                args = [w for w in words[1:] if "=" not in w]
                subckts[current].append((words[0], "__mos__" if head[0] == "m" else args[-1].lower()))
    return subckts


def count(subckts, name, memo=None):
    """MOSFETs below subcircuit NAME."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    if name not in subckts:
        raise KeyError(f"subcircuit {name} is not defined in the files given")
    total = 0
    for _, master in subckts[name]:
        if master == "__mos__" or master in DEVICES:
            total += 1
        elif master not in PASSIVES:
            total += count(subckts, master, memo)
    memo[name] = total
    return total


def blocks(subckts, top):
    """(instance, master, MOSFETs) for each instance of TOP, and MOSFETs directly in TOP."""
    rows, own = [], 0
    for inst, master in subckts[top.lower()]:
        if master == "__mos__" or master in DEVICES:
            own += 1
        elif master not in PASSIVES:
            rows.append((inst, master, count(subckts, master)))
    return rows, own


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    top, files, replace = argv[1], [], {}
    args = iter(argv[2:])
    for arg in args:
        if arg == "--extracted":
            cell, path = next(args).split("=", 1)
            replace[cell.lower()] = path
        else:
            files.append(arg)
    subckts = read_subckts(open(path).read() for path in files)
    for cell, path in replace.items():
        extracted = read_subckts([open(path).read()])
        if cell not in extracted:
            raise KeyError(f"{path} defines no subcircuit {cell}")
        subckts[cell] = extracted[cell]
    rows, own = blocks(subckts, top)
    by_master = Counter()
    for _, master, n in rows:
        by_master[master] += n
    for master, n in by_master.items():
        print(f"{master:16} {n:5d}")
    if own:
        print(f"{'(top level)':16} {own:5d}")
    print(f"{'total':16} {sum(by_master.values()) + own:5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
