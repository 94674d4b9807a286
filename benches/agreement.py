#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# agreement.py: the real-number model against the transistor macro on the same sampled inputs
# (row model_agreement: agreement.rms_lsb, typ)
# ------------------------------------------------------------------------------------------------
"""agreement: rms of (model code - transistor code) over the sine bench's 8 samples, at typ.

A command bench (signoff: "Scripts").
1. The model bench's block measurements at this corner (python/aub_sar/model_bench.py: th_core's
   fit, .noise estimates, clock to phi1e, the DAC from the netlist) -> the parameter file.
2. The transistor macro on the sine bench's deck (benches/sine.sp with benches/macro.inc, built
   as signoff builds a deck run: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the parents th and aub_sar
   included, the controller compiled here for d_cosim): the input at each phi1e fall (vinK)
   and the code read 14 cycles later (outK).
3. The model, in Icarus, on the same inputs: each sampled input held over one frame
   (tb_model +stim=list). The model samples the input th_t_sample_s after track falls, which
   is phi1e's fall less the held sample's lag (model_bench); its list is the sine deck's
   source at each phi1e fall less that lag (the source is analytic; the measured vinK must
   agree with it within 1 mV). The transistor run has no noise and no mismatch, so the model
   runs with its random draws off: temp_c = -273.15 K for its kT/C terms (temperature enters
   the model nowhere else), th_ota_noise_v = comp_noise_v = 0, no DAC mismatch draw
   (dac_cu_sigma = dac_cb_sigma = 0) and comp_offset_v = 0.
Prints code_model_K, code_tran_K, rms_lsb (the row's figure), max_diff_lsb, rms_lsb_no_lag
(a diagnostic: the model given vinK itself). Exits non-zero on any failed simulation, measure or
check.  Usage: python3 benches/agreement.py [--samples N]  (N < 8: a shortened deck, for tests)
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from aub_sar import model  # noqa: E402
from aub_sar.model_bench import ROOT, Corner  # noqa: E402
from aub_sar.spiceout import BadOutput, TruncatedOutput, values  # noqa: E402

T = 71.4286e-9
# the sine deck's source (benches/sine.sp, benches/macro.inc): vd = amp sin(2 pi fin (t - F0) + 20 deg)
# from F0 on; fin = 3 / (8 * 14 T), amp = 0.5 * 10^(-1/20); F0 = (floor(trel/T) + 3) T with
# trel = (floor(tsup/T) + 3.25) T and tsup = 10 ns, i.e. F0 = 6 T
FIN = 3 / (8 * 14 * T)
AMP = 0.5 * 10 ** (-1 / 20)
F0 = (math.floor((math.floor(10e-9 / T) + 3.25)) + 3) * T
PHASE = math.radians(20)
NOISELESS = {"temp_c": -273.15, "th_ota_noise_v": 0.0, "comp_noise_v": 0.0,
             "dac_cu_sigma": 0.0, "dac_cb_sigma": 0.0, "comp_offset_v": 0.0}


def source(t):
    t = np.asarray(t, float)
    return AMP * np.sin(2 * math.pi * FIN * (t - F0) + PHASE)


def source_slope(t):
    t = np.asarray(t, float)
    return AMP * 2 * math.pi * FIN * np.cos(2 * math.pi * FIN * (t - F0) + PHASE)


def inline(path, seen=()):
    """A deck's text with its .include lines replaced by the included files (paths relative to
    the including file), as signoff's run.sp holds them."""
    path = Path(path).resolve()
    if path in seen:
        raise ValueError(f"{path}: included twice in one chain")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if m:
            out.append(inline(path.parent / m.group(1).strip("'\""), seen + (path,)))
        else:
            out.append(line)
    return "\n".join(out)


def sine_deck(header, netlist, cosim, samples):
    text = inline(ROOT / "benches/sine.sp")
    text, n = re.subn(r"\$ROOT/build/cosim/sar_ctrl\.vvp", f"./{cosim}", text)
    if n != 1:
        raise ValueError("the controller's d_cosim line ($ROOT/build/cosim/sar_ctrl.vvp) not found once")
    if samples < 8:
        # a shortened deck: the run ends after sample N's code, the later samples' measures go
        text, n = re.subn(r"tend=\{F0\+137\*T\}", f"tend={{F0+{25 + 14 * samples}*T}}", text)
        if n != 1:
            raise ValueError("benches/sine.sp: tend={F0+137*T} not found")
        keep = []
        for line in text.splitlines():
            m = re.match(r"^\.meas\s+tran\s+(tsamp|vin|out|valid)(\d+)\b", line, re.I)
            if m and int(m.group(2)) > samples:
                continue
            keep.append(line)
        text = "\n".join(keep)
    return f"* agreement: the sine bench's deck, built as signoff builds a deck run\n" \
           f".include {header}\n.include {netlist}\n{text}\n"


def main():
    args = sys.argv[1:]
    samples = 8
    if args[:1] == ["--samples"] and len(args) == 2 and args[1].isdigit() and 2 <= int(args[1]) <= 8:
        samples = int(args[1])
    elif args:
        print(f"agreement: FAIL: arguments {args} (only --samples N, 2 <= N <= 8)", file=sys.stderr)
        return 1
    start = time.monotonic()
    c = Corner("agreement")
    figures, notes, info = c.measure()
    params = c.write_params(figures, notes, info["area_scale"])
    lag = info["fit"]["lag_s"]

    # the transistor macro
    cosim = f"cosim{os.getpid() % 10000:04d}"
    c._call(["iverilog", "-g2012", "-o", str(c.dir / cosim), str(ROOT / "rtl/sar_ctrl_cosim.sv"),
             str(ROOT / "rtl/sar_ctrl.sv")], "iverilog_cosim")
    try:
        deck = sine_deck(c.header, c.netlist, cosim, samples)
    except (OSError, ValueError) as error:
        c.fail(f"sine deck: {error}")
    log = c.run("sine", deck, timeout=3 * 3600)
    names = [f"{n}{k}" for n in ("tsamp", "vin", "out", "valid") for k in range(1, samples + 1)]
    try:
        found = values(log, names + ["err_v", "vdd_v"])
    except (TruncatedOutput, BadOutput) as error:
        c.fail(f"sine: {error}")
    vdd = found["vdd_v"]
    if found["err_v"] > vdd / 2:
        c.fail("sine: the controller flagged an unresolved decision (err = 1): the run is void")
    bad = [k for k in range(1, samples + 1) if found[f"valid{k}"] < vdd / 2]
    if bad:
        c.fail(f"sine: code(s) {bad} not marked valid when read")
    tsamp = np.array([found[f"tsamp{k}"] for k in range(1, samples + 1)])
    vin = np.array([found[f"vin{k}"] for k in range(1, samples + 1)])
    tran = np.array([int(round(found[f"out{k}"])) for k in range(1, samples + 1)])
    off = np.max(np.abs(source(tsamp) - vin))
    if off > 1e-3:
        c.fail(f"sine: the measured inputs differ from the deck's source by {off * 1e3:.2f} mV "
               "(its constants in this script no longer match benches/sine.sp)")

    # the model on the same inputs, its random draws off
    rows = model.read_params(params)
    text = params.read_text()
    for name, value in NOISELESS.items():
        if name not in rows:
            c.fail(f"parameters: {name} missing")
        text, n = re.subn(rf"^{name} = .*$", f"{name} = {value:.10g}", text, flags=re.M)
        if n != 1:
            c.fail(f"parameters: {name} not found once")
    quiet = c.dir / "agreement_noiseless.params"
    quiet.write_text("# the corner's parameters with the model's random draws off (benches/agreement.py)\n" + text)
    vvp = c.compile_model()
    result = {}
    for label, inputs in (("lag", source(tsamp - lag)), ("no_lag", vin)):
        lst = c.dir / f"inputs_{label}.txt"
        lst.write_text("".join(f"{v:.9e}\n" for v in inputs))
        vs_out = c.dir / f"model_{label}.vs"
        codes_path = c.run_model(vvp, quiet, ["+stim=list", f"+list={lst}", f"+samples={samples}",
                                              f"+vs_out={vs_out}"], f"model_{label}")
        try:
            got = model.read_codes(codes_path, samples)
            vs = np.loadtxt(vs_out, ndmin=2)[:samples, 1]
        except (OSError, ValueError) as error:
            c.fail(f"model_{label}: {error}")
        if len(vs) != samples or np.max(np.abs(vs - inputs)) > 1e-8:
            c.fail(f"model_{label}: the model's sampled inputs are not the list's")
        result[label] = got
    diff = result["lag"] - tran
    rms = float(np.sqrt(np.mean(diff.astype(float) ** 2)))
    rms_nl = float(np.sqrt(np.mean((result["no_lag"] - tran).astype(float) ** 2)))
    for k in range(samples):
        print(f"vin_{k + 1}_v = {vin[k]:.6f}")
        print(f"code_tran_{k + 1} = {tran[k]}")
        print(f"code_model_{k + 1} = {result['lag'][k]}")
    for name, seconds in c.seconds.items():
        print(f"# time {name}: {seconds:.0f} s")
    print(f"time_s = {time.monotonic() - start:.0f}")
    print(f"lag_ns = {lag * 1e9:.4f}")
    print(f"rms_lsb_no_lag = {rms_nl:.4f}")
    print(f"max_diff_lsb = {int(np.max(np.abs(diff)))}")
    if samples < 8:
        print(f"# a SHORTENED deck: {samples} samples, not the row's 8")
    print("# rms_lsb: the real-number model (this corner's measured parameters, its random draws off)")
    print("# against the transistor macro's codes on the same sampled inputs")
    print(f"rms_lsb = {rms:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
