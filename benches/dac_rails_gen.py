#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac_rails_gen.py: writes dac_rails.sp, the SAR's trial codes as PWLs
# ----------------------------------------------------------------------------
"""Writes benches/dac_rails.sp: python3 benches/dac_rails_gen.py"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

T = 71.43e-9
FRAME = 14
# one cycle of conversion phases first, so the bootstrap capacitors start charged
LEAD = 1
EDGE = 0.1e-9

# sampled differential inputs (V), one frame each; mid-scale sits 0.3 LSB above 512
INPUTS = [("neg", -0.499), ("pos", 0.499), ("mid", 0.3 / 1024)]


def trials(vin):
    """The controller's ten trial codes for a sampled input: keep a bit while Vdac < vin."""
    code, out = 0, []
    for bit in range(9, -1, -1):
        trial = code | (1 << bit)
        out.append(trial)
        if trial / 1024 - 0.5 < vin:
            code = trial
    return out


def pwl(levels, vdd="{vdd}"):
    """levels: (time, 0/1) in time order; a 0.1 ns edge at each change."""
    points = [(0.0, levels[0][1])]
    for t, v in levels[1:]:
        if v != points[-1][1]:
            points += [(t, points[-1][1]), (t + EDGE, v)]
    return " ".join(f"{t * 1e9:.2f}n {vdd if v else 0}" for t, v in points)


def wrap(head, text, width=96):
    words, lines, line = text.split(), [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line + ")")
    return "\n".join(lines)


def twin():
    """cdac's top level from spice/cdac.spice as cdac_twin, each reset switch ideal: a device gated
    by sampt becomes a switch between the same nodes, its samptb partner is left out."""
    lines = (ROOT / "spice/cdac.spice").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt cdac "))
    end = lines.index(".ends cdac", start)
    out, switches = [], 0
    for line in lines[start:end + 1]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0].upper().startswith("XMT"):
            if words[2] == "sampt":
                out.append(f"S{words[0][3:]} {words[1]} {words[3]} sampt vssa swreset")
                switches += 1
            elif words[2] != "samptb":
                raise SystemExit(f"dac_rails_gen: reset switch not on sampt or samptb: {line}")
            continue
        out.append(line)
    if switches != 4:
        raise SystemExit(f"dac_rails_gen: {switches} reset switches in cdac, 4 expected")
    out[0] = out[0].replace(".subckt cdac ", ".subckt cdac_twin ")
    out[-1] = ".ends cdac_twin"
    return "\n".join(out) + "\n"


def main():
    codes = [trials(v) for _, v in INPUTS]
    stop = (len(INPUTS) * FRAME + LEAD) * T

    # frame k: sampb low at k F, samp 1 ns .. 3 T, sampt (k F - 0.5 T) .. 2.5 T, trial j at 3 T + j T
    samp, sampb, sampt = [(0.0, 0)], [(0.0, 1)], [(0.0, 0)]
    for k in range(len(INPUTS)):
        f = (k * FRAME + LEAD) * T
        samp += [(f + 1e-9, 1), (f + 3 * T, 0)]
        sampb += [(f, 0), (f + 3 * T + 1e-9, 1)]
        sampt += [(f - 0.5 * T, 1), (f + 2.5 * T, 0)]
    phases = {"samp": samp, "sampb": sampb, "sampt": sampt,
              "samptb": [(t, 1 - v) for t, v in sampt]}

    bits = {}
    for bit in range(10):
        levels = [(0.0, 1 if bit == 9 else 0)]
        for k, frame in enumerate(codes):
            for j, code in enumerate(frame):
                levels.append(((k * FRAME + LEAD + 3 + j) * T, (code >> bit) & 1))
        bits[bit] = levels

    lines = []
    for name in ("samp", "sampb", "sampt", "samptb"):
        lines.append(wrap(f"v{name:<7} {name:<6} 0 pwl(", pwl(phases[name])))
    for bit in range(9, -1, -1):
        lines.append(wrap(f"vcp{bit} cp{bit} 0 pwl(", pwl(bits[bit])))
    for bit in range(9, -1, -1):
        inverse = [(t, 1 - v) for t, v in bits[bit]]
        lines.append(wrap(f"vcn{bit} cn{bit} 0 pwl(", pwl(inverse)))

    vin = [(0.0, INPUTS[0][1])]
    for k in range(1, len(INPUTS)):
        t = (k * FRAME + LEAD - 0.5) * T
        vin += [(t, INPUTS[k - 1][1]), (t + 0.5e-9, INPUTS[k][1])]
    vin_pwl = " ".join(f"{t * 1e9:.2f}n {v:.6g}" for t, v in vin)

    strobes = {name: ((k * FRAME + LEAD + 12.5) * T - 0.5e-9) for k, (name, _) in enumerate(INPUTS)}
    mid = [k for k, (name, _) in enumerate(INPUTS) if name == "mid"][0]
    first_mid = (mid * FRAME + LEAD + 3.5) * T - 0.5e-9
    assert codes[mid][0] == 512 and codes[mid][-1] == 513

    table = "\n".join(f"* {name:<4} {v:+.6f} V: " + " ".join(str(c) for c in frame)
                      for (name, v), frame in zip(INPUTS, codes))
    deck = TEMPLATE.format(
        phases_codes="\n".join(lines), vin=vin_pwl, table=table, stop=stop * 1e9,
        t_pos=strobes["pos"] * 1e9, t_neg=strobes["neg"] * 1e9, t_mid=strobes["mid"] * 1e9,
        twin=twin(), t_mid0=first_mid * 1e9, t_from=(LEAD + 2.5) * T * 1e9)
    Path(__file__).with_name("dac_rails.sp").write_text(deck)


TEMPLATE = """\
* ----------------------------------------------------------------------------
* dac_rails.sp: DAC top plates and leakage over SAR frames at +-FS
* ----------------------------------------------------------------------------
* Generated by dac_rails_gen.py: edit that script, not this deck.
.include ../spice/cdac.spice
.include ../spice/preamp.spice

* --- supplies, references, common modes ---
vdd   vdda 0 {{vdd}}
vdp   vdda_p 0 {{vdd}}
vrp   vrp0 0 0.80
rrp   vrp0 vrefp 5
vrn   vrn0 0 0.30
rrn   vrn0 vrefn 5
vct   vcmt 0 0.30
vcm   vcm 0 0.55
ib    ib 0 dc 10u
ibt   ibt 0 dc 10u

* --- sampled input around 0.55 V through 100 ohm, each DAC its own ---
vin   vin 0 pwl({vin})
ethp  thp0 0 vol = '0.55 + 0.5*v(vin)'
ethn  thn0 0 vol = '0.55 - 0.5*v(vin)'
rthp  thp0 thp 100
rthn  thn0 thn 100
rthpt thp0 thpt 100
rthnt thn0 thnt 100

* --- phases and trial codes ---
* one cycle in conversion, then frames of 14 T: sampb falls at 0, samp 1 ns .. 3 T, sampt from 0.5 T before the frame to 2.5 T,
* trial j of ten at (3 + j) T; trial codes per frame:
{table}
{phases_codes}

* --- DAC under test and its twin, each with the preamp as load ---
xdac  thp thn dacp dacn vrefp vrefn vcm vcmt cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 samp sampb sampt samptb vdda 0 cdac
xpre  dacn dacp pop pon ib vdda_p 0 preamp
xtwin thpt thnt dacpt dacnt vrefp vrefn vcm vcmt cp9 cp8 cp7 cp6 cp5 cp4 cp3 cp2 cp1 cp0
+ cn9 cn8 cn7 cn6 cn5 cn4 cn3 cn2 cn1 cn0 samp sampb sampt samptb vdda 0 cdac_twin
xpret dacnt dacpt popt pont ibt vdda_p 0 preamp

* The twin is cdac's top level with ideal reset switches (Roff 1e15 ohm), copied by the script,
* so the two differ by the reset switches alone.
.model swreset sw vt=0.5 vh=0 ron=100 roff=1e15
{twin}
.option method=gear reltol=1e-4
.save v(dacp) v(dacn) v(xdac.lt_p) v(xdac.lt_n) v(dacpt) v(dacnt) v(vdda)
.tran 1n {stop:.2f}n

.control
run
let lsb = 1 / 1024

* --- lowest and highest level of each top-plate node, from the first sampling instant ---
meas tran dacp_min_v min v(dacp) from={t_from:.3f}n
meas tran dacn_min_v min v(dacn) from={t_from:.3f}n
meas tran lt_p_min_v min v(xdac.lt_p) from={t_from:.3f}n
meas tran lt_n_min_v min v(xdac.lt_n) from={t_from:.3f}n
meas tran dacp_max_v max v(dacp) from={t_from:.3f}n
meas tran dacn_max_v max v(dacn) from={t_from:.3f}n
meas tran lt_p_max_v max v(xdac.lt_p) from={t_from:.3f}n
meas tran lt_n_max_v max v(xdac.lt_n) from={t_from:.3f}n
meas tran vdd_v find v(vdda) at=1n
let top_min_v = min(min(dacp_min_v, dacn_min_v), min(lt_p_min_v, lt_n_min_v))
let top_max_v = max(max(dacp_max_v, dacn_max_v), max(lt_p_max_v, lt_n_max_v))
let headroom_v = vdd_v - top_max_v

* --- leakage: top-plate difference at the last trial against the twin's ---
* At +-FS the last trial leaves every bottom plate but one unit's within 0.5 mV of its sampled
* level, so the switch capacitance that the twin lacks drops out and the difference is the leaked
* charge. At mid-scale it does not: twin_mid_lsb is that capacitance's effect on the LSB sub-array.
* the twin's move per LSB about balance, from its mid-scale frame (codes 512 and 513)
meas tran tw0p find v(dacpt) at={t_mid0:.3f}n
meas tran tw0n find v(dacnt) at={t_mid0:.3f}n
meas tran tw9p find v(dacpt) at={t_mid:.3f}n
meas tran tw9n find v(dacnt) at={t_mid:.3f}n
let a_ss = ((tw9p - tw9n) - (tw0p - tw0n)) / lsb
let step = a_ss * lsb
meas tran pos_p  find v(dacp)  at={t_pos:.3f}n
meas tran pos_n  find v(dacn)  at={t_pos:.3f}n
meas tran pos_pt find v(dacpt) at={t_pos:.3f}n
meas tran pos_nt find v(dacnt) at={t_pos:.3f}n
meas tran neg_p  find v(dacp)  at={t_neg:.3f}n
meas tran neg_n  find v(dacn)  at={t_neg:.3f}n
meas tran neg_pt find v(dacpt) at={t_neg:.3f}n
meas tran neg_nt find v(dacnt) at={t_neg:.3f}n
meas tran mid_p  find v(dacp)  at={t_mid:.3f}n
meas tran mid_n  find v(dacn)  at={t_mid:.3f}n
let leak_pos_lsb = ((pos_p - pos_n) - (pos_pt - pos_nt)) / step
let leak_neg_lsb = ((neg_p - neg_n) - (neg_pt - neg_nt)) / step
let twin_mid_lsb = ((mid_p - mid_n) - (tw9p - tw9n)) / step
let leak_max_lsb = max(abs(leak_pos_lsb), abs(leak_neg_lsb))

echo "dacp_min_v = $&dacp_min_v"
echo "dacn_min_v = $&dacn_min_v"
echo "lt_p_min_v = $&lt_p_min_v"
echo "lt_n_min_v = $&lt_n_min_v"
echo "top_min_v = $&top_min_v"
echo "top_max_v = $&top_max_v"
echo "headroom_v = $&headroom_v"
echo "a_ss = $&a_ss"
echo "leak_pos_lsb = $&leak_pos_lsb"
echo "leak_neg_lsb = $&leak_neg_lsb"
echo "twin_mid_lsb = $&twin_mid_lsb"
echo "leak_max_lsb = $&leak_max_lsb"
.endc
.end
"""

if __name__ == "__main__":
    main()
