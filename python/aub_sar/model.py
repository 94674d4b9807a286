"""The real-number model's parameter file, its inputs from the netlists and the block benches'
figures, and the analysis of the model's codes (SNDR, INL, DNL).

Parameter file: one `name = value` line each; lines starting with '#' are comments. Read
strictly: an unparsed line, a repeated name or a value that is not a number is an error.

    python3 -m aub_sar.model analyse --sine CODES --bin 1843 --ramp CODES
prints sndr_db, inl_lsb and dnl_lsb (and exits non-zero when a file is short or malformed).
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from aub_sar.sndr import sndr_db

BITS = 10
K_BOLTZMANN = 1.380649e-23

# cap_cmim of the kit (capacitors_mod.lib, cmim_core; cornerCAP.lib, cap_typ): 1.5 fF/um2 of
# area and 0.04 fF/um of perimeter; mismatch of a capacitor 1 % um / sqrt(area) (cap_carea_mm).
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIM_F_PER_UM = 40e-18
CMIM_MATCH_UM = 0.01

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---------------------------------------------------------------------------- parameter files
def parse_params(text, where="parameters"):
    """name -> value (float) from `name = value` lines; '#' lines and blank lines are skipped."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ValueError(f"{where}:{number}: unparsed line: {line!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise ValueError(f"{where}:{number}: {name}: not a number: {raw!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{where}:{number}: {name}: not finite: {raw!r}")
        if name in values:
            raise ValueError(f"{where}:{number}: {name} given twice")
        values[name] = value
    return values


def read_params(path):
    path = Path(path)
    return parse_params(path.read_text(), str(path))


def read_figures(path):
    """The figures file: `name = value` lines, each with the comment lines above it (its source)."""
    path = Path(path)
    text = path.read_text()
    values = parse_params(text, str(path))
    notes, pending = {}, []
    for line in text.splitlines():
        if line.lstrip().startswith("#"):
            pending.append(line.lstrip()[1:].strip())
        elif line.strip():
            notes[_LINE.match(line).group(1)] = " ".join(p for p in pending if p)
            pending = []
        else:
            pending = []
    return values, notes


def format_params(rows, header):
    """rows: (name, value, note); header: comment lines. The text of a parameter file."""
    out = [f"# {line}" if line else "#" for line in header]
    seen = set()
    for name, value, note in rows:
        if name in seen:
            raise ValueError(f"{name} given twice")
        seen.add(name)
        if note:
            out.append(f"# {note}")
        out.append(f"{name} = {value:.10g}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------- netlists
def spice_value(text):
    """A SPICE number with its scale suffix: '25f' -> 2.5e-14, '4.1u' -> 4.1e-6."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def cap_cmim(w_um, l_um, area_scale=1.0):
    """cap_cmim's capacitance (F): area term (scaled by the corner's cap_carea) plus perimeter."""
    return CMIM_AREA_F_PER_UM2 * area_scale * w_um * l_um + CMIM_PERIM_F_PER_UM * 2 * (w_um + l_um)


def cmim_sigma(w_um, l_um):
    """One sigma of a cap_cmim's relative mismatch."""
    return CMIM_MATCH_UM / math.sqrt(w_um * l_um)


def _subckts(text):
    """subckt name -> list of its element lines (continuations joined, comments dropped)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            blocks[current].append(words)
    return blocks


def _params(words):
    return {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}


def _cmim_units(blocks, name):
    """(count, w_um, l_um) of the cap_cmim leaves under subckt `name` (all of one size)."""
    count, size = 0, None
    for words in blocks[name]:
        if not words[0].upper().startswith("X"):
            continue
        cell = [w for w in words[1:] if "=" not in w][-1]
        if cell == "cap_cmim":
            p = _params(words)
            this = (spice_value(p["w"]) * 1e6, spice_value(p["l"]) * 1e6)
            n = 1
        elif cell in blocks:
            n, this = _cmim_units(blocks, cell)
        else:
            continue
        if size and this and abs(this[0] - size[0]) + abs(this[1] - size[1]) > 1e-9:
            raise ValueError(f"{name}: unit capacitors of two sizes")
        size = size or this
        count += n
    return count, size


def read_cdac(path):
    """The DAC's array from its netlist: unit count of each bit, the unit's and the bridge's
    size, and the live parasitics of one side (cdac_half)."""
    blocks = _subckts(Path(path).read_text())
    half = blocks.get("cdac_half")
    if half is None:
        raise ValueError(f"{path}: no subckt cdac_half")
    by_name = {w[0].upper(): w for w in half}
    units, unit = {}, None
    for bit in list(range(10)) + ["D"]:
        words = by_name.get(f"XC{bit}")
        if words is None:
            raise ValueError(f"{path}: cdac_half has no XC{bit}")
        count, size = _cmim_units({**blocks, "_": [words]}, "_")
        if unit and size != unit:
            raise ValueError(f"{path}: XC{bit} is not made of the same unit")
        unit = size
        units["dummy" if bit == "D" else f"b{bit}"] = count
    words = by_name.get("XCB")
    if words is None or "cap_cmim" not in words:
        raise ValueError(f"{path}: cdac_half has no cap_cmim bridge XCB")
    p = _params(words)
    bridge = (spice_value(p["w"]) * 1e6, spice_value(p["l"]) * 1e6)
    parasitics = {}
    for words in half:
        if words[0].upper().startswith("C"):
            parasitics[words[0]] = (words[1], spice_value(words[3]))
    for needed in ("Cpar_top", "Cpar_bridge"):
        if needed not in parasitics:
            raise ValueError(f"{path}: cdac_half has no {needed}")
    return {"units": units, "unit_um": unit, "bridge_um": bridge, "parasitics": parasitics}


def read_th_net(path):
    """Ch, Ce, C3, Cf of half p (XChp, XCep, XC3p, XCfp) as (w_um, l_um)."""
    blocks = _subckts(Path(path).read_text())
    net = blocks.get("th_net")
    if net is None:
        raise ValueError(f"{path}: no subckt th_net")
    by_name = {w[0]: w for w in net}
    caps = {}
    for key, inst in (("ch", "XChp"), ("ce", "XCep"), ("c3", "XC3p"), ("cf", "XCfp")):
        words = by_name.get(inst)
        if words is None or "cap_cmim" not in words:
            raise ValueError(f"{path}: th_net has no cap_cmim {inst}")
        p = _params(words)
        caps[key] = (spice_value(p["w"]) * 1e6, spice_value(p["l"]) * 1e6)
    return caps


# ---------------------------------------------------------------------------- the DAC's figures
def dac_caps(cdac, area_scale=1.0):
    """Nominal capacitances (F) of one side: unit, bridge, MSB and LSB sub-arrays, parasitics."""
    cu = cap_cmim(*cdac["unit_um"], area_scale)
    cb = cap_cmim(*cdac["bridge_um"], area_scale)
    u = cdac["units"]
    return {
        "cu": cu,
        "cb": cb,
        "cm": cu * sum(u[f"b{i}"] for i in range(5, 10)),
        "cl": cu * (sum(u[f"b{i}"] for i in range(5)) + u["dummy"]),
        "cpar_top": cdac["parasitics"]["Cpar_top"][1],
        "cpar_bridge": cdac["parasitics"]["Cpar_bridge"][1],
    }


def top_attenuation(caps, cin, with_parasitics=True):
    """a: the top plate's move per volt of all bottom plates moving together (charge conservation
    on the top plate t and the bridge node l)."""
    cpt = cin + (caps["cpar_top"] if with_parasitics else 0.0)
    cpl = caps["cpar_bridge"] if with_parasitics else 0.0
    a11 = caps["cm"] + caps["cb"] + cpt
    a22 = caps["cl"] + caps["cb"] + cpl
    a12 = -caps["cb"]
    return (caps["cm"] * a22 - a12 * caps["cl"]) / (a11 * a22 - a12 * a12)


def preamp_cin(caps, a_measured):
    """The load on the top plate that gives a measured attenuation a without the parasitics
    (bisection on top_attenuation)."""
    if not 0 < a_measured < top_attenuation(caps, 0.0, False):
        raise ValueError(f"attenuation {a_measured} outside (0, {top_attenuation(caps, 0.0, False):.4f})")
    lo, hi = 0.0, 1e-9
    for _ in range(200):
        mid = (lo + hi) / 2
        if top_attenuation(caps, mid, False) > a_measured:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---------------------------------------------------------------------------- track-and-hold transfer
def harmonic_coefficients(hd2_dbc, hd3_dbc, sign2, sign3, amplitude):
    """k2 (1/V), k3 (1/V2) of vh = g (vs + k2 vs^2 + k3 vs^3) that give the second and third
    harmonic hd2, hd3 (dBc) on a sine of this amplitude: |H2/H1| = k2 A / 2, |H3/H1| = k3 A^2 / 4."""
    if amplitude <= 0 or sign2 not in (-1, 1) or sign3 not in (-1, 1):
        raise ValueError("amplitude > 0 and signs of +-1 are needed")
    k2 = sign2 * 2 * 10 ** (hd2_dbc / 20) / amplitude
    k3 = sign3 * 4 * 10 ** (hd3_dbc / 20) / amplitude ** 2
    return k2, k3


def fit_transfer(vs, vh):
    """Least-squares fit of held values vh against sampled inputs vs (volts, differential):
    vh = offset + gain (vs + k2 vs^2 + k3 vs^3). Returns gain, offset_v, k2, k3, and the
    second and third harmonic (dBc) that a sine of the record's amplitude would show."""
    vs = np.asarray(vs, float)
    vh = np.asarray(vh, float)
    if vs.shape != vh.shape or vs.ndim != 1 or len(vs) < 8:
        raise ValueError("at least 8 pairs of sampled and held values are needed")
    c3, c2, c1, c0 = np.polyfit(vs, vh, 3)
    amplitude = (vs.max() - vs.min()) / 2
    k2, k3 = c2 / c1, c3 / c1
    return {
        "gain": c1, "offset_v": c0, "k2": k2, "k3": k3, "amplitude_v": amplitude,
        "hd2_dbc": 20 * math.log10(max(abs(k2) * amplitude / 2, 1e-30)),
        "hd3_dbc": 20 * math.log10(max(abs(k3) * amplitude ** 2 / 4, 1e-30)),
    }


# ---------------------------------------------------------------------------- the parameter set
FIGURES = [
    # name in the figures file, unit scale into the parameter file, parameter name
    ("temp_c", 1.0, "temp_c"),
    ("t_clk_ns", 1e-9, "t_clk_s"),
    ("vrefp_v", 1.0, "vrefp_v"),
    ("vrefn_v", 1.0, "vrefn_v"),
    ("vcmt_v", 1.0, "vcmt_v"),
    ("vin_cm_v", 1.0, "vin_cm_v"),
    ("th_gain", 1.0, "th_gain"),
    ("th_offset_mv", 1e-3, "th_offset_v"),
    ("th_cm_v", 1.0, "th_cm_v"),
    ("th_t_sample_ns", 1e-9, "th_t_sample_s"),
    ("th_ota_noise_uv", 1e-6, "th_ota_noise_v"),
    ("comp_offset_mv", 1e-3, "comp_offset_v"),
    ("comp_noise_uv", 1e-6, "comp_noise_v"),
    ("comp_t_qlsb_ns", 1e-9, "comp_t_qlsb_s"),
    ("comp_tau_ns", 1e-9, "comp_tau_s"),
    ("seed_th", 1.0, "seed_th"),
    ("seed_dac_mismatch", 1.0, "seed_dac_mismatch"),
    ("seed_dac_noise", 1.0, "seed_dac_noise"),
    ("seed_comp", 1.0, "seed_comp"),
]
HARMONICS = ["th_hd2_dbc", "th_hd3_dbc", "th_hd2_sign", "th_hd3_sign", "th_fit_amplitude_v"]


def model_rows(figures, notes, cdac, th, area_scale=1.0):
    """The parameter file's rows (name, value, note) from the figures, the DAC and th_net."""
    missing = [n for n, _, _ in FIGURES if n not in figures]
    missing += [n for n in HARMONICS + ["dac_a_measured"] if n not in figures]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    known = {n for n, _, _ in FIGURES} | set(HARMONICS) | {"dac_a_measured"}
    unknown = sorted(set(figures) - known)
    if unknown:
        raise ValueError(f"figures not known to the model: {', '.join(unknown)}")
    rows = [(param, figures[name] * scale, notes.get(name, "")) for name, scale, param in FIGURES[:10]]
    k2, k3 = harmonic_coefficients(figures["th_hd2_dbc"], figures["th_hd3_dbc"],
                                   int(figures["th_hd2_sign"]), int(figures["th_hd3_sign"]),
                                   figures["th_fit_amplitude_v"])
    sources = " ".join(notes.get(n, "") for n in HARMONICS if notes.get(n))
    harm_note = (f"from th_hd2_dbc = {figures['th_hd2_dbc']:g}, th_hd3_dbc = {figures['th_hd3_dbc']:g} "
                 f"at {figures['th_fit_amplitude_v']:g} V: {sources}")
    rows += [("th_k2_per_v", k2, harm_note), ("th_k3_per_v2", k3, "")]
    rows += [(param, figures[name] * scale, notes.get(name, "")) for name, scale, param in FIGURES[10:]]
    ch, ce = cap_cmim(*th["ch"], area_scale), cap_cmim(*th["ce"], area_scale)
    rows += [("th_ch_f", ch, f"th_net XChp {th['ch'][0]:g} x {th['ch'][1]:g} um cap_cmim"),
             ("th_ce_f", ce, f"th_net XCep {th['ce'][0]:g} x {th['ce'][1]:g} um cap_cmim")]
    caps = dac_caps(cdac, area_scale)
    cin = preamp_cin(caps, figures["dac_a_measured"])
    uw, ul = cdac["unit_um"]
    bw, bl = cdac["bridge_um"]
    rows += [
        ("dac_cu_f", caps["cu"], f"cdac unit cap_cmim {uw:g} x {ul:g} um (area and perimeter)"),
        ("dac_cu_sigma", cmim_sigma(uw, ul), "cap_cmim matching, 1 % um / sqrt(area), one unit"),
        ("dac_cb_f", caps["cb"], f"cdac bridge XCB {bw:g} x {bl:g} um"),
        ("dac_cb_sigma", cmim_sigma(bw, bl), "cap_cmim matching of the bridge"),
    ]
    for bit in range(10):
        rows.append((f"dac_units_b{bit}", cdac["units"][f"b{bit}"], "units of each bit, from cdac_half" if bit == 0 else ""))
    rows.append(("dac_units_dummy", cdac["units"]["dummy"], ""))
    rows += [
        ("dac_cpar_top_f", caps["cpar_top"], "cdac_half Cpar_top (estimated, live in the netlist)"),
        ("dac_cpar_bridge_f", caps["cpar_bridge"], "cdac_half Cpar_bridge (estimated, live in the netlist)"),
        ("dac_cin_preamp_f", cin, f"the top-plate load that gives a = {figures['dac_a_measured']:g} without "
                                  f"the parasitics ({notes.get('dac_a_measured', '')})"),
        ("dac_a_top", top_attenuation(caps, cin), "the top plates' attenuation with every load above"),
        ("lsb_v", 2 * (figures["vrefp_v"] - figures["vrefn_v"]) / 2 ** BITS, "2 (vrefp - vrefn) / 1024"),
    ]
    return rows


# ---------------------------------------------------------------------------- analysis of codes
def read_codes(path, count=None):
    """Codes, one integer a line, each within 0..1023; `count` of them if given."""
    path = Path(path)
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not re.fullmatch(r"\s*\d+\s*", line):
            raise ValueError(f"{path}:{number}: not a code: {line!r}")
        code = int(line)
        if code >= 2 ** BITS:
            raise ValueError(f"{path}:{number}: code {code} out of range")
        codes.append(code)
    if count is not None and len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, {count} expected")
    if not codes:
        raise ValueError(f"{path}: no codes")
    return np.array(codes)


def inl_dnl(codes, bits=BITS):
    """Code-density (histogram) INL and DNL of a ramp that overdrives both ends (LSB).

    The end codes are left out; DNL_k = n_k / mean(n) - 1, INL_k = sum of DNL below k (end-point
    line, since the DNL sums to zero). A missing code reads DNL = -1."""
    counts = np.bincount(np.asarray(codes, int), minlength=2 ** bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the ramp must overdrive both ends (codes 0 and full scale)")
    inner = counts[1:-1].astype(float)
    dnl = inner / inner.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))
    return inl, dnl


def analyse(sine_codes, bin_, ramp_codes=None):
    out = {"sndr_db": sndr_db(sine_codes - np.mean(sine_codes), bin_)}
    if ramp_codes is not None:
        inl, dnl = inl_dnl(ramp_codes)
        out["inl_lsb"] = float(np.max(np.abs(inl)))
        out["dnl_lsb"] = float(np.max(np.abs(dnl)))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aub_sar.model")
    sub = parser.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("analyse", help="SNDR of the sine's codes, INL and DNL of the ramp's")
    a.add_argument("--sine", required=True)
    a.add_argument("--samples", type=int, default=4096)
    a.add_argument("--bin", type=int, default=1843)
    a.add_argument("--ramp")
    a.add_argument("--ramp-samples", type=int)
    c = sub.add_parser("check", help="read a parameter file strictly")
    c.add_argument("params")
    args = parser.parse_args(argv)
    try:
        if args.cmd == "check":
            print(f"parameters = {len(read_params(args.params))}")
            return 0
        ramp = read_codes(args.ramp, args.ramp_samples) if args.ramp else None
        result = analyse(read_codes(args.sine, args.samples), args.bin, ramp)
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
