#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py: SPICE netlist of the synthesised controller
# ----------------------------------------------------------------------------
"""Write the SPICE netlist of the synthesised controller.

Usage: gates_to_spice.py build/synth/sar_ctrl.v STDCELL.spice build/synth/sar_ctrl.spice

Reads Yosys' structural Verilog of sar_ctrl (cells of sg13g2_stdcell, buses split), and
writes `.subckt sar_ctrl_gates <ports> vddd vssd` of X instances, each with its pins in
the order of that cell's .subckt in the kit's SPICE file (VDD on vddd, VSS on vssd).
Constant nets (1'b0, 1'b1) go to vssd and vddd, tie cells keep their own outputs, and
`assign a = b` joins two nets. Bus bit code_p[9] becomes code_p9. Fails on anything it
does not understand.
"""
import re
import sys

# Port order of sar_ctrl_gates: sar_ctrl's port list (rtl/sar_ctrl.sv), buses MSB first.
PORTS = (["clk", "rst_n", "test"] + [f"test_code{i}" for i in range(9, -1, -1)]
         + ["comp", "rdy", "track", "settle", "hold", "comp_en", "top_en", "init"]
         + [f"code_p{i}" for i in range(9, -1, -1)] + [f"code_n{i}" for i in range(9, -1, -1)]
         + [f"data{i}" for i in range(9, -1, -1)] + ["valid", "test_dout", "err"])


def spice_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = net.strip()
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\[(\d+)\]", net)
    if m:
        return f"{m[1]}{m[2]}"
    if re.fullmatch(r"1'(b|h)0", net):
        return "vssd"
    if re.fullmatch(r"1'(b|h)1", net):
        return "vddd"
    if not re.fullmatch(r"[A-Za-z_][\w$]*", net):
        raise SystemExit(f"gates_to_spice: net not understood: {net!r}")
    return net if net in PORTS else "n" + net.replace("$", "_")


def kit_pins(path):
    pins, text = {}, open(path).read()
    for m in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        pins[m[1]] = m[2].split()
    return pins


def main(vfile, cells, out):
    pins = kit_pins(cells)
    text = re.sub(r"/\*.*?\*/", "", open(vfile).read(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    m = re.search(r"\bmodule\s+sar_ctrl\b(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise SystemExit("gates_to_spice: no module sar_ctrl")
    body = m[1]
    alias = {}

    def find(n):
        while n in alias:
            n = alias[n]
        return n

    for a, b in re.findall(r"\bassign\s+(\S+(?:\s*\[\d+\])?)\s*=\s*(\S+(?:\s*\[\d+\])?)\s*;", body):
        x, y = find(spice_name(a.replace(" ", ""))), find(spice_name(b.replace(" ", "")))
        if x == y:
            continue
        # keep a port or a supply as the net's name
        if x in PORTS or x in ("vddd", "vssd"):
            if y in PORTS and y != x:
                raise SystemExit(f"gates_to_spice: ports {x} and {y} joined; needs a buffer")
            alias[y] = x
        else:
            alias[x] = y
    lines, count = [], {}
    inst_re = re.compile(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.S)
    for cell, name, conns in inst_re.findall(body):
        if cell not in pins:
            raise SystemExit(f"gates_to_spice: {cell} is not in the kit's SPICE")
        conn = {p: n for p, n in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        nodes = []
        for pin in pins[cell]:
            if pin == "VDD":
                nodes.append("vddd")
            elif pin == "VSS":
                nodes.append("vssd")
            elif pin in conn and conn[pin]:
                nodes.append(find(spice_name(conn[pin])))
            else:
                # an output left open by Yosys (Q_N of a flop): its own net
                nodes.append(f"nopen_{len(lines)}_{pin}")
        inst = "x" + re.sub(r"[^\w]", "_", name.lstrip("\\"))
        lines.append(f"{inst} {' '.join(nodes)} {cell}")
        count[cell] = count.get(cell, 0) + 1
    rest = inst_re.sub("", body)
    rest = re.sub(r"\b(input|output|inout|wire|assign)\b[^;]*;", "", rest)
    rest = re.sub(r"^\s*\([^;]*\)\s*;", "", rest.strip(), flags=re.S)
    if rest.strip():
        raise SystemExit(f"gates_to_spice: not understood: {rest.strip()[:200]!r}")
    # a port that only an assign reaches (output = another output or constant) needs a cell
    for p in PORTS:
        if find(p) != p:
            raise SystemExit(f"gates_to_spice: port {p} is only an alias of {find(p)}")
    with open(out, "w") as f:
        f.write("* sar_ctrl_gates: sar_ctrl synthesised to sg13g2_stdcell (tools/synth_ctrl.sh)\n")
        f.write(f"* {len(lines)} cells: " + ", ".join(f"{c} {n}" for c, n in sorted(count.items())) + "\n")
        f.write(".subckt sar_ctrl_gates " + " ".join(PORTS) + " vddd vssd\n")
        f.write("\n".join(lines) + "\n.ends sar_ctrl_gates\n")
    print(f"cells = {len(lines)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
