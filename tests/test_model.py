"""The real-number model: its parameter reader and writer, the netlist readers, the figures into
parameters, the analysis of its codes (SNDR, INL, DNL), and short Icarus runs of the model."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from aub_sar import model
from aub_sar.codes import ideal_code
from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
MODEL_SRC = ["model/tb_model.sv", "model/aub_sar_model.sv", "model/th_model.sv",
             "model/cdac_model.sv", "model/comp_model.sv", "rtl/sar_ctrl.sv"]


# ---------------------------------------------------------------------------- parameter files
def test_params_read_with_comments_and_blank_lines():
    text = "# a comment\n\nth_gain = 0.998\n  # indented comment\nth_offset_v=-1.5e-3\n"
    assert model.parse_params(text) == {"th_gain": 0.998, "th_offset_v": -1.5e-3}


@pytest.mark.parametrize("text", [
    "th_gain 0.998\n",             # no '='
    "th_gain = 0.998 extra\n",     # trailing words
    "th_gain = 1\nth_gain = 2\n",  # given twice
    "th_gain = one\n",             # not a number
    "th_gain = nan\n",             # not finite
    "= 1\n",                       # no name
])
def test_params_refused(text):
    with pytest.raises(ValueError):
        model.parse_params(text)


def test_params_file_with_unparsed_line_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        model.read_params(CASES / "model_params_unparsed.params")


def test_params_missing_file_fails():
    with pytest.raises(OSError):
        model.read_params(CASES / "no_such.params")


def test_params_written_read_back():
    rows = [("a_v", 0.5, "a note"), ("b_f", 2.004215e-12, ""), ("seed", 7, "")]
    text = model.format_params(rows, ["header line", ""])
    assert text.startswith("# header line\n#\n# a note\na_v = 0.5\n")
    assert model.parse_params(text) == {"a_v": 0.5, "b_f": 2.004215e-12, "seed": 7.0}
    with pytest.raises(ValueError):
        model.format_params(rows + [("a_v", 1, "")], [])


def test_check_command_refuses_unparsed_file(capsys):
    assert model.main(["check", str(CASES / "model_params_unparsed.params")]) == 1
    assert model.main(["check", str(ROOT / "model/typ.params")]) == 0


# ---------------------------------------------------------------------------- netlists
def test_spice_values():
    assert model.spice_value("25f") == pytest.approx(25e-15)
    assert model.spice_value("4.166u") == pytest.approx(4.166e-6)
    assert model.spice_value("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        model.spice_value("abc")


def test_cap_cmim_area_and_perimeter():
    # 4.1 um square: 1.5 fF/um2 * 16.81 um2 + 0.04 fF/um * 16.4 um
    assert model.cap_cmim(4.1, 4.1) == pytest.approx(25.215e-15 + 0.656e-15)
    assert model.cmim_sigma(4.1, 4.1) == pytest.approx(0.01 / 4.1)


def test_the_products_dac_read_from_its_netlist():
    cdac = model.read_cdac(ROOT / "spice/cdac.spice")
    assert cdac["units"] == {"b9": 16, "b8": 8, "b7": 4, "b6": 2, "b5": 1,
                             "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dummy": 1}
    assert cdac["unit_um"] == pytest.approx((4.1, 4.1))
    assert cdac["bridge_um"] == pytest.approx((4.166, 4.166))
    assert cdac["parasitics"]["Cpar_top"][1] == pytest.approx(25e-15)
    assert cdac["parasitics"]["Cpar_bridge"][1] == pytest.approx(5e-15)
    # the bridge is 32/31 of a unit, so the LSB sub-array is one unit seen from the top
    caps = model.dac_caps(cdac)
    assert caps["cb"] / caps["cu"] == pytest.approx(32 / 31, rel=1e-3)


def test_another_dac_read_from_a_written_netlist():
    cdac = model.read_cdac(CASES / "cdac_case.spice")
    assert cdac["units"]["b9"] == 2 and cdac["units"]["b0"] == 4 and cdac["units"]["b5"] == 1
    assert cdac["unit_um"] == pytest.approx((5, 5))
    assert cdac["parasitics"]["Cpar_top"][1] == pytest.approx(8e-15)
    assert cdac["parasitics"]["Cpar_bridge"][1] == pytest.approx(1.5e-15)


def test_dac_without_its_bridge_parasitic_fails():
    with pytest.raises(ValueError, match="Cpar_bridge"):
        model.read_cdac(CASES / "cdac_case_no_bridge_par.spice")


def test_th_net_capacitors():
    th = model.read_th_net(ROOT / "spice/th_net.spice")
    assert th["ch"] == pytest.approx((36.5, 36.5)) and th["ce"] == pytest.approx((36.5, 36.5))
    assert model.cap_cmim(*th["ch"]) == pytest.approx(2.0e-12, rel=0.01)


def test_attenuation_and_preamp_load():
    caps = model.dac_caps(model.read_cdac(ROOT / "spice/cdac.spice"))
    # without loads: a = 32 Cu / (32 Cu) = 1 up to the bridge's rounding
    assert model.top_attenuation(caps, 0.0, False) == pytest.approx(1.0, abs=2e-3)
    cin = model.preamp_cin(caps, 0.816)
    assert model.top_attenuation(caps, cin, False) == pytest.approx(0.816, abs=1e-9)
    # 32 Cu (1/a - 1), a 26 fF unit
    assert cin == pytest.approx(32 * caps["cu"] * (1 / 0.816 - 1), rel=5e-3)
    with pytest.raises(ValueError):
        model.preamp_cin(caps, 1.2)


# ---------------------------------------------------------------------------- track-and-hold transfer
def test_harmonic_coefficients_give_their_harmonics():
    amp, gain, hd2, hd3 = 0.4, 0.998, -80.0, -60.0
    k2, k3 = model.harmonic_coefficients(hd2, hd3, 1, -1, amp)
    n, cycles = 4096, 101
    vs = amp * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    vh = gain * (vs + k2 * vs ** 2 + k3 * vs ** 3)
    spectrum = np.abs(np.fft.rfft(vh))
    h1, h2, h3 = spectrum[cycles], spectrum[2 * cycles], spectrum[3 * cycles]
    assert 20 * math.log10(h2 / h1) == pytest.approx(hd2, abs=0.05)
    assert 20 * math.log10(h3 / h1) == pytest.approx(hd3, abs=0.05)
    assert k3 < 0 < k2


def test_fit_transfer_recovers_a_known_transfer():
    rng = np.random.default_rng(3)
    vs = rng.uniform(-0.45, 0.45, 200)
    vh = 1.5e-3 + 0.997 * (vs + 2e-3 * vs ** 2 - 0.02 * vs ** 3)
    fit = model.fit_transfer(vs, vh)
    assert fit["gain"] == pytest.approx(0.997, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(1.5e-3, abs=1e-12)
    assert fit["k2"] == pytest.approx(2e-3, rel=1e-6)
    assert fit["k3"] == pytest.approx(-0.02, rel=1e-6)
    with pytest.raises(ValueError):
        model.fit_transfer(vs[:5], vh[:5])


# ---------------------------------------------------------------------------- figures into parameters
def case_rows():
    figures, notes = model.read_figures(CASES / "model_figures_case.txt")
    cdac = model.read_cdac(ROOT / "spice/cdac.spice")
    th = model.read_th_net(ROOT / "spice/th_net.spice")
    return figures, notes, cdac, th


def test_figures_into_parameters():
    figures, notes, cdac, th = case_rows()
    params = {name: value for name, value, _ in model.model_rows(figures, notes, cdac, th)}
    assert params["temp_c"] == 125
    assert params["t_clk_s"] == pytest.approx(71.4286e-9)
    assert params["th_offset_v"] == pytest.approx(1.5e-3)
    assert params["th_t_sample_s"] == pytest.approx(1e-9)
    assert params["th_ota_noise_v"] == pytest.approx(150e-6)
    assert params["comp_offset_v"] == pytest.approx(-0.5e-3)
    assert params["comp_noise_v"] == pytest.approx(120e-6)
    assert params["comp_tau_s"] == pytest.approx(0.3e-9)
    # -80 dBc at 0.4 V: k2 = 2e-4 / 0.4; -60 dBc: k3 = -4e-3 / 0.16
    assert params["th_k2_per_v"] == pytest.approx(2 * 1e-4 / 0.4)
    assert params["th_k3_per_v2"] == pytest.approx(-4 * 1e-3 / 0.16)
    assert params["lsb_v"] == pytest.approx(1.0 / 1024)
    assert params["dac_units_b9"] == 16 and params["dac_units_dummy"] == 1
    assert params["dac_cu_sigma"] == pytest.approx(0.01 / 4.1)
    assert params["dac_cpar_top_f"] == pytest.approx(25e-15)
    # with the parasitics the attenuation is below the measured one without them
    assert params["dac_a_top"] < 0.80


def test_figures_note_carried_into_parameters():
    figures, notes, cdac, th = case_rows()
    rows = {name: note for name, _, note in model.model_rows(figures, notes, cdac, th)}
    assert "a corner at 125 C" in rows["temp_c"]
    assert "HD3 -60 dBc" in rows["th_k2_per_v"]


def test_missing_and_unknown_figures_fail():
    figures, notes, cdac, th = case_rows()
    short = dict(figures)
    del short["comp_noise_uv"]
    with pytest.raises(ValueError, match="comp_noise_uv"):
        model.model_rows(short, notes, cdac, th)
    extra = dict(figures, th_gain_typo=1.0)
    with pytest.raises(ValueError, match="th_gain_typo"):
        model.model_rows(extra, notes, cdac, th)


def test_committed_default_parameters_are_current(tmp_path):
    """model/typ.params is generated: regenerating it from its inputs gives the same file."""
    out = tmp_path / "typ.params"
    done = subprocess.run(["python3", "tools/model_params.py", "model/typ_figures.txt", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "model/typ.params").read_text()


# ---------------------------------------------------------------------------- analysis of codes
def test_ideal_quantised_sine_reads_its_sndr(tmp_path):
    n, cycles = 4096, 1843
    amp = 0.5 * 10 ** (-1 / 20)
    vd = amp * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.3)
    codes = [ideal_code(v) for v in vd]
    path = tmp_path / "sine.codes"
    path.write_text("".join(f"{c}\n" for c in codes))
    result = model.analyse(model.read_codes(path, n), cycles)
    assert result["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_noisy_quantised_sine_reads_its_known_sndr():
    n, cycles, sigma = 4096, 1843, 1.0e-3
    amp = 0.5 * 10 ** (-1 / 20)
    rng = np.random.default_rng(5)
    vd = amp * np.sin(2 * np.pi * cycles * np.arange(n) / n) + rng.normal(0, sigma, n)
    codes = np.array([ideal_code(v) for v in vd])
    lsb = 1.0 / 1024
    expected = 10 * math.log10(amp ** 2 / 2 / (lsb ** 2 / 12 + sigma ** 2))  # 52.5 dB
    assert model.analyse(codes, cycles)["sndr_db"] == pytest.approx(expected, abs=0.3)


def test_ideal_ramp_has_no_inl_or_dnl():
    vd = np.linspace(-0.51, 0.51, 1024 * 32)
    inl, dnl = model.inl_dnl([ideal_code(v) for v in vd])
    assert np.max(np.abs(dnl)) < 0.07 and np.max(np.abs(inl)) < 0.07


def test_wide_code_reads_its_dnl():
    # code 300 twice as wide, 301 gone: DNL +1 and -1 there, INL +1 from 301 on
    counts = np.full(1024, 16)
    counts[300], counts[301] = 32, 0
    codes = np.repeat(np.arange(1024), counts)
    inl, dnl = model.inl_dnl(codes)
    assert dnl[299] == pytest.approx(1.0) and dnl[300] == pytest.approx(-1.0)
    assert inl[300] == pytest.approx(1.0) and inl[301] == pytest.approx(0.0)


def test_ramp_that_misses_an_end_fails():
    with pytest.raises(ValueError, match="overdrive"):
        model.inl_dnl(np.arange(1, 1024))


@pytest.mark.parametrize("text,count", [("512\n51x\n", None), ("512\n1024\n", None), ("512\n513\n", 3), ("", None)])
def test_codes_file_refused(tmp_path, text, count):
    path = tmp_path / "c.codes"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_codes(path, count)


# ---------------------------------------------------------------------------- the model in Icarus
@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    """The model compiled; Icarus missing is a failure, not a skip."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is needed"
    out = tmp_path_factory.mktemp("model") / "tb_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", str(out)] + MODEL_SRC,
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out


def ideal_params(path):
    """model/typ.params with every error source off: unity gain and no offset in the
    track-and-hold, no noise (0 K), no mismatch, no harmonics, no parasitic on the bridge node, no
    comparator offset."""
    off = {"th_gain": 1, "th_offset_v": 0, "temp_c": -273.15, "th_ota_noise_v": 0, "comp_noise_v": 0, "dac_cu_sigma": 0,
           "dac_cb_sigma": 0, "th_k2_per_v": 0, "th_k3_per_v2": 0, "dac_cpar_bridge_f": 0,
           "comp_offset_v": 0}
    lines = []
    for line in (ROOT / "model/typ.params").read_text().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name} = {off[name]}" if name in off and "=" in line else line)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_model(vvp, tmp_path, params, *args):
    codes, vs = tmp_path / "out.codes", tmp_path / "out.vs"
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={params}", f"+out={codes}",
                           f"+vs_out={vs}"] + list(args), capture_output=True, text=True, timeout=120)
    return done, codes, vs


def test_ideal_model_converts_each_sample_to_its_ideal_code(vvp, tmp_path):
    params = ideal_params(tmp_path / "ideal.params")
    done, codes, vs = run_model(vvp, tmp_path, params, "+stim=sine", "+samples=256", "+bin=115")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "err = 0" in done.stdout
    got = model.read_codes(codes, 256)
    sampled = np.loadtxt(vs)[:, 1]
    # the first code read is the first sample's: 14 cycles of latency, one code a frame
    assert list(got) == [ideal_code(v) for v in sampled[:256]]


def test_typical_model_is_noisy_but_seeded(vvp, tmp_path):
    params = ROOT / "model/typ.params"
    first, codes, _ = run_model(vvp, tmp_path, params, "+stim=sine", "+samples=256", "+bin=115")
    assert first.returncode == 0, first.stdout + first.stderr
    a = model.read_codes(codes, 256)
    again, codes, _ = run_model(vvp, tmp_path, params, "+stim=sine", "+samples=256", "+bin=115")
    b = model.read_codes(codes, 256)
    assert list(a) == list(b)  # fixed seeds: the same codes each run
    (tmp_path / "ideal").mkdir()
    ideal = model.read_codes(run_model(vvp, tmp_path / "ideal", ideal_params(tmp_path / "i.params"),
                                       "+stim=sine", "+samples=256", "+bin=115")[1], 256)
    assert 0 < np.sum(a != ideal)  # the noise and the mismatch move codes


def test_model_stops_on_a_missing_or_unparsed_parameter(vvp, tmp_path):
    short = tmp_path / "short.params"
    short.write_text("".join(l + "\n" for l in (ROOT / "model/typ.params").read_text().splitlines()
                             if not l.startswith("th_gain")))
    done, _, _ = run_model(vvp, tmp_path, short, "+stim=sine", "+samples=16")
    assert done.returncode != 0 and "th_gain" in done.stdout + done.stderr
    done, _, _ = run_model(vvp, tmp_path, CASES / "model_params_unparsed.params", "+stim=sine", "+samples=16")
    assert done.returncode != 0 and "unparsed line" in done.stdout + done.stderr
