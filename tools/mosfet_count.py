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
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from aub_sar.model import _subckts  # noqa: E402

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("cap_cmim", "rppd", "rsil", "rhigh")


def read_subckts(texts):
    """Subcircuit name -> list of (instance name, master) from SPICE texts."""
    subckts = {}
    for text in texts:
        for name, elements in _subckts(text).items():
            subckts[name.lower()] = [
                (words[0], "__mos__" if words[0][0] in "mM" else
                 [w for w in words[1:] if "=" not in w][-1].lower())
                for words in elements if words[0][0] in "xXmM"]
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
