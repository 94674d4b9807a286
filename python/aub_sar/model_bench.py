# ------------------------------------------------------------------------------------------
# model_bench.py: the block measurements behind the real-number model's corner parameters,
# shared by the model bench and the agreement bench (benches/model.py, benches/agreement.py)
# ------------------------------------------------------------------------------------------
"""The model's parameters at one corner, from short simulations of the blocks.

Every deck goes through signoff's $SIGNOFF_HEADER (models, vdd, temperature) and
$SIGNOFF_NETLIST (the listed cells at that corner, th_core extracted) and is written and run in
$SIGNOFF_DIR; nothing is cached or shared with another bench.

1. th: the track-and-hold core (th_core flattened, inside spice/th.spice's wrapper with its
   output parasitics) with ideal phases as in the th_tran bench, on a coherent sine of
   4 cycles in 9 frames (0.444 fs), -1 dBFS of 1.0 Vpp differential; a reset frame and
   WARMUP frames for the predictive CDS, then 9 frames. Per frame: the differential input at
   the core's pins where phi1e falls, and the held output at 13.5 T - 1 ns. A least-squares
   cubic vh = offset + gain (vs + k2 vs^2 + k3 vs^3) gives th_gain, th_offset_mv and the
   harmonics th_hd2_dbc, th_hd3_dbc at the record's amplitude; a fifth term in the input's
   slope gives the held sample's lag behind phi1e's fall (the input's RC into Ch), which
   th_t_sample_ns carries. The bootstrap capacitors' voltages in the last hold feed the noise
   deck.
2. ota noise: .noise of th_core in its hold configuration as the stability bench builds it
   (each bootstrap capacitor a DC source at its hold voltage, phi2 high, the DC-only paths of
   the islands, noiseless, at 1 Mohm), the differential output's noise integrated from
   NOISE_F_LO to NOISE_F_HI: th_ota_noise_uv. An estimate: the kT/C of Ch, Ce and the DAC's
   top plates is the model's own term; the predictive CDS's cancellation below the frame rate
   is left to the lower limit.
3. comparator noise: .noise of the preamp with the latch as its load (strobe low), both
   inputs at vcmt: the preamp's differential output noise from NOISE_F_LO to NOISE_F_HI
   (its own pole limits it), referred to the input by its gain at NOISE_F_LO: comp_noise_uv.
   An estimate of the same kind, and without the latch's own noise: a .noise of the latch at
   its balanced point (a linearisation of the regeneration, tried first) integrated to 1 GHz
   gave 1.95 mV at typ, a figure of the linearisation's band and not of the decision.
4. clock to phi1e: a transient of phasegen over four clock cycles (reset for one, track for
   two), the clock's rise to phi1e's fall at vdd/2; th_t_sample_ns is it less the lag of 1.
5. the DAC: cdac's capacitors read from $SIGNOFF_NETLIST, with the corner's cap_carea against
   typical (the header's cornerCAP.lib section).
The other figures are model/typ_figures.txt's, each with its source (not measured here).
.noise runs without KLU (it returns nothing under KLU on this ngspice): those decks select
the sparse solver; the transients run with KLU.
"""
import importlib.util
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from aub_sar import model
from aub_sar.benchkit import TH_PHASES, Bench

ROOT = Path(__file__).resolve().parents[2]
T = 71.4286e-9
FRAME = 1e-6
WARMUP = 2            # frames after the reset frame before the 9 that are fitted
N_FIT = 9
FIT_CYCLES = 4        # 4 cycles in 9 frames: fin = 4/9 MHz
AMP_DIFF = 0.5 * 10 ** (-1 / 20)   # -1 dBFS of 1.0 Vpp differential (peak, differential)
NOISE_F_LO = 1e5
# the transient's step (also its largest step: ngspice takes the smaller of tstep and tstop/50)
TSTEP = 0.2e-9
NOISE_F_HI = 1e10
NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"

# Figures measured here; the rest of the figures file is taken from model/typ_figures.txt.
MEASURED = ("temp_c", "th_gain", "th_offset_mv", "th_hd2_dbc", "th_hd3_dbc", "th_hd2_sign",
            "th_hd3_sign", "th_fit_amplitude_v", "th_ota_noise_uv", "comp_noise_uv",
            "th_t_sample_ns")


def _stability():
    """benches/stability.py as a module: its netlist flattening and the hold configuration."""
    path = ROOT / "benches" / "stability.py"
    spec = importlib.util.spec_from_file_location("stability_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class Corner:
    """The measurements at the corner signoff names in the environment."""

    def __init__(self, name):
        self.bench = Bench(name)
        self.fail = self.bench.fail
        self.dir = Path(self.bench.env("SIGNOFF_DIR"))
        self.header = self.bench.env("SIGNOFF_HEADER")
        self.netlist = self.bench.env("SIGNOFF_NETLIST")
        self.seconds = {}

    # ------------------------------------------------------------------ ngspice
    def run(self, name, text, timeout=1800, op_stepping_ok=False):
        """Run deck NAME in SIGNOFF_DIR; any reported failure fails the bench (but see check_log)."""
        start = time.monotonic()
        log = self.bench.ngspice(str(self.dir), name, text, timeout)
        self.seconds[name] = time.monotonic() - start
        check_log(log, name, self.fail, op_stepping_ok)
        return log

    def values(self, log, deck, names):
        out = {}
        for n in names:
            found = re.findall(r"^\s*" + re.escape(n) + r"\s*=\s*" + NUM + r"\s*$", log, re.M)
            if not found:
                self.fail(f"{deck}: figure {n} missing; see {deck}.log")
            v = float(found[-1])
            if not math.isfinite(v):
                self.fail(f"{deck}: figure {n} is not finite")
            out[n] = v
        return out

    # ------------------------------------------------------------------ corner facts
    def header_facts(self):
        text = Path(self.header).read_text()
        temp = re.search(r"^\.temp\s+" + NUM, text, re.M | re.I)
        lib = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text, re.M | re.I)
        if not temp or not lib:
            self.fail("the header names no .temp or no cornerCAP.lib section")
        return float(temp.group(1)), cap_area_scale(lib.group(1), lib.group(2))

    # ------------------------------------------------------------------ 1. the track-and-hold
    def load_core(self):
        st = _stability()
        text = Path(self.netlist).read_text()
        subs = st.parse_subckts(text)
        source = "th_core from the netlist (extracted where drawn)"
        if "th_core" not in subs:
            for need in ("ota", "cmfb", "th_net"):
                if need not in subs:
                    self.fail(f"the cell list holds neither th_core nor {need}")
            subs.update(st.parse_subckts((ROOT / "spice/th_core.spice").read_text()))
            source = "schematic (spice/th_core.spice over the listed cells)"
        if "bias" not in subs:
            self.fail("the cell list lacks bias")
        devs = []
        st.flatten(subs, "th_core", "", {p: p for p in subs["th_core"]["ports"]}, {}, devs)
        caps = st.bootstrap_caps(devs)
        if len(caps) != 8:
            self.fail(f"found {len(caps)} bootstrap capacitors, expected th_net's 8")
        bias = re.search(r"^\.subckt\s+bias\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
        if not bias:
            self.fail("bias subckt not found in the netlist")
        return {"st": st, "ports": subs["th_core"]["ports"], "devs": devs, "caps": caps,
                "bias": bias.group(0), "source": source}

    def th_fit(self, core, nfit=N_FIT, warmup=WARMUP):
        st = core["st"]
        flat = st.core_subckt("th_core_flat", core["ports"], core["devs"], core["caps"], None, [])
        wrapper = (ROOT / "spice/th.spice").read_text()
        wrapper, n = re.subn(r"(\bvdda\s+vssa\s+)th_core\b", r"\1th_core_flat", wrapper)
        if n != 1:
            self.fail("spice/th.spice: its th_core instance not found")
        log = self.run("th_sine", th_sine_deck(self.header, core["bias"], flat, wrapper,
                                               sorted(core["caps"]), nfit, warmup),
                       op_stepping_ok=True)
        names = [f"{q}_{k}" for k in range(1, nfit + 1) for q in ("ts", "vs", "vh")]
        names += [f"vbh_{sw}" for sw in sorted(core["caps"])]
        v = self.values(log, "th_sine", names)
        ts = np.array([v[f"ts_{k}"] for k in range(1, nfit + 1)])
        if np.any(np.abs(np.diff(ts) - FRAME) > 5e-9):
            self.fail(f"th_sine: phi1e falls not one frame apart: {ts}")
        vs = np.array([v[f"vs_{k}"] for k in range(1, nfit + 1)])
        vh = np.array([v[f"vh_{k}"] for k in range(1, nfit + 1)])
        fit = fit_held(vs, vh, source_slope(ts))
        fit["vs"], fit["vh"], fit["ts"] = vs, vh, ts
        return fit, {sw: v[f"vbh_{sw}"] for sw in core["caps"]}

    # ------------------------------------------------------------------ 2. the OTA's noise
    def ota_noise(self, core, vboot_hold):
        st = core["st"]
        nets = set(n for d in core["devs"] for n in d["nodes"])
        paths = [p.replace(st.RDC, "1e6 noisy=0") for p in st.paths_for("hold", set(core["ports"]), nets)]
        flat = st.core_subckt("th_core_hold", core["ports"], core["devs"], core["caps"],
                              vboot_hold, paths)
        log = self.run("ota_noise", ota_noise_deck(self.header, core["bias"], flat, core["ports"], st))
        v = self.values(log, "ota_noise", ["onoise_total", "ocm_hold_v"])
        if abs(v["ocm_hold_v"] - 0.55) > 0.1:
            self.fail(f"ota_noise: output CM {v['ocm_hold_v']:.3f} V in hold, not near 0.55 V")
        return v["onoise_total"]

    # ------------------------------------------------------------------ 3. comparator noise
    def comp_noise(self):
        text = Path(self.netlist).read_text()
        for cell in ("preamp", "latch"):
            if not re.search(rf"^\.subckt\s+{cell}\b", text, re.M | re.I):
                self.fail(f"the cell list lacks {cell}")
        log = self.run("comp_noise", comp_noise_deck(self.header, self.netlist))
        v = self.values(log, "comp_noise", ["onoise_total", "vo1", "vo2", "a0"])
        if abs(v["vo1"] - v["vo2"]) > 1e-3 or v["a0"] < 1:
            self.fail(f"comp_noise: preamp off its balanced point ({v['vo1']:.3f}, "
                      f"{v['vo2']:.3f} V) or gain {v['a0']:.2f}")
        return v["onoise_total"] / v["a0"], v["a0"]

    # ------------------------------------------------------------------ 4. clock to phi1e
    def t_sample(self):
        log = self.run("phasegen_short", phasegen_deck(self.header, self.netlist))
        return self.values(log, "phasegen_short", ["clk_to_phi1e"])["clk_to_phi1e"]

    # ------------------------------------------------------------------ all
    def measure(self, typ_figures=ROOT / "model/typ_figures.txt"):
        """figures, notes and printed lines of this corner."""
        temp_c, area_scale = self.header_facts()
        core = self.load_core()
        fit, vboot = self.th_fit(core)
        ota = self.ota_noise(core, vboot)
        comp, a_pre = self.comp_noise()
        tsamp = self.t_sample()
        figures, notes = model.read_figures(typ_figures)
        run = f"model bench at this corner, {core['source']}"
        measured = {
            "temp_c": (temp_c, "the corner's temperature (signoff's header)"),
            "th_gain": (fit["gain"], f"least-squares fit of the held output on 9 samples of a "
                        f"-1 dBFS 4/9 fs sine ({run}); worst residual {fit['resid_mv']:.3f} mV"),
            "th_offset_mv": (fit["offset_v"] * 1e3, "the same fit"),
            "th_hd2_dbc": (fit["hd2_dbc"], "the same fit's k2 at its amplitude"),
            "th_hd3_dbc": (fit["hd3_dbc"], "the same fit's k3 at its amplitude"),
            "th_hd2_sign": (1 if fit["k2"] >= 0 else -1, ""),
            "th_hd3_sign": (1 if fit["k3"] >= 0 else -1, ""),
            "th_fit_amplitude_v": (fit["amplitude_v"], ""),
            "th_ota_noise_uv": (ota * 1e6, f"ESTIMATE from .noise: th_core in hold, differential "
                                f"output noise {NOISE_F_LO:g} to {NOISE_F_HI:g} Hz ({run})"),
            "comp_noise_uv": (comp * 1e6, f"ESTIMATE from .noise: the preamp's output noise "
                              f"{NOISE_F_LO:g} to {NOISE_F_HI:g} Hz over its gain {a_pre:.2f}, the latch "
                              f"as load; the latch's own noise not counted ({run})"),
            "th_t_sample_ns": ((tsamp - fit["lag_s"]) * 1e9,
                               f"clock to phi1e {tsamp * 1e9:.4f} ns (a four-cycle phasegen transient) less "
                               f"the held sample's lag behind phi1e's fall, {fit['lag_s'] * 1e9:.4f} ns "
                               f"(the th fit) ({run})"),
        }
        for name, (value, note) in measured.items():
            figures[name] = value
            notes[name] = note
        info = {"fit": fit, "area_scale": area_scale, "vboot": vboot, "core": core["source"],
                "clk_to_phi1e_s": tsamp}
        return figures, notes, info

    def write_params(self, figures, notes, area_scale, stem="corner"):
        """The figures file and the parameter file in SIGNOFF_DIR (DAC from SIGNOFF_NETLIST)."""
        fig_path = self.dir / f"{stem}_figures.txt"
        fig_path.write_text(format_figures(figures, notes))
        try:
            cdac = model.read_cdac(self.netlist)
            th = model.read_th_net(ROOT / "spice/th_net.spice")
            rows = model.model_rows(figures, notes, cdac, th, area_scale)
        except (OSError, ValueError) as error:
            self.fail(f"parameters: {error}")
        header = ["Generated by python/aub_sar/model_bench.py at this corner: figures "
                  f"{fig_path.name}, DAC from the corner's netlist, Ch and Ce from spice/th_net.spice,",
                  f"cap_carea scale {area_scale:g}.", ""]
        params = self.dir / f"{stem}.params"
        params.write_text(model.format_params(rows, header))
        return params

    # ------------------------------------------------------------------ the model in Icarus
    def compile_model(self):
        vvp = self.dir / "tb_model.vvp"
        src = [str(ROOT / s) for s in MODEL_SRC]
        self._call(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(vvp)] + src, "iverilog")
        return vvp

    def run_model(self, vvp, params, args, name):
        out = self.dir / f"{name}.codes"
        self._call(["vvp", "-n", str(vvp), f"+params={params}", f"+out={out}"] + args, name)
        return out

    def _call(self, cmd, name, timeout=1800):
        start = time.monotonic()
        try:
            p = subprocess.run(cmd, cwd=self.dir, capture_output=True, text=True, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as error:
            self.fail(f"{name}: {error}")
        (self.dir / f"{name}.log").write_text(p.stdout + p.stderr)
        self.seconds[name] = time.monotonic() - start
        if p.returncode != 0 or re.search(r"\berror\b", p.stdout + p.stderr, re.I):
            self.fail(f"{name}: exit {p.returncode}; see {name}.log")


MODEL_SRC = ["model/tb_model.sv", "model/aub_sar_model.sv", "model/th_model.sv",
             "model/cdac_model.sv", "model/comp_model.sv", "rtl/sar_ctrl.sv"]


def source_slope(ts, amp=AMP_DIFF, fin=FIT_CYCLES / (N_FIT * FRAME)):
    """d(vd)/dt of the th deck's differential source, amp sin(2 pi fin t), at the times ts."""
    return amp * 2 * math.pi * fin * np.cos(2 * math.pi * fin * np.asarray(ts, float))


def fit_held(vs, vh, slope):
    """Least squares of held values vh against the inputs vs at phi1e's fall and the input's
    slope there: vh = offset + gain (vs + k2 vs^2 + k3 vs^3) - gain lag slope, i.e. the
    transfer of the input lag seconds before phi1e's fall (the input's RC into Ch, the
    switch's turn-off), a linear timing shift that the model carries in th_t_sample_s.
    Returns gain, offset_v, k2, k3, lag_s, the worst residual (mV), the record's amplitude and
    the harmonics (dBc) a sine of that amplitude would show."""
    vs, vh, slope = (np.asarray(x, float) for x in (vs, vh, slope))
    if not (vs.shape == vh.shape == slope.shape) or vs.ndim != 1 or len(vs) < 8:
        raise ValueError("at least 8 triples of input, held value and slope are needed")
    m = np.column_stack([np.ones_like(vs), vs, vs ** 2, vs ** 3, slope])
    c, _, rank, _ = np.linalg.lstsq(m, vh, rcond=None)
    if rank < 5:
        raise ValueError("the samples do not determine the fit (rank < 5)")
    gain = c[1]
    k2, k3 = c[2] / gain, c[3] / gain
    amplitude = (vs.max() - vs.min()) / 2
    return {
        "gain": gain, "offset_v": c[0], "k2": k2, "k3": k3, "lag_s": -c[4] / gain,
        "resid_mv": float(np.max(np.abs(vh - m @ c)) * 1e3), "amplitude_v": amplitude,
        "hd2_dbc": 20 * math.log10(max(abs(k2) * amplitude / 2, 1e-30)),
        "hd3_dbc": 20 * math.log10(max(abs(k3) * amplitude ** 2 / 4, 1e-30)),
    }


def check_log(log, name, fail, op_stepping_ok=False):
    """Fail on any error, failure, stop or singular matrix that ngspice reports. With
    op_stepping_ok (the th transient, which starts in reset with Ch's and Cf's plates behind
    open switches, as the stability bench's): the operating point's gmin or source stepping
    may fail or meet a singular matrix on the way, when the operating point is then reached
    (a stepping completed, or the transient op finished successfully)."""
    low_log = log.lower()
    reached = op_stepping_ok and ("transient op finished successfully" in low_log
                                  or "gmin stepping completed" in low_log
                                  or "source stepping completed" in low_log)
    for line in log.splitlines():
        low = line.lower()
        if reached and ("stepping failed" in low or low.startswith("warning: singular matrix")):
            continue
        if ("error" in low or "timestep too small" in low or "failed" in low or "abort" in low
                or "singular" in low or "no convergence" in low):
            fail(f"{name}: ngspice reported '{line.strip()}'; see {name}.log")


def cap_area_scale(lib_path, section):
    """cap_carea of a cornerCAP.lib section against the typical 1.5 fF/um2."""
    text = Path(lib_path).read_text()
    m = re.search(r"^\.LIB\s+" + re.escape(section) + r"\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{lib_path}: no section {section}")
    p = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", m.group(1), re.M | re.I)
    if not p or not re.fullmatch(r"[0-9.eE*+-]+", p.group(1)):
        raise ValueError(f"{lib_path} {section}: cap_carea not read")
    value = 1.0
    for factor in p.group(1).split("*"):
        value *= float(factor)
    return value / model.CMIM_AREA_F_PER_UM2


def format_figures(figures, notes):
    out = ["# Figures of the model at one corner (written by python/aub_sar/model_bench.py)", ""]
    for name, value in figures.items():
        if notes.get(name):
            out.append(f"# {notes[name]}")
        out.append(f"{name} = {value:.10g}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------- decks
def th_sine_deck(header, bias, flat, wrapper, boot, nfit, warmup):
    nf = warmup + nfit
    fin = FIT_CYCLES / (N_FIT * FRAME)
    meas = []
    for k in range(1, nfit + 1):
        j = warmup + k
        meas += [f"meas tran ts_{k} when v(phi1e)=v(vhalf) fall={j}",
                 f"let tsv = ts_{k}",
                 f"meas tran ap find v(vinp) at=$&tsv",
                 f"meas tran an find v(vinn) at=$&tsv",
                 f"let thv = tsv + 3.5*{T} - 1e-9",
                 f"meas tran hp find v(thp) at=$&thv",
                 f"meas tran hn find v(thn) at=$&thv",
                 f"let vs_{k} = ap - an", f"let vh_{k} = hp - hn",
                 f'echo "ts_{k} = $&ts_{k}"', f'echo "vs_{k} = $&vs_{k}"', f'echo "vh_{k} = $&vh_{k}"']
    tb = f"ts_{nfit} + 2*{T}"
    meas.append(f"let tb = {tb}")
    for i, sw in enumerate(boot):
        meas += [f"let vb{i} = v(xth.xcore.{sw}_ct)-v(xth.xcore.{sw}_cb)",
                 f"meas tran vbh_{sw} find vb{i} at=$&tb",
                 f'echo "vbh_{sw} = $&vbh_{sw}"']
    saves = " ".join(f"v(xth.xcore.{sw}_ct) v(xth.xcore.{sw}_cb)" for sw in boot)
    return f"""* model bench: th_core's held output on a coherent sine (4 cycles in 9 frames), ideal phases
.include {header}
{bias}
{flat}
{wrapper}
.param T={T} F={FRAME} tr=0.1n
.option method=gear reltol=1e-4 klu
vdd vdda 0 {{vdd}}
vhalf vhalf 0 {{vdd/2}}
iin 0 ibias 10u
vcm vcm 0 0.55
vpre ib_pre vdda 0
xb ibias vcm ib_ota ib_pre vcmi vcmt vbcm vdda 0 bias
* input: -1 dBFS of 1.0 Vpp differential at {fin:.6g} Hz, 50 ohm per side
vsp srcp 0 sin(0.55 {AMP_DIFF / 2:.6f} {fin:.9g} 0 0 0)
vsn srcn 0 sin(0.55 {-AMP_DIFF / 2:.6f} {fin:.9g} 0 0 0)
rsp srcp vinp 50
rsn srcn vinn 50
* phases of the th_tran bench: a reset frame, then period F
{TH_PHASES}
xth vinp vinn thp thn vcm vcmi vbcm ib_ota phi1 phi1b phi1e phi1eb phi1d phi1db
+ phis phisb phise phiseb phi2 phi2b c1 c1b c2 c2b init initb vdda 0 th
* the DAC's load, 0.8 pF per side
cdp thp 0 0.8p
cdn thn 0 0.8p
.nodeset v(ibias)=0.6 v(thp)=0.55 v(thn)=0.55
.option itl1=500
.save v(thp) v(thn) v(vinp) v(vinn) v(phi1e) v(vhalf) {saves}
.tran {TSTEP:g} {(nf + 1) * FRAME:.6e}
.control
run
{chr(10).join(meas)}
.endc
.end
"""


def ota_noise_deck(header, bias, flat, ports, st):
    lines = ["* model bench: .noise of th_core in its hold configuration (the stability bench's)",
             f".include {header}", ".option sparse", bias, flat,
             "vdd vdda 0 {vdd}", "vcm vcm 0 0.55", "vin vin 0 dc 0.55 ac 1"]
    for ph in ("phi1", "phi1e", "phi1d", "phis", "phise", "phi2", "c1", "c2", "init"):
        hi = ph == "phi2"
        lines.append(f"v{ph} {ph} 0 {'{vdd}' if hi else '0'}")
        lines.append(f"v{ph}b {ph}b 0 {'0' if hi else '{vdd}'}")
    k = "n"
    lines += st.bias_lines(k, False)
    conn = {p: p for p in ports}
    conn.update({"vinp": "vin", "vinn": "vin", "thp": "thp", "thn": "thn", "vcmi": f"vcmi_{k}",
                 "vbcm": f"vbcm_{k}", "ib_ota": f"ib_{k}", "vssa": "0", "vxp_net": "xp",
                 "vxp_g": "xp", "vxn_net": "xn", "vxn_g": "xn", "cmfb_cap": "cc", "cmfb_g": "cc"})
    lines.append(st.instance("xh", "hold", ports, conn))
    lines += ["cdp thp 0 0.8p", "cdn thn 0 0.8p",
              ".nodeset v(thp)=0.55 v(thn)=0.55 v(xp)=0.3 v(xn)=0.3 v(cc)=0.35",
              ".nodeset v(xh.xcm_ap)=0.55 v(xh.xcm_an)=0.55 v(xh.xcm_bp)=0.28 v(xh.xcm_bn)=0.28",
              ".nodeset v(xh.xnet_hbp)=0.3 v(xh.xnet_hbn)=0.3 v(ibias_n)=0.6",
              ".option itl1=500", ".control", "op",
              "let ocm = (v(thp)+v(thn))/2", 'echo "ocm_hold_v = $&ocm"',
              f"noise v(thp,thn) vin dec 20 {NOISE_F_LO:g} {NOISE_F_HI:g}",
              "setplot noise2", 'echo "onoise_total = $&onoise_total"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comp_noise_deck(header, netlist):
    return f"""* model bench: .noise of the preamp with the latch as its load (strobe low, precharge)
.include {header}
.include {netlist}
.option sparse
vdp vdda_p 0 {{vdd}}
vdl vdda_l 0 {{vdd}}
ib ib 0 dc 10u
vid vid 0 dc 0 ac 1
ein inp 0 vol = '0.30 + 0.5*v(vid)'
ein2 inn 0 vol = '0.30 - 0.5*v(vid)'
vst strobe 0 0
xpre inp inn op on ib vdda_p 0 preamp
xlat op on strobe q qb rdy vdda_l 0 latch
.control
op
let vo1 = v(op)
let vo2 = v(on)
echo "vo1 = $&vo1"
echo "vo2 = $&vo2"
ac lin 1 {NOISE_F_LO:g} {NOISE_F_LO:g}
let a0 = mag(v(op)-v(on))
echo "a0 = $&a0"
noise v(op,on) vid dec 20 {NOISE_F_LO:g} {NOISE_F_HI:g}
setplot noise2
echo "onoise_total = $&onoise_total"
.endc
.end
"""


# every phasegen output loaded as in the macro, as in the phasegen bench
PG_LOADS = ROOT / "benches/phasegen_loads.inc"


def phasegen_deck(header, netlist):
    return f"""* model bench: clock to phi1e, four cycles of phasegen (reset one, track two)
.include {header}
.include {netlist}
.param T={T} td=0.3n tr=0.1n
.option method=gear reltol=1e-4 klu
vdd vdda 0 pwl(0 0 10n {{vdd}})
vss vssa 0 0
vclk clk 0 pulse(0 {{vdd}} 0 50p 50p {{T/2-50p}} {{T}})
vrst rst 0 pwl(0 0 10n {{vdd}} {{T+td}} {{vdd}} {{T+td+tr}} 0)
vtrk track 0 pwl(0 0 {{T+td}} 0 {{T+td+tr}} {{vdd}} {{3*T+td}} {{vdd}} {{3*T+td+tr}} 0)
vstl settle 0 pwl(0 0 {{3*T+td}} 0 {{3*T+td+tr}} {{vdd}})
vcen comp_en 0 pwl(0 0 {{T+td}} 0 {{T+td+tr}} {{vdd}} {{3*T+td}} {{vdd}} {{3*T+td+tr}} 0)
vten top_en 0 0
bhld hold 0 v = max(0, v(vdda) - v(track) - v(settle))
xpg clk rst track settle hold comp_en top_en
+ phi1 phi1b phi1e phi1eb phi1d phi1db phis phisb phise phiseb phi2 phi2b
+ c1 c1b c2 c2b samp sampb sampt samptb strobe strobeb init initb vdda vssa phasegen
.include {PG_LOADS}
.save v(clk) v(phi1e) v(track) v(vdda)
.tran 50p {{4*T}}
.control
run
meas tran vsup find v(vdda) at=20n
let h = vsup/2
meas tran clk_to_phi1e trig v(clk) val=$&h rise=1 td={3*T-1e-9:.6e} targ v(phi1e) val=$&h fall=1 td={3*T-1e-9:.6e}
echo "clk_to_phi1e = $&clk_to_phi1e"
.endc
.end
"""
