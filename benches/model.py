#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# model.py: the real-number model at one corner, with the extracted core's and the corner's
# parameters (row sndr: model.sndr_db)
# ------------------------------------------------------------------------------------------------
"""model: the SNDR of the real-number model (model/, around rtl/sar_ctrl.sv) at this corner.

A command bench (signoff: "Scripts"); the measurements are python/aub_sar/model_bench.py's:
th_core's held output on a 9-sample coherent sine (gain, offset, second and third harmonic,
and the held sample's lag behind phi1e's fall), .noise of the OTA in hold and of the preamp
with the latch as its load (estimates; the latch's own noise is not counted), clock to phi1e
from a short phasegen transient (th_t_sample_ns is it less that lag), and the DAC's
capacitors from the corner's netlist with the corner's cap_carea. The figures and the
parameter file are written into $SIGNOFF_DIR, the model is compiled there (Icarus) and runs
4096 samples of a -1 dBFS sine at bin 1843 and a ramp over full scale (~16 samples a code).
Prints sndr_db, inl_lsb, dnl_lsb and the measured figures; exits non-zero on any failed
simulation, compilation or unparsed figure.  Usage: python3 benches/model.py
"""
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from aub_sar import model  # noqa: E402
from aub_sar.model_bench import Corner  # noqa: E402

SINE = ["+stim=sine", "+samples=4096", "+bin=1843", "+dbfs=-1", "+step_ps=1000"]
RAMP = ["+stim=ramp", "+samples=16384", "+ramp_v=0.51", "+step_ps=50000"]


def main():
    if sys.argv[1:]:
        print(f"model: FAIL: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 1
    start = time.monotonic()
    c = Corner("model")
    figures, notes, info = c.measure()
    params = c.write_params(figures, notes, info["area_scale"])
    vvp = c.compile_model()
    sine = c.run_model(vvp, params, SINE, "model_sine")
    ramp = c.run_model(vvp, params, RAMP, "model_ramp")
    try:
        result = model.analyse(model.read_codes(sine, 4096), 1843, model.read_codes(ramp, 16384))
    except (OSError, ValueError) as error:
        c.fail(f"model codes: {error}")
    fit = info["fit"]
    print(f"# core: {info['core']}; cap_carea scale {info['area_scale']:g}")
    print(f"# th fit: worst residual {fit['resid_mv']:.3f} mV over 9 samples")
    print(f"clk_to_phi1e_ns = {info['clk_to_phi1e_s'] * 1e9:.4f}")
    print(f"th_lag_ns = {fit['lag_s'] * 1e9:.4f}")
    for name in ("temp_c", "th_gain", "th_offset_mv", "th_hd2_dbc", "th_hd3_dbc",
                 "th_t_sample_ns", "th_ota_noise_uv", "comp_noise_uv"):
        print(f"{name} = {figures[name]:.6g}")
    for name, seconds in c.seconds.items():
        print(f"# time {name}: {seconds:.0f} s")
    print(f"time_s = {time.monotonic() - start:.0f}")
    print("# sndr_db: the real-number model's figure, with the extracted core's and this corner's")
    print("# parameters; th_ota_noise_uv and comp_noise_uv are estimates from .noise (the model adds")
    print("# the kT/C of Ch, Ce and the DAC's top plates); the other figures are model/typ_figures.txt's")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
