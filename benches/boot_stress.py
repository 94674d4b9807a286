#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# boot_stress.py: largest terminal-pair voltage on every bootstrap device
# ------------------------------------------------------------------------------------------------
"""Post of the boot_stress deck: reads its run.sp (and what it includes) and boot_stress.raw.

A bootstrap is a th_net_bsw instance (nets ct, cb, g, pg, gm; in th_core's extraction
xnet_<switch>_<net>) or a cdac_half instance (nets cbp, cbm, g, gp, gk). Its devices are every
MOSFET and capacitor with a terminal on one of those nets, the switches it drives included.
Prints max_v over all of them, one <bootstrap>_v each, and max_gs_ds_v without the bulk
pairs; exits non-zero when a bootstrap, a device or a node is missing.
"""
import os
import re
import sys

import numpy as np

BSW_NETS = {"ct", "cb", "g", "pg", "gm"}
DAC_NETS = {"cbp", "cbm", "g", "gp", "gk"}
EXTRACTED = re.compile(r"^xnet_(xs\w+?)_(ct|cb|g|pg|gm)$")
EXPECTED = ["sinp", "sinn", "soutp", "soutn", "sfop", "sfon", "sfip", "sfin", "dac_p", "dac_n"]
PAIRS = [("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b")]


def fail(message):
    print(f"boot_stress: FAIL: {message}", file=sys.stderr)
    sys.exit(1)


# --- netlist ---

def logical_lines(path, seen):
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            name = words[1].strip("'\"")
            for base in (os.path.dirname(path), os.path.join(os.getcwd(), "benches")):
                candidate = os.path.normpath(os.path.join(base, name))
                if os.path.exists(candidate):
                    out += logical_lines(candidate, seen)
                    break
            continue
        out.append(line)
    return out


def read_netlist(path):
    subckts, top, current = {}, [], None
    for line in logical_lines(path, set()):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            subckts[current] = {"ports": [w for w in words[2:] if "=" not in w], "body": []}
        elif words[0] == ".ends":
            current = None
        elif words[0][0] == "x":
            nodes = [w for w in words[1:] if "=" not in w]
            (subckts[current]["body"] if current else top).append((words[0], nodes[:-1], nodes[-1]))
    return subckts, top


def flatten(subckts, elements, path, netmap, owner, devices):
    """devices: (name, model, [(flat node, owner subckt, local net, instance path)])."""
    for name, nodes, model in elements:
        if model in subckts and not model.startswith("sg13_"):
            sub = subckts[model]
            inner = path + name + "."
            ports = dict(zip(sub["ports"], [netmap(n) for n in nodes]))

            def local(n, inner=inner, ports=ports, model=model):
                if n in ports:
                    return ports[n]
                if n in ("0", "gnd"):
                    return ("0", None, n, "")
                return (inner + n, model, n, inner[:-1])
            flatten(subckts, sub["body"], inner, local, model, devices)
        else:
            devices.append((path + name, model, [netmap(n) for n in nodes]))


def bootstrap_of(node):
    flat, owner, net, inst = node
    if owner == "th_net_bsw" and net in BSW_NETS:
        return inst.split(".")[-1][1:]
    if owner == "cdac_half" and net in DAC_NETS:
        return "dac_" + inst.split(".")[-1][1:]
    match = EXTRACTED.match(net)
    if owner == "th_core" and match:
        return match.group(1)[1:]
    return None


# --- waveforms ---

def read_raw(path):
    with open(path, "rb") as f:
        names, count = [], 0
        while True:
            line = f.readline().decode()
            if not line:
                fail(f"{path}: no binary data")
            if line.startswith("No. Variables"):
                count = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [f.readline().decode().split()[1].lower() for _ in range(count)]
            elif line.startswith("Binary:"):
                break
        data = np.frombuffer(f.read(), dtype=np.float64)
    points = len(data) // count
    data = data[:points * count].reshape(points, count)
    return {n: data[:, i] for i, n in enumerate(names)}


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    subckts, top = read_netlist(os.path.join(run_dir, "run.sp"))
    devices = []
    flatten(subckts, top, "", lambda n: ("0", None, n, "") if n in ("0", "gnd") else (n, None, n, ""),
            None, devices)
    waves = read_raw(os.path.join(run_dir, "boot_stress.raw"))
    length = len(waves["time"])

    def wave(node):
        if node == "0":
            return np.zeros(length)
        key = f"v({node})"
        if key not in waves:
            fail(f"node {node} not saved by the deck")
        return waves[key]

    worst, worst_gs_ds, where = {}, {}, {}
    counted = {}
    for name, model, nodes in devices:
        owners = {bootstrap_of(n) for n in nodes} - {None}
        if not owners:
            continue
        if len(owners) > 1:
            fail(f"{name} touches two bootstraps {sorted(owners)}")
        boot = owners.pop()
        flat = [n[0] for n in nodes]
        if "cap_cmim" in model:
            pairs = [("a", "b", flat[0], flat[1])]
        elif "mos" in model:
            term = dict(zip("dgsb", flat[:4]))
            pairs = [(x, y, term[x], term[y]) for x, y in PAIRS]
        else:
            fail(f"{name}: unknown device {model}")
        counted[boot] = counted.get(boot, 0) + 1
        for x, y, a, b in pairs:
            if a == b:
                continue
            v = float(np.max(np.abs(wave(a) - wave(b))))
            if v > worst.get(boot, -1):
                worst[boot] = v
                where[boot] = f"{name} {x}-{y} ({a}, {b})"
            if "b" not in (x, y):
                worst_gs_ds[boot] = max(worst_gs_ds.get(boot, -1), v)

    missing = [b for b in EXPECTED if b not in worst]
    if missing:
        fail(f"bootstraps not found in the netlist: {missing}")
    for boot in EXPECTED:
        if counted[boot] < 11:
            fail(f"{boot}: {counted[boot]} devices, at least 11 expected")

    for boot in EXPECTED:
        print(f"# {boot}: {counted[boot]} devices, worst {where[boot]}")
    for boot in EXPECTED:
        print(f"{boot}_v = {worst[boot]:.4f}")
    print(f"max_gs_ds_v = {max(worst_gs_ds[b] for b in EXPECTED):.4f}")
    print(f"max_v = {max(worst[b] for b in EXPECTED):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
