#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# th_core.py: the drawn core of the track-and-hold, ota, cmfb and th_net in one cell
# ----------------------------------------------------------------------------
"""th_core: the drawn core of the track-and-hold (ota, cmfb and th_net in one cell).

Run: $PYTHON_EXE layout/th_core.py (KLayout's Python module and gdstk); writes
build/layout/th_core.gds, build/layout/th_core_pcells.gds and doc/th_core_layout.png.
Devices and nets from the schematics; the floor plan in layout/README.md.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import drawkit as dk  # noqa: E402

SCHEMATICS = ["spice/th_core.spice", "spice/th_net.spice", "spice/ota.spice", "spice/cmfb.spice"]


# ------------------------------------------------------------------------------------------
# the schematic, flattened
# ------------------------------------------------------------------------------------------

@dataclass
class Device:
    path: str      # e.g. Xnet.XSinp.XMs
    model: str
    nets: list     # d g s b | top bottom | a b bulk
    params: dict


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(m[1]) * scale.get(m[2][:1].lower(), 1) if m[2] else float(m[1])


def read_spice(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in (ROOT / path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                current = subckts[words[1]] = (ports, defaults, [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current[2].append(words)
    return subckts


def flatten(subckts, name, netmap, prefix, params, out):
    ports, defaults, body = subckts[name]
    values = {**defaults, **params}
    for words in body:
        inst = words[0]
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes.pop()
        given = {}
        for w in words[1:]:
            if "=" in w:
                k, v = w.split("=", 1)
                given[k] = values.get(v.strip("{}"), v) if v.startswith("{") else v
        nets = [netmap.get(n, f"{prefix}{n}") for n in nodes]
        path = f"{prefix}{inst}"
        if model in subckts:
            sub_ports = subckts[model][0]
            flatten(subckts, model, dict(zip(sub_ports, nets)), path + ".", given, out)
        else:
            out.append(Device(path, model, nets, given))
    return out


def devices():
    subckts = read_spice(SCHEMATICS)
    ports = subckts["th_core"][0]
    return ports, {d.path: d for d in flatten(subckts, "th_core", {p: p for p in ports}, "", {}, [])}


# ------------------------------------------------------------------------------------------
# mirror pairs: half p (left) and half n (right)
# ------------------------------------------------------------------------------------------

PAIRS_OTA = [("XM2", "XM1"), ("XMf2", "XMf1"), ("XMc2", "XMc1"), ("XMn2", "XMn1"),
             ("XMl2", "XMl1"), ("XMpc2", "XMpc1")]
PAIRS_CMFB = [("XCcp", "XCcn"), ("XCsp", "XCsn")] + [
    (f"X{t}{a}", f"X{t}{b}") for t in "NP" for a, b in ((1, 3), (2, 4), (5, 7), (6, 8), (9, 11), (10, 12), (14, 15))]


def twin_path(path):
    """The mirror device of a device of half p."""
    parts = path.split(".")
    if parts[0] == "Xnet":
        if parts[1].endswith("p"):
            return ".".join([parts[0], parts[1][:-1] + "n", *parts[2:]])
        if parts[1].endswith("n"):
            return ".".join([parts[0], parts[1][:-1] + "p", *parts[2:]])
    for table, top in ((PAIRS_OTA, "Xota"), (PAIRS_CMFB, "Xcm")):
        if parts[0] == top:
            for a, b in table:
                if parts[1] == a:
                    return f"{top}.{b}"
                if parts[1] == b:
                    return f"{top}.{a}"
    return path


def net_partners(devs):
    partner = {}
    for path, dev in devs.items():
        twin = devs[twin_path(path)]
        for a, b in zip(dev.nets, twin.nets):
            if partner.setdefault(a, b) != b:
                raise RuntimeError(f"{a} mirrors both {partner[a]} and {b}")
    return partner


# ------------------------------------------------------------------------------------------
# the floor plan
# ------------------------------------------------------------------------------------------

BSW = ["XMcb", "XMpg1", "XMpg2", "XMin", "XMgc", "XMgd"]   # a bootstrap switch's small NMOS
SWITCHES = ["XSinp", "XSoutp", "XSfop", "XSfip"]          # the bootstrapped switches of half p
T = "ptap"   # a substrate tie in an NMOS row
N = "ntap"   # a well tie in a PMOS row (it takes the well of the next PMOS)

# single devices placed as each other's mirror image in a common-centroid row
PLACE_TWINS = {"Xota.XMpb1": "Xota.XMpb2", "Xota.XMpb2": "Xota.XMpb1",
               "Xota.XMnb": "Xota.XMnbp", "Xota.XMnbp": "Xota.XMnb"}


def centroid(left, centre=()):
    """Symmetric about x = 0 with the same devices on both sides, so that the pieces of each
    device share one centroid."""
    return [*left, *centre, *(PLACE_TWINS.get(n, n) for n in reversed(left))]


def pairs(left, centre=()):
    """Symmetric about x = 0 with each p device facing its n twin."""
    return [*left, *centre, *(twin_path(n) for n in reversed(left))]


def plan():
    """Rows from the bottom: (left list from the outer edge in, middle list across x = 0, stubs
    up, right list or None for the left list's mirror twins). A device named n times is drawn in
    n equal pieces (its fingers shared out)."""
    bsw = [[T] + [f"Xnet.{s}.{m}" for m in BSW] for s in SWITCHES]
    net = [f"Xnet.{d}" for d in ("XMhp", "XMsp", "XMep", "XM3xp", "XM3cp", "XMfxp", "XMfcp", "XMrxp", "XMrep")]
    bsw_p = [d for s in SWITCHES for d in (N, f"Xnet.{s}.XMch", f"Xnet.{s}.XMsw")]   # wells on ct
    # Ch and Ce, each with a dummy plate at its outer edge
    big = ["dummy:4:36.5", "Xnet.XChp", "Xnet.XCep", "dummy:4:36.5"]
    # short NMOS: network switches and two bootstrap circuits; the CMFB's switches
    nmos_short = bsw[0] + bsw[1] + [T] + net[:5] + [T] + net[5:] + [T]
    cmfb_n = pairs([T, "Xcm.XN14", "Xcm.XN1", "Xcm.XN2", "Xcm.XN5", T, "Xcm.XN6", "Xcm.XN9", "Xcm.XN10"],
                   [T, "Xcm.XN13", T])
    # tall NMOS (L = 2 um): the OTA's sinks (Mf fixed, Mc CM-controlled), cascodes and bias
    # diodes, common-centroid; the other two bootstrap circuits and the four signal switches
    nmos_tall = bsw[2] + bsw[3] + [T] + [f"Xnet.{s}.XMs" for s in SWITCHES] + [T]
    sinks = centroid([T, "Xota.XMf2", "Xota.XMc1", "Xota.XMf1", "Xota.XMc2", T,
                      "Xota.XMn2", "Xota.XMn1", "Xota.XMnb"], [T, "Xota.XMnbc", T])
    # short PMOS: bootstrap PMOS (Mch, Msw in a well on ct each; Mpgu on vdda); the CMFB's
    pmos_short = bsw_p + [N] + [f"Xnet.{s}.XMpgu" for s in SWITCHES]
    cmfb_p = pairs([N, "Xcm.XP14", "Xcm.XP1", "Xcm.XP2", "Xcm.XP5", N, "Xcm.XP6", "Xcm.XP9", "Xcm.XP10"],
                   [N, "Xcm.XP13", N])
    # PMOS, L = 0.5 um: the bootstrap capacitors at the sides; the OTA's cascode loads, tail,
    # loads and bias diodes, one mirror array, common-centroid
    cb = [f"Xnet.{s}.XCb" for s in SWITCHES]
    mirror = centroid([N, "Xota.XMpc2", "Xota.XMpc1", "Xota.XMpc2", "Xota.XMpc1", "Xota.XMpbc", N,
                       "Xota.XMt", "Xota.XMl1", "Xota.XMt", "Xota.XMl2", "Xota.XMt", "Xota.XMpb1", "Xota.XMt"],
                      ["Xota.XMpb"])
    # the input pair ABBA BAAB (A = M2 on vxp, B = M1 on vxn), the bias resistors beside it
    pair = [N, "Xota.XM2", "Xota.XM1", "Xota.XM1", "Xota.XM2", N, "Xota.XM1", "Xota.XM2", "Xota.XM2", "Xota.XM1", N]
    # C3 and Cf with dummy plates; the CMFB's Cc and Cs; stubs down into the channel below
    small = ["dummy:4:18.3", "Xnet.XC3p", "Xnet.XCfp", "dummy:4:18.3"]
    cmfb_caps = ["Xcm.XCcp", "Xcm.XCsp", "Xcm.XCsn", "Xcm.XCcn"]
    return [
        (big, [], True, None),
        (nmos_short, cmfb_n, True, None),
        (nmos_tall, sinks, True, None),
        (pmos_short, cmfb_p, True, None),
        (cb, mirror, True, None),
        (["Xota.XRnc"], pair, True, ["Xota.XRpc"]),
        (small, cmfb_caps, False, None),
    ]


SENSITIVE = ["vxp_net", "vxn_net", "vxp_g", "vxn_g", "cmfb_cap", "cmfb_g",
             "Xnet.hbp", "Xnet.hbn", "Xnet.ebp", "Xnet.ebn"]
WIDE = {"vdda": 3, "vssa": 3}


def fmt(v):
    """A size in um as the PCells take it: '2u', '0.13u', '6.67u'."""
    return f"{round(v * 1e6, 4):g}u"


def build(out_gds, png=None):
    ports, devs = devices()
    partner = net_partners(devs)
    rows = plan()

    # units: how many drawn pieces each device is split into
    count = {}
    for left, middle, _, right in rows:
        for name in left:
            if name in devs:
                count[name] = count.get(name, 0) + 1
                if right is None:
                    tw = twin_path(name)
                    count[tw] = count.get(tw, 0) + 1
        for name in middle + (right or []):
            if name in devs:
                count[name] = count.get(name, 0) + 1
    missing = sorted(set(devs) - set(count))
    if missing:
        raise RuntimeError(f"devices not placed: {missing}")

    variants, wrappers = {}, {}

    def unit_key(path):
        d = devs[path]
        k = count[path]
        if d.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l = number(d.params["w"]), number(d.params["l"])
            ng = int(d.params.get("ng", "1"))
            if ng % k:
                raise RuntimeError(f"{path}: {ng} fingers in {k} pieces")
            kind = "nmos" if "nmos" in d.model else "pmos"
            name = f"{kind}_w{fmt(w / k)}_l{fmt(l)}_ng{ng // k}".replace(".", "p")
            variants[name] = (kind, {"w": fmt(w / k), "l": fmt(l), "ng": str(ng // k)})
            return name, kind
        if d.model == "cap_cmim":
            w, l = number(d.params["w"]), number(d.params["l"])
            name = f"cmim_{fmt(w)}_{fmt(l)}".replace(".", "p")
            variants[name] = ("cmim", {"w": fmt(w), "l": fmt(l)})
            return name, "cap"
        if d.model == "rppd":
            w, l = number(d.params["w"]), number(d.params["l"])
            name = f"rppd_{fmt(w)}_{fmt(l)}".replace(".", "p")
            variants[name] = ("rppd", {"w": fmt(w), "l": fmt(l)})
            return name, "res"
        raise RuntimeError(f"{path}: no drawing for {d.model}")

    # first pass: every PCell variant the plan needs
    def spec_of(name):
        if name == T:
            variants["ptap_1"] = ("ptap1", {"w": "0.78u", "l": "1.5u"})
            return "ptap_1", "ptap"
        if name == N:
            variants["ntap_1"] = ("ntap1", {"w": "1u", "l": "1.5u"})
            return "ntap_1", "ntap"
        if name.startswith("dummy:"):
            _, w, l = name.split(":")
            key = f"cmim_{w}u_{l}u".replace(".", "p")
            variants[key] = ("cmim", {"w": f"{w}u", "l": f"{l}u"})
            return key, "cap"
        if name not in devs:
            raise RuntimeError(f"the plan names {name}, which is no device of th_core")
        return unit_key(name)

    for left, middle, _, right in rows:
        for name in left + middle + (right or []):
            spec_of(name)
            if name in devs and right is None:
                unit_key(twin_path(name))
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    pcell_gds = out_gds.parent / "th_core_pcells.gds"
    dk.make_pcells(variants, pcell_gds)
    lib = gdstk.read_gds(str(pcell_gds))
    cells = {c.name: c for c in lib.cells}

    def wrapper(key, kind):
        if key not in wrappers:
            pc = cells[key]
            if kind in ("nmos", "pmos"):
                wrappers[key] = dk.mos(pc, key + "_w", kind)
            elif kind in ("ptap", "ntap"):
                wrappers[key] = dk.tap(pc, key + "_w", kind)
            elif kind == "cap":
                p = variants[key][1]
                wrappers[key] = dk.cap(pc, key + "_w", number(p["w"]) * 1e6, number(p["l"]) * 1e6)
            elif kind == "res":
                wrappers[key] = dk.res(pc, key + "_w")
        return wrappers[key]

    terms = {"sg13_lv_nmos": ["d", "g", "s"], "sg13_lv_pmos": ["d", "g", "s"],
             "cap_cmim": ["top", "bot"], "rppd": ["a", "b"]}

    def item(name, following):
        key, kind = spec_of(name)
        wrap = wrapper(key, kind)
        if name in devs:
            d = devs[name]
            nets = dict(zip(terms[d.model], d.nets))
            well = d.nets[3] if kind == "pmos" else ""
            if kind in ("nmos", "pmos") and nets["d"] in SENSITIVE and nets["s"] not in SENSITIVE:
                nets["d"], nets["s"] = nets["s"], nets["d"]   # the sensitive stub is the one far from the gate's
            return dk.Item(name, wrap, nets, well, sens=any(n in SENSITIVE for n in nets.values()))
        if kind == "ptap":
            return dk.Item(name, wrap, {"t": "vssa"})
        if kind == "ntap":   # the well of the next pmos
            nxt = next((devs[f].nets[3] for f in following if f in devs and devs[f].model == "sg13_lv_pmos"), "vdda")
            return dk.Item(name, wrap, {"t": nxt}, nxt)
        return dk.Item(name, wrap, {"top": "vssa", "bot": "vssa"})   # dummy plate, both plates on vssa

    def twin_item(it):
        if it.name in devs:
            return item(twin_path(it.name), [])
        return dk.Item(it.name, it.wrap, dict((k, partner.get(v, v)) for k, v in it.nets.items()), partner.get(it.well, it.well))

    floor = dk.Floor("th_core", partner, SENSITIVE, WIDE, ports)
    for left, middle, up, right in rows:
        row = dk.Row([item(n, left[i + 1:]) for i, n in enumerate(left)],
                     [item(n, middle[i + 1:]) for i, n in enumerate(middle)], up, 0.0,
                     None if right is None else [item(n, right[i + 1:]) for i, n in enumerate(right)])
        floor.place(row, twin_item)
    # ports that no device uses (th_net keeps them for its port list): a labelled track piece each
    used = {n for d in devs.values() for n in d.nets}
    for k, net in enumerate(p for p in ports if p not in used):
        floor.extra.append((net, 1, -4.5 + 3.0 * k))
    top = floor.build()

    out = gdstk.Library("th_core", unit=1e-6, precision=1e-9)
    out.add(top, *top.dependencies(True))
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(out_gds))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {out_gds.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um = {(x1 - x0) * (y1 - y0):.0f} um2, "
          f"{sum(len(r.placed) for r in floor.rows)} placed items")
    if png:
        picture(out_gds, png)


def picture(gds, png):
    import os
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")   # the PCells' own texts clutter the picture
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), 1400, 1100, 0, 0, 0, db.DBox(), False)
    print(f"wrote {Path(png).resolve().relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build/layout/th_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/th_core_layout.png"), help="the picture ('' for none)")
    args = parser.parse_args()
    build(Path(args.gds).resolve(), args.png)


if __name__ == "__main__":
    main()
