#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability.py: OTA loop margins of the track-and-hold core th_core, schematic or extracted
# ----------------------------------------------------------------------------
"""stability: OTA loop margins on th_core itself, schematic or extracted.

A command bench: loop gain in track and hold, differential and common mode (Tian's method), with
a charge-step cross-check of the hold margin; the islands that only capacitors reach get DC-only
paths, 1 Mohm at the operating point and 1 Tohm in ac (Design failures, "Stability operating
point set by leakage").
Usage: python3 benches/stability.py [--ideal-bias] (vcmi, vbcm and ib_ota ideal, as th_core_hold).
"""
import math
import os
import re
import sys

import numpy as np

T = 71.4286e-9          # clock period
R = 0.3e-6              # reset
T_TRACK = R + 10 * T - 1e-9    # end of track, before phi1e falls
T_STEP = R + 12 * T            # mid-hold: bootstrap read 1 ns before, charge step at
T_END = R + 13.5 * T - 1e-9    # held value read here (before the DAC's top plates open)
Q_STEP = 10e-15         # charge a side
TP_STEP = 0.2e-9        # pulse width
RDC = "1e6 ac=1e12"     # DC-only paths: 1 Mohm at the operating point, 1 Tohm in ac
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
COPIES = ("dv", "di", "cv", "ci")


sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from aub_sar.benchkit import COMPLEMENTS, Bench  # noqa: E402

_bench = Bench("stability")
fail = _bench.fail
env = _bench.env


# ---------------------------------------------------------------- netlist: parse and flatten
def logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                fail("netlist: continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    subs = {}
    cur = None
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            ports, params = [], {}
            for t in tok[2:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = v
                else:
                    ports.append(t.lower())
            cur = {"name": tok[1].lower(), "ports": ports, "params": params, "body": []}
        elif key == ".ends":
            if cur is None:
                fail("netlist: .ends without .subckt")
            subs[cur["name"]] = cur
            cur = None
        elif cur is not None:
            cur["body"].append(line)
        elif key != ".end":
            fail(f"netlist: line outside a subckt not understood: '{line}'")
    if cur is not None:
        fail(f"netlist: subckt {cur['name']} not closed")
    return subs


def split_instance(tok):
    """X line -> (nodes, model, params): the model is the last token without '='."""
    idx = max(i for i, t in enumerate(tok) if "=" not in t)
    if idx < 1:
        fail(f"netlist: cannot read instance '{' '.join(tok)}'")
    return [t.lower() for t in tok[1:idx]], tok[idx].lower(), tok[idx + 1:]


NODES_OF = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3}


def subst_params(line, params):
    def repl(m):
        expr = m.group(1)
        for k, v in params.items():
            expr = re.sub(r"\b" + re.escape(k) + r"\b", f"({v})", expr, flags=re.I)
        return "{" + expr + "}"
    return re.sub(r"\{([^}]*)\}", repl, line)


def flatten(subs, name, prefix, nodemap, params, out):
    """Append the primitive lines of subckt name, its nets renamed by nodemap or prefix."""
    sub = subs[name]

    def net(n):
        n = n.lower()
        if n in ("0", "gnd"):
            return "0"
        if n in nodemap:
            return nodemap[n]
        return prefix + n

    for line in sub["body"]:
        line = subst_params(line, params)
        tok = line.split()
        letter = tok[0][0].lower()
        if letter == ".":
            fail(f"netlist: control line inside {name}: '{line}'")
        if letter == "x":
            nodes, model, rest = split_instance(tok)
            if model in subs:
                child = subs[model]
                if len(child["ports"]) != len(nodes):
                    fail(f"netlist: {tok[0]} has {len(nodes)} nodes, {model} {len(child['ports'])} ports")
                cparams = dict(child["params"])
                for t in rest:
                    k, v = t.split("=", 1)
                    cparams[k.lower()] = v
                cmap = {p: net(n) for p, n in zip(child["ports"], nodes)}
                flatten(subs, model, prefix + tok[0].lower() + "_", cmap, cparams, out)
            else:
                out.append({"name": tok[0] + ("_" + prefix.rstrip("_") if prefix else ""),
                            "nodes": [net(n) for n in nodes], "model": model, "rest": rest})
        elif letter in NODES_OF:
            k = NODES_OF[letter]
            out.append({"name": tok[0] + ("_" + prefix.rstrip("_") if prefix else ""),
                        "nodes": [net(n) for n in tok[1:1 + k]], "model": None,
                        "rest": tok[1 + k:]})
        else:
            fail(f"netlist: element '{tok[0]}' of {name} not understood")


def device_line(d):
    parts = [d["name"]] + d["nodes"] + ([d["model"]] if d["model"] else []) + d["rest"]
    return " ".join(parts)


def load_core():
    """th_core flattened: (subckts, ports, devices, where the netlist came from)."""
    text = open(env("SIGNOFF_NETLIST")).read()
    subs = parse_subckts(text)
    source = "extracted or listed th_core"
    if "th_core" not in subs:
        for need in ("ota", "cmfb", "th_net"):
            if need not in subs:
                fail(f"the cell list holds neither th_core nor {need}")
        subs.update(parse_subckts(open("spice/th_core.spice").read()))
        source = "schematic (spice/th_core.spice over the listed cells)"
    devs = []
    flatten(subs, "th_core", "", {p: p for p in subs["th_core"]["ports"]}, {}, devs)
    return subs, subs["th_core"]["ports"], devs, source


def bootstrap_caps(devs):
    """Indices of th_net_bsw's Cb: cap_cmim from NAME_ct to NAME_cb; one per switch."""
    found = {}
    for i, d in enumerate(devs):
        if d["model"] != "cap_cmim":
            continue
        a, b = d["nodes"][:2]
        for top, bot in ((a, b), (b, a)):
            if top.endswith("_ct") and bot == top[:-3] + "_cb":
                found.setdefault(top[:-3], []).append(i)
    return found


def core_subckt(name, ports, devs, caps, vboot, paths):
    """The flat core as subckt name; caps -> DC sources at vboot (None: kept); paths appended."""
    skip = set()
    lines = [f".subckt {name} " + " ".join(ports)]
    if vboot is not None:
        for sw, idx in sorted(caps.items()):
            lines.append(f"vboot_{sw} {sw}_ct {sw}_cb dc {vboot[sw]:.6f}")
            skip.update(idx)
    for i, d in enumerate(devs):
        if i not in skip:
            lines.append(device_line(d))
    lines += paths
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- ngspice
def run_deck(workdir, name, text, allow_tran_op=False, timeout=1800):
    log = _bench.ngspice(workdir, name, text, timeout)
    # The transient starts with every switch of the loops open (reset, phi2 low): the Ch and Cf
    # plates behind bootstrapped switches (ap, cfa) float at DC, and the DC operating point may
    # fail; it is accepted there only when ngspice's transient operating point then succeeds.
    # The ac decks must converge by the DC operating point itself.
    tran_op_ok = allow_tran_op and "transient op finished successfully" in log.lower()
    for line in log.splitlines():
        l = line.lower()
        if tran_op_ok and "stepping failed" in l:
            continue
        if ("error" in l or "timestep too small" in l or "failed" in l or "abort" in l
                or "singular" in l or "no convergence" in l):
            fail(f"{name}: ngspice reported '{line.strip()}'; see {name}.log")
    return log


def figures(log, deck, names):
    vals = {}
    for n in names:
        m = re.findall(r"^\s*" + re.escape(n) + r"\s*=\s*" + NUM + r"\s*$", log, re.M)
        if not m:
            fail(f"{deck}: measure {n} missing")
        v = float(m[-1])
        if not math.isfinite(v):
            fail(f"{deck}: measure {n} is not finite")
        vals[n] = v
    return vals


def bias_lines(k, ideal):
    """Bias of one copy k: nets vcmi_k, vbcm_k, ib_k."""
    if ideal:
        return [f"vcmi_{k} vcmi_{k} 0 0.30",
                f"iib_{k} ib_{k} 0 10u",
                f"ibcm_{k} vdda vbcm_{k} 2.5u",
                f"xmbcm_{k} vbcm_{k} vbcm_{k} 0 0 sg13_lv_nmos w=4.45u l=2u ng=1"]
    return [f"iin_{k} 0 ibias_{k} 10u",
            f"vpre_{k} ib_pre_{k} vdda 0",
            f"xb_{k} ibias_{k} vcm ib_{k} ib_pre_{k} vcmi_{k} vcmt_{k} vbcm_{k} vdda 0 bias"]


PORTS_NEEDED = ("vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db "
                "phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb "
                "vxp_net vxp_g vxn_net vxn_g cmfb_cap cmfb_g vdda vssa").split()


def instance(name, k, ports, conn):
    return f"{name} " + " ".join(conn[p] for p in ports) + " th_core_" + k


# ---------------------------------------------------------------- transient
def tran_deck(header, core, ports, caps, ideal, bias_cells):
    conn = {p: p for p in ports}
    conn.update({"vcmi": "vcmi_t", "vbcm": "vbcm_t", "ib_ota": "ib_t", "vssa": "0",
                 "vxp_net": "vxp", "vxp_g": "vxp", "vxn_net": "vxn", "vxn_g": "vxn",
                 "cmfb_cap": "cmfb", "cmfb_g": "cmfb"})
    saves = ["v(thp)", "v(thn)"]
    meas = []
    for i, sw in enumerate(sorted(caps)):
        ct, cb = f"v(xcore.{sw}_ct)", f"v(xcore.{sw}_cb)"
        saves += [ct, cb]
        meas.append(f"let vb{i} = {ct}-{cb}")
        meas.append(f"meas tran vbt_{sw} find vb{i} at={T_TRACK:.6e}")
        meas.append(f"meas tran vbh_{sw} find vb{i} at={T_STEP - 1e-9:.6e}")
    ip = Q_STEP / TP_STEP
    return f"""* stability: th_core transient, one frame after reset (bootstrap levels, charge step)
.include {header}
{bias_cells}
{core}
.param T={T} R={R} tr=0.1n
vdd vdda 0 {{vdd}}
vcm vcm 0 0.55
{chr(10).join(bias_lines('t', ideal))}
* input: zero differential at vcm through 50 ohm per side
vsrc src 0 0.55
rsp src vinp 50
rsn src vinn 50
* phases (th_core_hold's frame); phi2 rises 1 ns after the start, so that no bootstrapped
* switch is on at the operating point (their Cb nodes then have DC paths)
vphi1e phi1e 0 pwl(0 0 {{R+1.5n}} 0 {{R+1.5n+tr}} {{vdd}} {{R+10*T-0.1n}} {{vdd}} {{R+10*T}} 0)
vphi1d phi1d 0 pwl(0 0 {{R+1.5n}} 0 {{R+1.5n+tr}} {{vdd}} {{R+10*T+0.6n}} {{vdd}} {{R+10*T+0.7n}} 0)
vphi1  phi1  0 pwl(0 0 {{R+1.5n}} 0 {{R+1.5n+tr}} {{vdd}} {{R+10*T+0.9n}} {{vdd}} {{R+10*T+1n}} 0)
vphise phise 0 pwl(0 0 {{R+1.5n}} 0 {{R+1.5n+tr}} {{vdd}} {{R+11*T-0.1n}} {{vdd}} {{R+11*T}} 0)
vphis  phis  0 pwl(0 0 {{R+10*T+2.5n}} 0 {{R+10*T+2.5n+tr}} {{vdd}} {{R+11*T+0.9n}} {{vdd}} {{R+11*T+1n}} 0)
vphi2  phi2  0 pwl(0 0 1n 0 {{1n+tr}} {{vdd}} {{R}} {{vdd}} {{R+tr}} 0 {{R+11*T+2.4n}} 0 {{R+11*T+2.5n}} {{vdd}})
vinit  init  0 pwl(0 {{vdd}} {{R}} {{vdd}} {{R+tr}} 0)
vc1r c1r 0 pulse(0 {{vdd}} {{R+1.5n}} {{tr}} {{tr}} {{T/2-2.1n}} {{T}})
vc2r c2r 0 pulse(0 {{vdd}} {{R+T/2+0.5n}} {{tr}} {{tr}} {{T/2-1.1n}} {{T}})
vtrk trk 0 pwl(0 0 {{R}} 0 {{R+tr}} 1 {{R+10*T-0.2n}} 1 {{R+10*T-0.1n}} 0)
bc1 c1 0 v = v(c1r)*v(trk)
bc2 c2 0 v = v(c2r)*v(trk)
{COMPLEMENTS}
{instance('xcore', 'tran', ports, conn)}
cdp thp 0 0.8p
cdn thn 0 0.8p
* charge step in mid-hold: {Q_STEP*1e15:.0f} fC into vxp, out of vxn
iqp 0 vxp pulse(0 {ip:.6e} {T_STEP:.6e} 20p 20p {TP_STEP - 20e-12:.6e} 1)
iqn vxn 0 pulse(0 {ip:.6e} {T_STEP:.6e} 20p 20p {TP_STEP - 20e-12:.6e} 1)
.nodeset {'' if ideal else 'v(ibias_t)=0.6 '}v(thp)=0.55 v(thn)=0.55
.option itl1=500
.save {' '.join(saves)}
.control
tran 0.05n {T_END:.6e}
{chr(10).join(meas)}
let vd = v(thp)-v(thn)
let vc = (v(thp)+v(thn))/2
wrdata step.txt vd vc
.endc
.end
"""


def step_estimate(workdir):
    path = os.path.join(workdir, "step.txt")
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        fail(f"step.txt unreadable: {e}")
    if a.ndim != 2 or a.shape[1] < 4:
        fail("step.txt: unexpected columns")
    t, vd = a[:, 0], a[:, 1]
    if t[-1] < T_END - 2e-9:
        fail("tran: the run ended early")
    tg = np.arange(T_STEP - 5e-9, T_END, 10e-12)
    vg = np.interp(tg, t, vd)
    v0 = vg[tg < T_STEP - 0.5e-9].mean()
    vf = vg[tg > T_END - 5e-9].mean()
    d = vf - v0
    if abs(d) < 2e-3:
        fail(f"charge step: output moved only {d*1e3:.2f} mV")
    after = (vg - v0) / d
    after = after[tg >= T_STEP]
    mp = max(after.max() - 1.0, 0.0)
    # settled within 1 % of the step: last time outside the band
    out = np.nonzero(np.abs(after - 1.0) > 0.01)[0]
    t_set = (out[-1] + 1) * 10e-12 if len(out) else 0.0
    if mp > 1e-4:
        lnm = math.log(mp)
        zeta = -lnm / math.sqrt(math.pi ** 2 + lnm ** 2)
    else:
        zeta = 1.0   # no overshoot: the estimate is a lower bound
    pm = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    return d, mp, zeta, pm, t_set


# ---------------------------------------------------------------- ac
def ac_deck(header, cfg, core, ports, ideal, bias_cells):
    on = {"track": ("phi1", "phi1e", "phi1d", "phise"), "hold": ("phi2",)}[cfg]
    lines = [f"* stability: th_core loop gain, {cfg} configuration (4 injection copies)",
             f".include {header}", bias_cells, core,
             "vdd vdda 0 {vdd}", "vcm vcm 0 0.55", "vin vin 0 0.55"]
    for ph in ("phi1", "phi1e", "phi1d", "phis", "phise", "phi2", "c1", "c2", "init"):
        hi = ph in on
        lines.append(f"v{ph} {ph} 0 {'{vdd}' if hi else '0'}")
        lines.append(f"v{ph}b {ph}b 0 {'0' if hi else '{vdd}'}")
    ns = []
    for k in COPIES:
        lines += bias_lines(k, ideal)
        conn = {p: p for p in ports}
        conn.update({"vinp": "vin", "vinn": "vin", "thp": f"thp_{k}", "thn": f"thn_{k}",
                     "vcmi": f"vcmi_{k}", "vbcm": f"vbcm_{k}", "ib_ota": f"ib_{k}", "vssa": "0",
                     "vxp_net": f"xp_{k}", "vxp_g": f"gp_{k}", "vxn_net": f"xn_{k}",
                     "vxn_g": f"gn_{k}", "cmfb_cap": f"cc_{k}", "cmfb_g": f"cg_{k}"})
        lines.append(instance(f"x{k}", cfg, ports, conn))
        lines.append(f"cdp_{k} thp_{k} 0 0.8p")
        lines.append(f"cdn_{k} thn_{k} 0 0.8p")
        a = {"dv": (0.5, -0.5, 0, 0, 0, 0), "di": (0, 0, 0.5, -0.5, 0, 0),
             "cv": (0, 0, 0, 0, 1, 0), "ci": (0, 0, 0, 0, 0, 1)}[k]
        # probes: + on the gate side, - on the network / capacitor side; currents into the gate side
        lines.append(f"vpp_{k} gp_{k} xp_{k} dc 0 ac {a[0]}")
        lines.append(f"vpn_{k} gn_{k} xn_{k} dc 0 ac {a[1]}")
        lines.append(f"izp_{k} 0 gp_{k} dc 0 ac {a[2]}")
        lines.append(f"izn_{k} 0 gn_{k} dc 0 ac {a[3]}")
        lines.append(f"vpc_{k} cg_{k} cc_{k} dc 0 ac {a[4]}")
        lines.append(f"izc_{k} 0 cg_{k} dc 0 ac {a[5]}")
        ns.append(f"v(thp_{k})=0.55 v(thn_{k})=0.55 v(xp_{k})=0.3 v(xn_{k})=0.3 v(cc_{k})=0.35")
        # the islands behind the DC paths, at the levels the paths give them
        ns.append(f"v(x{k}.xcm_ap)=0.55 v(x{k}.xcm_an)=0.55 v(x{k}.xcm_bp)=0.28 v(x{k}.xcm_bn)=0.28")
        if cfg == "hold":
            ns.append(f"v(x{k}.xnet_hbp)=0.3 v(x{k}.xnet_hbn)=0.3")
        if not ideal:
            ns.append(f"v(ibias_{k})=0.6")
    for n in ns:
        lines.append(".nodeset " + n)
    lines.append(".option itl1=500")
    c = cfg
    ctl = [".control", "op"]
    # the operating point of every copy; without a valid one the bench prints no margin
    for k in COPIES:
        ctl.append(f"let ocm_{k} = (v(thp_{k})+v(thn_{k}))/2")
        ctl.append(f'echo "ocm_{c}_{k}_v = $&ocm_{k}"')
        ctl.append(f"let vx_{k} = v(gp_{k})")
        ctl.append(f'echo "vx_{c}_{k}_v = $&vx_{k}"')
        ctl.append(f"let cm_{k} = v(cc_{k})")
        ctl.append(f'echo "cmfb_{c}_{k}_v = $&cm_{k}"')
        ctl.append(f"let vi_{k} = v(vcmi_{k})")
        ctl.append(f'echo "vcmi_{c}_{k}_v = $&vi_{k}"')
    ctl.append(f"let fvd = v(xdv.xota_f1)")
    ctl.append(f'echo "fold_vds_{c}_v = $&fvd"')
    ctl.append(f"let lsd = v(vdda)-v(xdv.xota_p1)")
    ctl.append(f'echo "load_vsd_{c}_v = $&lsd"')
    ctl.append(f"let tsd = v(vdda)-v(xdv.xota_tail)")
    ctl.append(f'echo "tail_vsd_{c}_v = $&tsd"')
    ctl += ["ac dec 40 1k 3g",
            "let tv = -(v(xp_dv)-v(xn_dv))/(v(gp_dv)-v(gn_dv))",
            "let ipd = -(i(vpp_di)-i(vpn_di))",
            "let ti = -ipd/(1+ipd)",
            "let tt = (tv*ti - 1)/(tv + ti + 2)",
            "let cv = -v(cc_cv)/v(cg_cv)",
            "let ipc = -i(vpc_ci)",
            "let ci = -ipc/(1+ipc)",
            "let ct = (cv*ci - 1)/(cv + ci + 2)",
            "let tdb = db(tt)", "let tph = 180/pi*cph(tt)",
            "let cdb = db(ct)", "let cph = 180/pi*cph(ct)",
            "meas ac t1k find tdb at=1k",
            "meas ac c1k find cdb at=1k",
            "meas ac ugf when tdb=0 fall=1",
            "meas ac ph find tph at=ugf",
            "meas ac cugf when cdb=0 fall=1",
            "meas ac cphv find cph at=cugf",
            "let pm = 180 + ph", "let cpm = 180 + cphv",
            "let ugfm = ugf/1e6", "let cugfm = cugf/1e6",
            f'echo "pm_{c}_deg = $&pm"',
            f'echo "cm_pm_{c}_deg = $&cpm"',
            f'echo "ugf_{c}_mhz = $&ugfm"',
            f'echo "ugf_cm_{c}_mhz = $&cugfm"',
            f'echo "t_1k_{c}_db = $&t1k"',
            f'echo "t_1k_cm_{c}_db = $&c1k"',
            "wrdata loop_" + c + ".txt tdb tph cdb cph",
            ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def paths_for(cfg, ports_set, nets):
    p = [f"bxdp xdp 0 v = v(vcmi)+(v(thp)-v(thn))/2",
         f"bxdn xdn 0 v = v(vcmi)-(v(thp)-v(thn))/2",
         f"rxdp vxp_net xdp {RDC}",
         f"rxdn vxn_net xdn {RDC}",
         f"bcdc cdc 0 v = (v(thp)+v(thn))/2-v(vcm)+v(vbcm)",
         f"rcdc cmfb_cap cdc {RDC}"]
    targets = {"xcm_ap": "vcm", "xcm_an": "vcm", "xcm_bp": "vbcm", "xcm_bn": "vbcm"}
    if cfg == "hold":
        targets.update({"xnet_hbp": "vcmi", "xnet_hbn": "vcmi"})
    for n, to in targets.items():
        if n not in nets:
            fail(f"net {n} not in the flat th_core (its DC path goes on by name)")
        p.append(f"rdc_{n} {n} {to} {RDC}")
    return p


def main():
    ideal = "--ideal-bias" in sys.argv[1:]
    for a in sys.argv[1:]:
        if a != "--ideal-bias":
            fail(f"unknown argument {a}")
    workdir = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    subs, ports, devs, source = load_core()
    if [p for p in PORTS_NEEDED if p not in ports]:
        fail(f"th_core lacks ports {[p for p in PORTS_NEEDED if p not in ports]}")
    bias_cells = ""
    if not ideal:
        if "bias" not in subs:
            fail("the cell list lacks bias (or run with --ideal-bias)")
        bias_cells = open(env("SIGNOFF_NETLIST")).read()
        # only the bias block is needed beside the flat core
        m = re.search(r"^\.subckt\s+bias\b.*?^\.ends\b[^\n]*", bias_cells, re.M | re.S | re.I)
        if not m:
            fail("bias subckt not found in the netlist text")
        bias_cells = m.group(0)
    nets = set(n for d in devs for n in d["nodes"])
    caps = bootstrap_caps(devs)
    if len(caps) != 8:
        fail(f"found {len(caps)} bootstrap capacitors (NAME_ct to NAME_cb), expected th_net's 8")
    paths = {cfg: paths_for(cfg, set(ports), nets) for cfg in ("track", "hold")}
    print(f"# core: {source}; {len(devs)} devices; bootstrap capacitors: {', '.join(sorted(caps))}")
    print(f"# bias: {'ideal levels (--ideal-bias)' if ideal else 'bias block a copy'}")

    # 1. transient
    core = core_subckt("th_core_tran", ports, devs, caps, None, [])
    log = run_deck(workdir, "tran", tran_deck(header, core, ports, caps, ideal, bias_cells),
                   allow_tran_op=True)
    names = [f"vb{x}_{sw}" for sw in sorted(caps) for x in "th"]
    vb = figures(log, "tran", names)
    vboot = {"track": {sw: vb[f"vbt_{sw}"] for sw in caps},
             "hold": {sw: vb[f"vbh_{sw}"] for sw in caps}}
    for cfg, v in vboot.items():
        for sw, x in sorted(v.items()):
            print(f"# vboot {cfg} {sw} = {x:.4f}")
        print(f"vboot_{cfg}_min_v = {min(v.values()):.4f}")
        print(f"vboot_{cfg}_max_v = {max(v.values()):.4f}")
    d, mp, zeta, pm_step, t_set = step_estimate(workdir)

    # 2. ac, one deck a configuration
    out = {}
    for cfg in ("track", "hold"):
        core = core_subckt("th_core_" + cfg, ports, devs, caps, vboot[cfg], paths[cfg])
        log = run_deck(workdir, "ac_" + cfg, ac_deck(header, cfg, core, ports, ideal, bias_cells))
        opn = [f"{q}_{cfg}_{k}_v" for k in COPIES for q in ("ocm", "vx", "cmfb", "vcmi")]
        opn += [f"fold_vds_{cfg}_v", f"load_vsd_{cfg}_v", f"tail_vsd_{cfg}_v"]
        op = figures(log, "ac_" + cfg, opn)
        for k in COPIES:
            if abs(op[f"ocm_{cfg}_{k}_v"] - 0.55) > 0.1:
                fail(f"ac_{cfg}: operating point off, copy {k}: output CM "
                     f"{op[f'ocm_{cfg}_{k}_v']:.3f} V")
        spread = max(op[f"ocm_{cfg}_{k}_v"] for k in COPIES) - min(op[f"ocm_{cfg}_{k}_v"] for k in COPIES)
        if spread > 1e-4:
            fail(f"ac_{cfg}: the four copies' operating points differ ({spread*1e3:.2f} mV)")
        fn = [f"pm_{cfg}_deg", f"cm_pm_{cfg}_deg", f"ugf_{cfg}_mhz", f"ugf_cm_{cfg}_mhz",
              f"t_1k_{cfg}_db", f"t_1k_cm_{cfg}_db"]
        out[cfg] = (op, figures(log, "ac_" + cfg, fn))

    for cfg in ("track", "hold"):
        op, fg = out[cfg]
        print(f"ocm_{cfg}_v = {op[f'ocm_{cfg}_dv_v']:.4f}")
        print(f"cmfb_{cfg}_v = {op[f'cmfb_{cfg}_dv_v']:.4f}")
        print(f"vx_{cfg}_v = {op[f'vx_{cfg}_dv_v']:.4f}")
        print(f"vcmi_{cfg}_v = {op[f'vcmi_{cfg}_dv_v']:.4f}")
    op = out["track"][0]
    for n in ("fold_vds_track_v", "load_vsd_track_v", "tail_vsd_track_v"):
        print(f"{n} = {op[n]:.4f}")
    for cfg in ("track", "hold"):
        for n, v in out[cfg][1].items():
            print(f"{n} = {v:.3f}")
    print(f"step_out_mv = {d*1e3:.3f}")
    print(f"step_overshoot_pct = {mp*100:.3f}")
    print(f"step_settle_1pct_ns = {t_set*1e9:.3f}")
    print(f"pm_hold_step_deg = {pm_step:.2f}")
    if mp <= 1e-4:
        print("# charge step: no overshoot; pm_hold_step_deg (zeta = 1) is a lower bound")


if __name__ == "__main__":
    main()
