"""The model bench's shared code (python/aub_sar/model_bench.py) and the agreement bench's
deck building and model inputs (benches/agreement.py); the tb_model list stimulus in Icarus."""

import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest

from aub_sar import model, model_bench
from aub_sar.codes import ideal_code
from conftest import CASES
from test_model import MODEL_SRC, ROOT, ideal_params


def agreement():
    spec = importlib.util.spec_from_file_location("agreement_bench", ROOT / "benches/agreement.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


# ---------------------------------------------------------------------------- the held-output fit
def test_fit_held_recovers_transfer_and_lag():
    ts = 1e-6 * np.arange(9) + 0.714e-6
    slope = model_bench.source_slope(ts)
    vs = model_bench.AMP_DIFF * np.sin(2 * math.pi * 4 / 9e-6 * ts)
    lag = 0.64e-9
    vh = -1.2e-5 + 0.9994 * (vs + 3e-4 * vs ** 2 - 2e-3 * vs ** 3) - 0.9994 * lag * slope
    fit = model_bench.fit_held(vs, vh, slope)
    assert fit["gain"] == pytest.approx(0.9994, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(-1.2e-5, abs=1e-12)
    assert fit["k2"] == pytest.approx(3e-4, rel=1e-6)
    assert fit["k3"] == pytest.approx(-2e-3, rel=1e-6)
    assert fit["lag_s"] == pytest.approx(lag, rel=1e-6)
    assert fit["resid_mv"] < 1e-6
    # the harmonics a sine of the record's amplitude shows: |H3/H1| = k3 A^2 / 4
    amp = fit["amplitude_v"]
    assert fit["hd3_dbc"] == pytest.approx(20 * math.log10(2e-3 * amp ** 2 / 4))


def test_fit_held_refuses_too_few_or_degenerate_samples():
    with pytest.raises(ValueError):
        model_bench.fit_held(np.zeros(7), np.zeros(7), np.zeros(7))
    # nine samples of one input: the fit is not determined
    with pytest.raises(ValueError, match="rank"):
        model_bench.fit_held(np.full(9, 0.1), np.full(9, 0.1), np.zeros(9))


def test_fit_sine_samples_are_nine_phases():
    # 4 cycles in 9 frames: nine distinct phases, none repeated
    phases = sorted((4 * k / 9) % 1 for k in range(9))
    assert min(np.diff(phases)) == pytest.approx(1 / 9)


# ---------------------------------------------------------------------------- corner facts
@pytest.mark.parametrize("section,scale", [("cap_typ", 1.0), ("cap_wcs", 1.1), ("cap_bcs", 0.9)])
def test_cap_area_scale_of_a_section(section, scale):
    assert model_bench.cap_area_scale(CASES / "cornerCAP_case.lib", section) == pytest.approx(scale)


@pytest.mark.parametrize("section", ["cap_none", "cap_odd"])
def test_cap_area_scale_unread_fails(section):
    with pytest.raises(ValueError):
        model_bench.cap_area_scale(CASES / "cornerCAP_case.lib", section)


def test_figures_file_written_reads_back(tmp_path):
    figures, notes = model.read_figures(ROOT / "model/typ_figures.txt")
    figures["th_gain"], notes["th_gain"] = 0.99935, "a fit"
    path = tmp_path / "f.txt"
    path.write_text(model_bench.format_figures(figures, notes))
    again, again_notes = model.read_figures(path)
    assert again == pytest.approx(figures)
    assert again_notes["th_gain"] == "a fit"


# ---------------------------------------------------------------------------- decks
def test_decks_select_their_solver():
    th = model_bench.th_sine_deck("H", "B", "C", "W", ["xnet_xsfin"], 9, 2)
    assert ".option method=gear reltol=1e-4 klu" in th
    assert th.count("meas tran ts_") == 9 and "fall=11" in th and "fall=12" not in th
    assert ".tran 2e-10 1.200000e-05" in th
    comp = model_bench.comp_noise_deck("H", "N")
    # .noise returns nothing under KLU on this ngspice: the noise decks take the sparse solver
    assert ".option sparse" in comp and "klu" not in comp
    pg = model_bench.phasegen_deck("H", "N")
    assert "klu" in pg and pg.count("benches/phasegen_loads.inc") == 1


def test_agreement_deck_inlines_and_shortens(tmp_path):
    ag = agreement()
    text = ag.inline(CASES / "inline_case/top.sp")
    assert "r1 a 0 1k" in text and "r2 b 0 2k" in text and ".include" not in text
    deck = ag.sine_deck("HEADER", "NET", "cosim0001", 2)
    assert ".include HEADER" in deck and ".include NET" in deck
    assert "./cosim0001" in deck and "$ROOT" not in deck
    assert "tend={F0+53*T}" in deck
    assert "out2 " in deck and "out3 " not in deck and "bench_done" in deck
    full = ag.sine_deck("HEADER", "NET", "cosim0001", 8)
    assert "tend={F0+137*T}" in full and "out8 " in full


def test_agreement_source_matches_the_sine_deck():
    ag = agreement()
    T = 71.4286e-9
    assert ag.F0 == pytest.approx(6 * T)
    assert ag.FIN == pytest.approx(3 / 8 * 1 / (14 * T))
    # the sine deck's first sample (phi1e falls 10 T into frame 1, 14 T after F0 + 10 T)
    t = ag.F0 + 24 * T
    assert ag.source(t) == pytest.approx(ag.AMP * math.sin(2 * math.pi * ag.FIN * 24 * T + math.radians(20)))
    h = 1e-12
    assert ag.source_slope(t) == pytest.approx((ag.source(t + h) - ag.source(t - h)) / (2 * h), rel=1e-5)


# ---------------------------------------------------------------------------- tb_model +stim=list
@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is needed"
    out = tmp_path_factory.mktemp("model_list") / "tb_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(out)] + MODEL_SRC,
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def test_list_stimulus_gives_each_listed_input_its_ideal_code(vvp, tmp_path):
    # none on a transition (a multiple of 1 LSB = 1/1024 V): 0.3 LSB off each
    inputs = [v + 0.3 / 1024 for v in (0.1, -0.2, 0.3, -0.4, 0.0, 0.25, -0.05, 0.4)]
    lst = tmp_path / "list.txt"
    lst.write_text("".join(f"{v}\n" for v in inputs))
    params = ideal_params(tmp_path / "ideal.params")
    codes, vs = tmp_path / "out.codes", tmp_path / "out.vs"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", "+stim=list", f"+list={lst}",
                           "+samples=8", f"+out={codes}", f"+vs_out={vs}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    sampled = np.loadtxt(vs)[:8, 1]
    assert sampled == pytest.approx(inputs, abs=1e-9)
    # code k is listed input k's (the alignment agreement.py relies on)
    assert list(model.read_codes(codes, 8)) == [ideal_code(v) for v in inputs]


def test_list_stimulus_refuses_an_unparsed_file(vvp, tmp_path):
    lst = tmp_path / "list.txt"
    lst.write_text("0.1\nabc\n")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={ROOT / 'model/typ.params'}",
                           "+stim=list", f"+list={lst}", "+samples=2", f"+out={tmp_path / 'o'}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 or "not a number" in done.stdout + done.stderr


# ---------------------------------------------------------------------------- the model's circuit fault
def test_dac_bridge_fault_applies_to_a_copy_and_moves_the_bridge(tmp_path):
    patch = ROOT / "tests/faults/dac_bridge_32_28.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    assert shutil.which("git"), "git is needed to apply the planted fault"
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice/cdac.spice", tmp_path / "spice/cdac.spice")
    for args in (["--check"], []):
        done = subprocess.run(["git", "apply"] + args + [str(patch)], cwd=tmp_path,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
    caps = model.dac_caps(model.read_cdac(tmp_path / "spice/cdac.spice"))
    assert caps["cb"] / caps["cu"] == pytest.approx(32 / 28, rel=2e-3)
    # the LSB sub-array (32 units) in series with the bridge, seen from the top plate
    seen = caps["cl"] * caps["cb"] / (caps["cl"] + caps["cb"]) / caps["cu"]
    assert seen == pytest.approx(1.10, abs=0.01)


# ---------------------------------------------------------------------------- ngspice logs
def fails(log, **kw):
    def stop(msg):
        raise RuntimeError(msg)
    try:
        model_bench.check_log(log, "deck", stop, **kw)
    except RuntimeError:
        return True
    return False


def test_log_checks():
    stepped = ("Warning: singular matrix:  check node n.xb.xmc3.nsg13_lv_nmos#GP\n"
               "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
               "Note: Transient op started\nNote: Transient op finished successfully\n")
    assert fails(stepped)
    assert not fails(stepped, op_stepping_ok=True)
    # stepping that never reaches an operating point stays a failure
    assert fails("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n",
                 op_stepping_ok=True)
    # any other error stays a failure
    assert fails(stepped + "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", op_stepping_ok=True)
    assert fails(stepped + " meas tran ts_1 when v(phi1e)=x fall=3 failed!\n", op_stepping_ok=True)
    assert not fails("vs_1 = 0.1\n")


def test_negative_sampling_delay_reads_the_input_before_track_falls(vvp, tmp_path):
    # the held sample's lag may exceed clock to phi1e (slow_hot: th_t_sample_s = -0.18 ns): the
    # model then reads the input's line that much before the fall of track, and still converts
    params = ideal_params(tmp_path / "ideal.params")
    text = params.read_text()
    assert "\nth_t_sample_s = " in text
    params.write_text("\n".join("th_t_sample_s = -2e-10" if l.startswith("th_t_sample_s =") else l
                                for l in text.splitlines()) + "\n")
    codes, vs = tmp_path / "out.codes", tmp_path / "out.vs"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", "+stim=sine", "+samples=64",
                           "+bin=23", "+step_ps=1000", f"+out={codes}", f"+vs_out={vs}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    got = model.read_codes(codes, 64)
    rows = np.loadtxt(vs)
    ideal = np.array([ideal_code(v) for v in rows[:64, 1]])
    # exact, but for an input within 0.01 LSB of a transition (the arithmetic's rounding)
    near = np.abs((rows[:64, 1] * 1024 + 512) % 1 - 0.5) > 0.49
    assert np.all((got == ideal) | (near & (np.abs(got - ideal) <= 1)))
    assert np.ptp(got) > 800   # the sine spans the codes, not stuck at mid-scale
