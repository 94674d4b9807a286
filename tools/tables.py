#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tables.py: DC characterisation of the kit's sg13_lv devices at every corner
# ----------------------------------------------------------------------------
"""make tables: DC characterisation of the kit's sg13_lv devices at every corner of the locked limits.

Writes into build/tables/ (generated files, made by this script):
  CORNER_nmos.csv, CORNER_pmos.csv  L, vgs, id_per_w (A/m), gm_id (1/V), gm_gds, ft_hz  at |vds| = vdd/2, vbs = 0
  CORNER_ron.csv                    vs, ron_nmos, ron_pmos, ron_tg (ohm) of W/L = 1u/0.13u switches, gates at the rails
  CORNER_inv.csv                    tpd_ns of an inverter (1u/0.13u, 2u/0.13u) into 10 fF
  summary.txt                       the entries the schematics' size comments cite

Size comments cite an entry as e.g. "tables: nmos L=0.5u gm/ID=15 (typ)" or "tables: ron nmos 0.55 V (slow_cold)".
The corners are read from signoff/aub_predictive_sar.limits.toml.
Any ngspice failure or missing output stops the script with a non-zero exit.
"""

import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
LENGTHS = ["0.13u", "0.2u", "0.3u", "0.5u", "1u"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def corners():
    limits = tomllib.loads((ROOT / "signoff/aub_predictive_sar.limits.toml").read_text())
    return limits["corner"]


def header(corner):
    lib = MODELS / "models"
    proc = corner["process"]
    res = corner.get("res", "typ")
    return "\n".join([
        f".lib {lib}/cornerMOSlv.lib mos_{proc}",
        f".lib {lib}/cornerRES.lib res_{res}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        ".option reltol=1e-4",
    ])


def spiceinit():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted((MODELS / "osdi").glob("*.osdi"))]
    (OUT / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(name, deck):
    path = OUT / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(OUT)}, timeout=600)
    log = done.stdout + done.stderr
    (OUT / f"{name}.log").write_text(log)
    if done.returncode != 0 or "rror" in log.replace("error(s)", ""):
        sys.exit(f"tables: ngspice failed on {path}; see {path.with_suffix('.log')}")
    return log


def read_columns(path, count):
    """ngspice wrdata: pairs of (x, y) columns; returns the rows as lists of floats."""
    rows = []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            sys.exit(f"tables: {path} has a row of {len(words)} columns, not {2 * count}")
        rows.append([float(words[0])] + [float(w) for w in words[1::2]])
    if not rows:
        sys.exit(f"tables: {path} is empty")
    return rows


def device_table(corner, kind):
    vdd = corner["vdd"]
    sign = 1 if kind == "nmos" else -1
    dev = f"n.xm1.nsg13_lv_{kind}"
    table = []
    for length in LENGTHS:
        name = f"{corner['name']}_{kind}_{length}"
        deck = f"""* {kind} L={length} at {corner['name']}
{header(corner)}
vd d 0 {sign * vdd / 2}
vg g 0 0
xm1 d g 0 0 sg13_lv_{kind} w=1u l={length} ng=1
.control
save @{dev}[ids] @{dev}[gm] @{dev}[gds] @{dev}[fug]
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata {name}.dat abs(@{dev}[ids]) @{dev}[gm] @{dev}[gds] @{dev}[fug]
.endc"""
        ngspice(name, deck)
        for vg, ids, gm, gds, fug in read_columns(OUT / f"{name}.dat", 4):
            if ids <= 0:
                continue
            table.append({"L": length, "vgs": round(abs(vg), 4), "id_per_w": ids / 1e-6, "gm_id": gm / ids,
                          "gm_gds": gm / gds if gds > 0 else math.inf, "ft_hz": fug})
    write(f"{corner['name']}_{kind}.csv", table)
    return table


def ron_table(corner):
    vdd = corner["vdd"]
    name = f"{corner['name']}_ron"
    deck = f"""* switch on-resistance at {corner['name']}
{header(corner)}
vs s 0 0
vdn dn s 0.01
vdp dp s 0.01
vdt dt s 0.01
xn dn vh s 0 sg13_lv_nmos w=1u l=0.13u
xp dp 0 s vh sg13_lv_pmos w=1u l=0.13u
xtn dt vh s 0 sg13_lv_nmos w=1u l=0.13u
xtp dt 0 s vh sg13_lv_pmos w=1u l=0.13u
vh vh 0 {vdd}
.control
dc vs 0 {vdd - 0.01} 0.01
wrdata {name}.dat 0.01/abs(i(vdn)) 0.01/abs(i(vdp)) 0.01/abs(i(vdt))
.endc"""
    ngspice(name, deck)
    table = [{"vs": round(vs, 3), "ron_nmos": rn, "ron_pmos": rp, "ron_tg": rt}
             for vs, rn, rp, rt in read_columns(OUT / f"{name}.dat", 3)]
    write(f"{name}.csv", table)
    return table


def inverter_table(corner):
    name = f"{corner['name']}_inv"
    deck = f"""* inverter delay at {corner['name']}
{header(corner)}
vdd vdd 0 {{vdd}}
vin a 0 pulse(0 {{vdd}} 1n 50p 50p 5n 10n)
xn y a 0 0 sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
c1 y 0 10f
.tran 1p 25n
.meas tran tphl trig v(a) val={{vdd/2}} rise=2 targ v(y) val={{vdd/2}} fall=2
.meas tran tplh trig v(a) val={{vdd/2}} fall=2 targ v(y) val={{vdd/2}} rise=2"""
    log = ngspice(name, deck)
    found = {}
    for line in log.split("\n"):
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] in ("tphl", "tplh") and words[1] == "=":
            found[words[0]] = float(words[2])
    if set(found) != {"tphl", "tplh"}:
        sys.exit(f"tables: inverter delay not measured at {corner['name']}")
    table = [{"tphl_ns": found["tphl"] * 1e9, "tplh_ns": found["tplh"] * 1e9,
              "tpd_ns": (found["tphl"] + found["tplh"]) * 0.5e9}]
    write(f"{name}.csv", table)
    return table[0]


def write(name, rows):
    with open(OUT / name, "w", newline="") as handle:
        out = csv.DictWriter(handle, fieldnames=list(rows[0]))
        out.writeheader()
        out.writerows(rows)


def nearest(rows, key, value):
    return min(rows, key=lambda row: abs(row[key] - value))


def main():
    spiceinit()
    lines = ["# generated by tools/tables.py (make tables); device W = 1 um, |vds| = vdd/2"]
    for corner in corners():
        lines.append(f"\n## {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)")
        for kind in ("nmos", "pmos"):
            table = device_table(corner, kind)
            for length in LENGTHS:
                rows = [row for row in table if row["L"] == length]
                for target in (10, 15, 20):
                    row = nearest(rows, "gm_id", target)
                    lines.append(f"{kind} L={length} gm/ID={target}: vgs={row['vgs']:.3f} V, ID/W={row['id_per_w']:.3g} A/m, "
                                 f"gm/gds={row['gm_gds']:.1f}, fT={row['ft_hz'] / 1e9:.2f} GHz")
        ron = ron_table(corner)
        for vs in (0.3, 0.55, 0.8):
            row = nearest(ron, "vs", vs)
            lines.append(f"ron (1u/0.13u) at {vs} V: nmos {row['ron_nmos']:.4g}, pmos {row['ron_pmos']:.4g}, tg {row['ron_tg']:.4g} ohm")
        inv = inverter_table(corner)
        lines.append(f"inverter 1u/2u into 10 fF: tpd {inv['tpd_ns']:.4f} ns")
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print((OUT / "summary.txt").read_text())


if __name__ == "__main__":
    main()
