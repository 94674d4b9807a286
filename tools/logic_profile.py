#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# logic_profile.py: the chip's logic current on the shared supply, for every supply bench
# ------------------------------------------------------------------------------------------------
# Writes benches/logic_profile.inc (included by benches/macro.inc): a PWL current from vddd to
# vssd, at every clock edge the synthesised controller's recorded charge plus an allowance for
# the chip's other logic
# recorded: build/synth/sar_ctrl.spice at typ, NREC frames of the CODES pattern, outputs unloaded;
# each edge one triangular pulse of base W_PULSE; spans the longest supply bench (F0 + 179 T)
# usage: python3 tools/logic_profile.py [--reuse]   (from the project's root; `make logic_profile`)
#   --reuse: take the recorded run in build/logic_profile when its deck is this one's and it is
#   newer than the netlist (only the allowance or the pulse shape changed)
#   out: benches/logic_profile.inc; the run in build/logic_profile/ (ctrl.sp, ctrl.log, i.txt)
# Exits non-zero when ngspice fails, a file is missing or a frame's decisions are not the pattern's.

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_INC = ROOT / "benches" / "logic_profile.inc"
RUN = ROOT / "build" / "logic_profile"
NETLIST = ROOT / "build" / "synth" / "sar_ctrl.spice"

T = 71.4286e-9           # clock period (14 MHz)
VDD = 1.2
F0_REC = 5               # first frame of the recorded run, cycles (rst_n rises at 2.25 T)
LEAD = 2                 # cycles of the profile before the first frame
NREC = 3                 # recorded frames: the fill frame and two conversions
CODES = [718, 305, 871]  # recorded comparator pattern, one code a frame
NFRAMES = 13             # frames of the profile after F0
W_PULSE = 0.5e-9         # triangle base; the recorded current's rms-equivalent base: the header

# chip's other logic (a motor-control chip, some thousands of gates on the same rail and clock):
# 15 pC at the rising edge, 5 pC at the falling edge, 20 pC a cycle (0.34 mW)
# each frame scales both by a factor uniform in [0.5, 1.5]; numpy default_rng(SEED)
ALLOW_RISE = 15e-12
ALLOW_FALL = 5e-12
FRAME_SPREAD = 0.5
SEED = 20261224

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def fail(msg):
    print(f"logic_profile: {msg}", file=sys.stderr)
    sys.exit(1)


def pattern_pwl():
    """comp: bit 9 - c of the frame's code, from just after the falling edge of cycle c."""
    pts = [(0.0, 0.0)]
    level = 0.0
    for f, code in enumerate(CODES):
        for c in range(10):
            bit = VDD * ((code >> (9 - c)) & 1)
            t = (F0_REC + 14 * f + c + 0.514) * T
            pts += [(t, level), (t + 0.1e-9, bit)]
            level = bit
    return " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in pts)


def deck():
    tend = (F0_REC + 14 * NREC + 1) * T
    pins = " ".join(["clk rst_n test"] + ["0"] * 10 + ["comp rdy"])
    outs = ("track settle hold comp_en top_en init "
            + " ".join(f"cp{k}" for k in range(9, -1, -1)) + " "
            + " ".join(f"cn{k}" for k in range(9, -1, -1)) + " "
            + " ".join(f"d{k}" for k in range(9, -1, -1)) + " valid test_dout err")
    lines = [
        "* logic_profile: the synthesised controller's supply current per clock edge (tools/logic_profile.py)",
        f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {NETLIST}",
        ".temp 27",
        f".param vdd={VDD} T={T}",
        "vdd vddd 0 {vdd}",
        "vss vssd 0 0",
        "vclk clk 0 pulse(0 {vdd} 0 50p 50p {T/2-50p} {T})",
        "vrst rst_n 0 pwl(0 0 {2.25*T} 0 {2.25*T+0.1n} {vdd})",
        "vrdy rdy 0 {vdd}",
        "vtst test 0 0",
        f"vcomp comp 0 pwl({pattern_pwl()})",
        f"xctrl {pins} {outs} vddd vssd sar_ctrl_gates",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {tend:.6e}",
        "set wr_singlescale",
        "wrdata i.txt i(vdd) " + " ".join(f"v(d{k})" for k in range(9, -1, -1)),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_controller():
    if not NETLIST.is_file():
        fail(f"missing {NETLIST.relative_to(ROOT)}: run `make synth` first")
    for p in (KIT / "libs.tech/ngspice/models/cornerMOSlv.lib",
              KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"):
        if not p.is_file():
            fail(f"missing kit file {p}")
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {KIT}/libs.tech/ngspice/osdi/{o}.osdi\n"
                  for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    done = RUN / "ctrl.sp", RUN / "i.txt"
    if "--reuse" in sys.argv and done[1].is_file() and done[0].read_text() == deck() \
            and done[1].stat().st_mtime > NETLIST.stat().st_mtime:
        print("logic_profile: --reuse: the run in build/logic_profile has this deck; not run again")
    else:
        done[1].unlink(missing_ok=True)
        done[0].write_text(deck())
        env = dict(os.environ, OMP_NUM_THREADS="1")
        res = subprocess.run(["ngspice", "-b", "-o", "ctrl.log", "ctrl.sp"], cwd=RUN, env=env)
        if res.returncode != 0 or not done[1].is_file():
            fail(f"ngspice failed (exit {res.returncode}); see build/logic_profile/ctrl.log")
    data = np.loadtxt(RUN / "i.txt")
    t, i, bits = data[:, 0], -data[:, 1], data[:, 2:12] > VDD / 2
    # frame f decides the bits of CODES[f] in its cycles 0..9; they land at its cycle 10
    for f in range(NREC):
        k = np.searchsorted(t, (F0_REC + 14 * f + 10.5) * T)
        got = int(sum(int(b) << (9 - n) for n, b in enumerate(bits[k])))
        if got != CODES[f]:
            fail(f"frame {f} landed code {got}, not the pattern's {CODES[f]}")
    return t, i


def edge_charges(t, i):
    """Per edge, from F0_REC - LEAD on: the charge over the half cycle from 1 ns before it, the
    current's centroid after the edge, and the base of the triangle of the same rms width."""
    first = F0_REC - LEAD
    nedges = 2 * (LEAD + 14 * NREC)
    q, cen, wid = [], [], []
    for e in range(nedges):
        t0 = (first + e / 2) * T - 1e-9
        sel = (t >= t0) & (t <= t0 + T / 2)
        ts, cur = t[sel], i[sel]
        qe = np.trapezoid(cur, ts)
        q.append(qe)
        # shape: the switching current above the half cycle's static level, within 5 ns
        near = ts <= t0 + 6e-9
        ts, pos = ts[near], np.clip(cur[near] - np.median(cur), 0, None)
        c0 = np.trapezoid(pos * ts, ts) / np.trapezoid(pos, ts)
        cen.append(c0 - (t0 + 1e-9))
        wid.append(2 * np.sqrt(6 * np.trapezoid(pos * (ts - c0) ** 2, ts) / np.trapezoid(pos, ts)))
    return np.array(q), np.array(cen), np.array(wid)


def main():
    t, i = run_controller()
    q, cen, wid = edge_charges(t, i)
    # per recorded cycle: q[2k] rising, q[2k+1] falling
    qr, qf = q[0::2], q[1::2]
    onset_r = max(50e-12, float(np.median(cen[0::2])) - W_PULSE / 2)
    onset_f = max(50e-12, float(np.median(cen[1::2])) - W_PULSE / 2)

    lead_r, lead_f = qr[:LEAD], qf[:LEAD]
    frames_r = [qr[LEAD + 14 * f: LEAD + 14 * (f + 1)] for f in range(NREC)]
    frames_f = [qf[LEAD + 14 * f: LEAD + 14 * (f + 1)] for f in range(NREC)]

    rng = np.random.default_rng(SEED)
    cyc_r, cyc_f, scale = list(lead_r), list(lead_f), []
    for k in range(NFRAMES):
        rec = 0 if k == 0 else 1 + (k - 1) % (NREC - 1)
        cyc_r += list(frames_r[rec])
        cyc_f += list(frames_f[rec])
    ncyc = len(cyc_r)
    frame_of = [max(0, (c - LEAD) // 14) for c in range(ncyc)]
    fscale = 1 + FRAME_SPREAD * rng.uniform(-1, 1, NFRAMES)
    pts = [(0.0, 0.0)]
    qtot = []
    for c in range(ncyc):
        s = fscale[frame_of[c]]
        for half, (qc, qa, onset) in enumerate(((cyc_r[c], ALLOW_RISE, onset_r),
                                                (cyc_f[c], ALLOW_FALL, onset_f))):
            qe = max(qc, 0.0) + qa * s
            qtot.append(qe)
            t0 = (c + half / 2) * T + onset
            pts += [(t0, 0.0), (t0 + W_PULSE / 2, 2 * qe / W_PULSE), (t0 + W_PULSE, 0.0)]

    qrec = qr[LEAD + 14: LEAD + 14 * NREC].mean(), qf[LEAD + 14: LEAD + 14 * NREC].mean()
    ncells = sum(1 for ln in NETLIST.read_text().splitlines() if ln[:1] in ("x", "X"))
    head = [
        "* logic_profile.inc: GENERATED by tools/logic_profile.py (`make logic_profile`); do not edit.",
        "* The chip's logic current from vddd to vssd, included by benches/macro.inc.",
        f"* From the run build/logic_profile/ctrl.sp: build/synth/sar_ctrl.spice ({ncells} cells)",
        f"* at transistor level, mos_tt, {VDD} V, 27 C, ngspice one thread, {NREC} frames, comparator",
        f"* pattern codes {CODES}.",
        f"* Recorded controller charge, mean over the conversion frames: {qrec[0] * 1e12:.3f} pC at the rising",
        f"* edge, {qrec[1] * 1e12:.3f} pC at the falling edge; current onset {onset_r * 1e12:.0f} ps / "
        f"{onset_f * 1e12:.0f} ps after the edge;",
        f"* a triangle of the same rms width as the recorded current has a base of "
        f"{np.median(wid[0::2]) * 1e9:.2f} ns (rising) / {np.median(wid[1::2]) * 1e9:.2f} ns (falling), median.",
        f"* Allowance for the chip's other logic: {ALLOW_RISE * 1e12:g} pC rising, {ALLOW_FALL * 1e12:g} pC falling, "
        f"frame factor uniform",
        f"* in 1 +- {FRAME_SPREAD:g}, numpy default_rng seed {SEED}.",
        f"* Per edge one triangle of base {W_PULSE * 1e9:g} ns; {ncyc} cycles from tlog = F0 - {LEAD} T "
        f"(F0 + {ncyc - LEAD} T); mean {np.mean(qtot) * 2e12:.2f} pC a cycle,",
        f"* peak {2 * max(qtot) / W_PULSE * 1e3:.1f} mA. Frame factors: "
        + " ".join(f"{x:.3f}" for x in fscale) + ".",
        ".param tlog={F0-" + str(LEAD) + "*T}",
    ]
    body = []
    row = "ilogic vddd vssd pwl("
    for k, (tp, ip) in enumerate(pts):
        item = f"{{tlog+{tp * 1e9:.4f}n}} {ip * 1e3:.4f}m"
        if k == 0:
            item = f"0 0 {{tlog}} 0"
        if len(row) + len(item) > 96:
            body.append(row.rstrip())
            row = "+ "
        row += item + " "
    body.append(row.rstrip() + ")")
    OUT_INC.write_text("\n".join(head + body) + "\n")
    print(f"wrote {OUT_INC.relative_to(ROOT)}: {len(pts) + 1} points, controller {qrec[0] * 1e12:.3f} / "
          f"{qrec[1] * 1e12:.3f} pC (rise / fall), total mean {np.mean(qtot) * 2e12:.2f} pC a cycle, "
          f"peak {2 * max(qtot) / W_PULSE * 1e3:.1f} mA")


if __name__ == "__main__":
    main()
