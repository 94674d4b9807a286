# ----------------------------------------------------------------------------
# bench.py: post-processing of the whole-macro benches
# ----------------------------------------------------------------------------
"""Post-processing of the whole-macro benches: `python3 -m aub_sar.bench BENCH [LOG]`.

A cut log, a missing measure, a code not valid or err = 1 fails the run (transition: see there).
"""

import os
import re
import sys
from pathlib import Path

from . import codes, transition as search
from .spiceout import values


class RunFailed(Exception):
    pass


def _log(argv):
    if len(argv) > 2:
        return Path(argv[2]).read_text(errors="replace")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunFailed("no log given and SIGNOFF_DIR is not set")
    return (Path(folder) / "run.log").read_text(errors="replace")


def _frames(found, names, count):
    return [[found[f"{name}{k}"] for name in names] for k in range(1, count + 1)]


def _checked(found, count, vdd):
    """Refuse a run whose controller flagged an unresolved decision, or whose codes are not valid."""
    if found["err_v"] > vdd / 2:
        raise RunFailed("the controller flagged an unresolved comparator decision (err = 1): the run is void (DR-5)")
    invalid = [k for k in range(1, count + 1) if found[f"valid{k}"] < vdd / 2]
    if invalid:
        raise RunFailed(f"code(s) {invalid} not marked valid when read")


def sine(text, count=8):
    names = ["tsamp", "vin", "out", "valid"]
    found = values(text, [f"{n}{k}" for n in names for k in range(1, count + 1)] + ["err_v", "vdd_v"])
    _checked(found, count, found["vdd_v"])
    got = [int(round(found[f"out{k}"])) for k in range(1, count + 1)]
    vins = [found[f"vin{k}"] for k in range(1, count + 1)]
    out = {f"code{k}": got[k] for k in range(count)}
    out |= {f"ideal{k}": codes.ideal_code(vins[k]) for k in range(count)}
    out["max_error_lsb"] = codes.max_error_lsb(got, vins)
    return out


def dc_levels(text, count=8):
    """Frame 'ref' holds +0.5 LSB (centre of code 512); the offset removed is its code minus 512."""
    found = values(text, [f"{n}{k}" for n in ("vin", "out", "valid") for k in range(0, count + 1)] + ["err_v", "vdd_v"])
    if found["valid0"] < found["vdd_v"] / 2:
        raise RunFailed("the reference code is not marked valid")
    _checked(found, count, found["vdd_v"])
    reference = int(round(found["out0"]))
    offset = reference - codes.ideal_code(found["vin0"])
    got = [int(round(found[f"out{k}"])) for k in range(1, count + 1)]
    ideal = [codes.ideal_code(found[f"vin{k}"]) for k in range(1, count + 1)]
    out = {"reference_code": reference, "offset_code": offset}
    out |= {f"code{k}": got[k - 1] for k in range(1, count + 1)}
    out["max_error_lsb"] = max(abs(g - offset - i) for g, i in zip(got, ideal))
    return out


def ripple(text, quiet=1, count=8):
    total = quiet + count
    found = values(text, [f"{n}{k}" for n in ("out", "valid") for k in range(1, total + 1)] + ["err_v", "vdd_v"])
    _checked(found, total, found["vdd_v"])
    got = [int(round(found[f"out{k}"])) for k in range(1, total + 1)]
    still = got[:quiet]
    if max(still) != min(still):
        raise RunFailed(f"the quiet frames disagree ({still}): the input is not held on one code")
    out = {f"code{k}": got[k - 1] for k in range(1, total + 1)}
    out["quiet_code"] = still[0]
    out["code_shift_lsb"] = max(abs(code - still[0]) for code in got[quiet:])
    return out


def _edge_cycles(code):
    """The cycles (0 = MSB .. 9 = LSB) whose trial levels are the code's lower and upper transitions:
    those of its lowest 1 bit (the last decision kept) and of its lowest 0 bit (the last dropped)."""
    if not 0 < code < 2 ** codes.BITS - 1:
        raise RunFailed(f"code {code} has no lower or no upper transition inside the range")
    low1 = next(i for i in range(codes.BITS) if code >> i & 1)
    low0 = next(i for i in range(codes.BITS) if not code >> i & 1)
    return codes.BITS - 1 - low1, codes.BITS - 1 - low0


def position_in_code(d_lo, d_hi):
    """Where the input sits in its code, 0 at the lower transition and 1 at the upper, from the
    latch's input (preamplifier output, pop - pon) in the cycles of the two transitions:
    d_lo > 0 above the lower one, d_hi < 0 below the upper one; their difference is the code's width."""
    width = d_lo - d_hi
    if not width > 0:
        raise RunFailed(f"the residuals at the code's transitions ({d_lo:g} V above the lower, {d_hi:g} V at the "
                        "upper) do not bracket the input: no position in the code")
    return d_lo / width


def ripple_mismatch(text, quiet=3, count=8):
    """The ripple row with one mismatch sample, the input re-centred on the sample's own code
    (benches/ripple_mismatch.sp).

    Sample 1 is quiet and measured; the servo moves the input to the centre of its code before
    sample 2 is taken; samples 2 and 3 are quiet after re-centring; samples 4..11 are rippled.
    Printed: the codes, quiet_code, code_shift_lsb (the largest distance of a rippled code from the
    quiet code), the position in the code (0 lower transition, 0.5 centre, 1 upper) of sample 1
    before re-centring (pos_before) and of samples 2 and 3 after it (pos_after, pos_after_3; at the
    preamplifier's output, so the latch's own offset is not in them), the
    correction (corr_lsb) and, as evidence that sample 2 was taken settled, the steps of the held
    output. The run fails (no figure) on a cut log or a missing measure, on err = 1, on a code not
    valid or not an integer, when the three quiet codes differ, when the servo's measure did not
    come before the LSB strobe, its update before the latch resolved or after sample 2 was taken,
    or when the correction it froze is not the one its measures give.
    """
    total = quiet + count
    names = ["f0_s", "tclk", "tstr9", "trdy9", "tupd", "dlo_v", "dhi_v", "corr_v", "corr_end", "err_v", "vdd_v"]
    names += [f"{n}{k}" for n in ("out", "valid") for k in range(1, total + 1)]
    names += [f"{n}{k}" for n in ("tsamp", "vin", "thp", "thn") for k in range(1, quiet + 1)]
    names += [f"d{k}_{j}" for k in range(1, quiet + 1) for j in range(codes.BITS)]
    found = values(text, names)
    _checked(found, total, found["vdd_v"])
    got = [_integer_code(found[f"out{k}"], f"code{k}") for k in range(1, total + 1)]
    still = got[:quiet]
    if max(still) != min(still):
        raise RunFailed(f"the quiet codes before and after re-centring differ ({still}): the input is not held on one code")
    code = still[0]
    # The servo's timing: its last measure 1 ns before the LSB strobe, its update after the latch
    # resolved that decision, and done before sample 2 is taken (tsamp2).
    f0, t = found["f0_s"], found["tclk"]
    last_measure = f0 + 37.5 * t - 1e-9
    if not last_measure < found["tstr9"]:
        raise RunFailed(f"the servo's last measure ({last_measure:.4e} s) is not before the LSB strobe ({found['tstr9']:.4e} s)")
    if not found["trdy9"] < found["tupd"]:
        raise RunFailed(f"the servo's update ({found['tupd']:.4e} s) starts before the latch resolved the LSB ({found['trdy9']:.4e} s)")
    if not found["tupd"] + 6.1e-9 < found["tsamp2"]:
        raise RunFailed(f"the servo's update ends after sample 2 was taken ({found['tsamp2']:.4e} s)")
    lo, hi = _edge_cycles(code)
    pos = [position_in_code(found[f"d{k}_{lo}"], found[f"d{k}_{hi}"]) for k in range(1, quiet + 1)]
    expected = min(max((0.5 - pos[0]) * codes.LSB, -codes.LSB), codes.LSB)
    if abs(found["corr_v"] - expected) > 0.02 * codes.LSB:
        raise RunFailed(f"the servo froze {found['corr_v'] / codes.LSB:.4f} LSB where its measures give "
                        f"{expected / codes.LSB:.4f} LSB")
    if abs(found["corr_end"] - found["corr_v"]) > 0.01 * codes.LSB:
        raise RunFailed("the frozen correction moved during the run")
    held = [found[f"thp{k}"] - found[f"thn{k}"] for k in range(1, quiet + 1)]
    out = {f"code{k}": got[k - 1] for k in range(1, total + 1)}
    out["quiet_code"] = code
    out["cycle_lower"] = lo
    out["cycle_upper"] = hi
    out["pos_before"] = round(pos[0], 4)
    out["pos_after"] = round(pos[1], 4)
    out["pos_after_3"] = round(pos[2], 4)
    out["corr_lsb"] = round(found["corr_v"] / codes.LSB, 4)
    out["code_width_mv"] = round((found[f"d1_{lo}"] - found[f"d1_{hi}"]) * 1e3, 4)
    out["input_step_lsb"] = round((found["vin2"] - found["vin1"]) / codes.LSB, 4)
    out["held_step_12_mv"] = round((held[1] - held[0]) * 1e3, 4)
    out["held_step_23_mv"] = round((held[2] - held[1]) * 1e3, 4)
    out["code_shift_lsb"] = max(abs(c - code) for c in got[quiet:])
    return out


def startup(text, count=5):
    """settle_us: from the start of the supply ramp until the output common mode at the end of
    each hold stays within 10 mV of its target and the first valid code is within 2 LSB."""
    names = ["tcm", "cmerr", "tcode", "out", "valid"]
    found = values(text, [f"{n}{k}" for n in names for k in range(1, count + 1)] + ["err_v", "vdd_v", "vin_v", "tramp"])
    if found["err_v"] > found["vdd_v"] / 2:
        raise RunFailed("the controller flagged an unresolved comparator decision (err = 1) (DR-5)")
    cm_ok = None
    for k in range(count, 0, -1):
        if abs(found[f"cmerr{k}"]) > 0.010:
            break
        cm_ok = found[f"tcm{k}"]
    if cm_ok is None:
        raise RunFailed("the output common mode never settled within 10 mV")
    ideal = codes.ideal_code(found["vin_v"])
    first = next((k for k in range(1, count + 1) if found[f"valid{k}"] > found["vdd_v"] / 2), None)
    if first is None:
        raise RunFailed("no valid code after reset")
    out = {"first_valid_frame": first, "first_code": int(round(found[f"out{first}"])), "ideal_code": ideal}
    # a valid code before the first real sample would be a false one
    if abs(out["first_code"] - ideal) > 2:
        raise RunFailed(f"the first valid code {out['first_code']} is not within 2 LSB of {ideal}")
    out["settle_us"] = (max(cm_ok, found[f"tcode{first}"]) - found["tramp"]) * 1e6
    return out


def _integer_code(value, name):
    """A code read through the deck's logistic decoder is an integer unless a bit sat between the
    rails (a controller output X, shown by the digital-to-analog bridge at vdd/2)."""
    if abs(value - round(value)) > 0.05:
        raise RunFailed(f"{name} = {value:g} is not an integer: a bit of the code is neither 0 nor 1")
    return int(round(value))


# comparator input at the judged MSB strobe within 2 uV of zero: 1/350 of the LSB there (gain 0.71
# at typ); the decision's own balance, 16 to 20 uV off, is in Design failures
TRANSITION_BOUND_V = 2e-6


def transition(text):
    """The input on the 511/512 transition, held there by the deck's servo: err_flagged = 1
    when err is high when the judged code is read (err is sticky), else 0 (a silent code).
    unresolved_silent counts the codes read valid with err low whose MSB decision was registered
    while rdy was not clearly high (below the comparator bridge's upper threshold, 0.7 vdd in
    spice/aub_sar.spice: the controller then reads rdy as 0 or as unknown): a silent code.

    The premise is checked on what the comparator sees, not on the pins: the comparator's input
    dacp - dacn just before the judged MSB strobe (cmp0) must be within TRANSITION_BOUND_V (2 uV)
    of zero, 1/350 of the LSB at the comparator's input, far below the 0.35 mV that a sample at a
    code's centre presents to that decision. The correction must also have stayed frozen from
    before the judged sample was taken to the end of the run. (The latch's decision itself
    balances 16 to 20 uV from that zero at typ: see TRANSITION_BOUND_V.)

    The evidence is printed with it: the comparator's input at the two servo strobes and at the
    judged one (uV), the latch's input there, the correction and the input sampled at the pins;
    the latch's outputs and rdy just before the judged MSB decision is registered, the time from
    the strobe to rdy rising, err after that edge, the code and its valid flag. The run fails (no
    figure) when the comparator's input at the judged strobe is off the transition, when the
    correction moved after it was frozen, when err was set before the judged MSB decision, or
    when a measure is missing.
    """
    names = ["vin0", "cmp0", "pre0", "vd0", "vdend", "tstrobe0", "trdy0", "rdy0", "comp0", "o1_0", "o2_0",
             "errpre0", "errmsb0", "out0", "valid0", "errout0"]
    servo = ["cmp_s0", "cmp_s1", "vd_s0", "vd_s1", "vin_s0", "vin_s1"]
    found = values(text, names + servo + ["err_v", "vdd_v"])
    half = found["vdd_v"] / 2
    if abs(found["cmp0"]) > TRANSITION_BOUND_V:
        raise RunFailed(f"the comparator's input at the judged MSB strobe is {found['cmp0'] * 1e6:g} uV, more than "
                        f"{TRANSITION_BOUND_V * 1e6:g} uV off the 511/512 transition")
    if abs(found["vdend"] - found["vd0"]) > 0.01 * TRANSITION_BOUND_V:
        raise RunFailed("the servo's correction moved after it was frozen for the judged sample")
    if found["errpre0"] > half:
        raise RunFailed("err was set before the judged MSB decision: it does not come from the transition")
    flagged = found["errout0"] > half
    valid = found["valid0"] > half
    silent = int(valid and not flagged)
    unresolved_silent = int(silent and found["rdy0"] < 0.7 * found["vdd_v"])
    out = {
        "cmp_servo0_uv": found["cmp_s0"] * 1e6,
        "cmp_servo1_uv": found["cmp_s1"] * 1e6,
        "cmp_at_msb0_uv": found["cmp0"] * 1e6,
        "latch_in_at_msb0_uv": found["pre0"] * 1e6,
        "correction_uv": found["vd0"] * 1e6,
        "vin_servo0_lsb": found["vin_s0"] / codes.LSB,
        "vin_servo1_lsb": found["vin_s1"] / codes.LSB,
        "vin0_lsb": found["vin0"] / codes.LSB,
        "rdy_at_msb0_v": found["rdy0"],
        "comp_at_msb0_v": found["comp0"],
        "o1_at_msb0_v": found["o1_0"],
        "o2_at_msb0_v": found["o2_0"],
        "t_rdy_msb0_ns": (found["trdy0"] - found["tstrobe0"]) * 1e9,
        "err_after_msb0": int(found["errmsb0"] > half),
        "code0": _integer_code(found["out0"], "code0"),
        "valid0": int(valid),
        "err_at_code0": int(flagged),
    }
    out["silent_codes"] = silent
    out["unresolved_silent"] = unresolved_silent
    out["err_flagged"] = int(flagged)
    return out


def reset_midframe(text):
    """rst_n low for three cycles in the middle of a conversion.

    Sample 0 was converted before the reset; samples 1 and 2 are the first two after its release.
    The run fails on err = 1, on a code not valid when read, on valid high between the reset and
    the first real code after it, or when the first sampling instant after the release is not
    where a frame that starts at the expected boundary puts it. max_error_lsb is the worst code
    after the release against the ideal code of its sampled input; error_before_lsb the same for
    the code before the reset.
    """
    names = ["vin", "out", "valid"]
    found = values(text, [f"{n}{k}" for n in names for k in range(3)]
                   + ["err_v", "vdd_v", "trst_fall", "trst_rise", "tframe1", "tclk", "validlow", "tsamp1"])
    half = found["vdd_v"] / 2
    if found["err_v"] > half:
        raise RunFailed("the controller flagged an unresolved comparator decision (err = 1): the run is void (DR-5)")
    if found["valid0"] < half:
        raise RunFailed("the code before the reset is not marked valid: the macro did not convert before it")
    if found["validlow"] > half:
        raise RunFailed("valid was high between the reset and the first real conversion after it")
    invalid = [k for k in (1, 2) if found[f"valid{k}"] < half]
    if invalid:
        raise RunFailed(f"code(s) {invalid} after the reset not marked valid when read")
    # The first sampling edge after the release: phi1e falls a few gate delays after the edge
    # that ends cycle 9 of the first frame; a frame that started one cycle early or late is T off.
    delay = found["tsamp1"] - (found["tframe1"] + 10 * found["tclk"])
    if not 0 <= delay < 0.25 * found["tclk"]:
        raise RunFailed(f"the first sampling instant after the release is {delay * 1e9:.2f} ns from cycle 10 of "
                        "the expected first frame: the controller did not leave reset at that frame boundary")
    got = [_integer_code(found[f"out{k}"], f"code{k}") for k in range(3)]
    ideal = [codes.ideal_code(found[f"vin{k}"]) for k in range(3)]
    out = {"reset_low_ns": (found["trst_rise"] - found["trst_fall"]) * 1e9,
           "first_sample_delay_ns": delay * 1e9}
    out |= {f"code{k}": got[k] for k in range(3)}
    out |= {f"ideal{k}": ideal[k] for k in range(3)}
    out["error_before_lsb"] = abs(got[0] - ideal[0])
    out["max_error_lsb"] = max(abs(g - i) for g, i in zip(got[1:], ideal[1:]))
    return out


def _bit(value, vdd, name):
    """A logic level read at a pin: 0 or 1, or the run fails when it sits between 0.3 and 0.7 vdd."""
    if 0.3 * vdd < value < 0.7 * vdd:
        raise RunFailed(f"{name} = {value:g} V is neither 0 nor 1")
    return int(value > vdd / 2)


def testmode(text, count=None):
    """The DAC forced to tcode in test mode on a slow ramp across its transition, then the same
    levels converted normally (benches/testmode.sp, from tools/testmode_deck.py).

    The sample count a mode is read from the log (vin0 .. vin{2 count - 1}). Samples 0 .. count-1 are decided ten times each in test mode (d{j}_{c}, test_dout); samples
    count .. 2 count-1 are converted (out{j}). The transition of tcode (code tcode - 1 to tcode) is
    found from the stream (each decision with its sample's input at the pins) and from the codes
    (code >= tcode), by the median-crossing search of aub_sar.transition.from_ramp, both in LSB
    from its ideal place ((tcode - 512) LSB); transition_diff_lsb is their difference. The
    resolution is the ramp's step between samples (step_lsb). The stream is printed, one line a
    sample. The run fails on err = 1, on valid high in test mode, on test_dout high in normal
    conversion, on a code not valid or not an integer, on a decision between the rails, or when
    either ramp does not cross the transition.
    """
    if count is None:
        count = len(set(re.findall(r"^vin(\d+)\s*=", text, re.M))) // 2
    if count < 2:
        raise RunFailed("the log holds fewer than four sampled inputs (vinN)")
    names = [f"vin{j}" for j in range(2 * count)]
    names += [f"d{j}_{c}" for j in range(count) for c in range(10)]
    names += [f"{n}{j}" for n in ("out", "valid") for j in range(count, 2 * count)]
    found = values(text, names + ["tcode_v", "valid_test", "tdout_normal", "err_v", "vdd_v"])
    vdd = found["vdd_v"]
    if found["err_v"] > vdd / 2:
        raise RunFailed("the controller flagged an unresolved comparator decision (err = 1): the run is void (DR-5)")
    if found["valid_test"] > vdd / 2:
        raise RunFailed("valid was high in test mode")
    if found["tdout_normal"] > vdd / 2:
        raise RunFailed("test_dout was high in normal conversion")
    invalid = [j for j in range(count, 2 * count) if found[f"valid{j}"] < vdd / 2]
    if invalid:
        raise RunFailed(f"code(s) {invalid} not marked valid when read")
    tcode = int(round(found["tcode_v"]))
    ideal = (tcode - codes.MID) * codes.LSB
    inputs, stream, lines = [], [], []
    for j in range(count):
        bits = [_bit(found[f"d{j}_{c}"], vdd, f"d{j}_{c}") for c in range(10)]
        inputs += [found[f"vin{j}"]] * 10
        stream += bits
        lines.append(f"stream: sample {j} at {(found[f'vin{j}'] - ideal) / codes.LSB:+.3f} LSB from the ideal "
                     f"transition of {tcode}: {''.join(map(str, bits))}")
    converted = [_integer_code(found[f"out{j}"], f"code{j}") for j in range(count, 2 * count)]
    levels = [found[f"vin{j}"] for j in range(count, 2 * count)]
    for j, (v, code) in enumerate(zip(levels, converted), count):
        lines.append(f"conversion: sample {j} at {(v - ideal) / codes.LSB:+.3f} LSB: code {code}")
    in_test = search.from_ramp(inputs, stream)
    in_conversion = search.from_ramp(levels, [code >= tcode for code in converted])
    samples = [found[f"vin{j}"] for j in range(count)]
    for line in lines:
        print(line)
    return {
        "tcode": tcode,
        "step_lsb": (max(samples) - min(samples)) / (count - 1) / codes.LSB,
        "stream_ones": sum(stream),
        "transition_test_lsb": (in_test - ideal) / codes.LSB,
        "transition_conversion_lsb": (in_conversion - ideal) / codes.LSB,
        "transition_diff_lsb": abs(in_test - in_conversion) / codes.LSB,
    }


def _vcmt(text):
    """vcmt's lowest and highest level from the first frame on, in mV, where the deck measured them."""
    if "vcmt_min" not in text:
        return {}
    found = values(text, ["vcmt_min", "vcmt_max"])
    return {"vcmt_min_mv": found["vcmt_min"] * 1e3, "vcmt_max_mv": found["vcmt_max"] * 1e3}


def main(argv):
    benches = {"sine": sine, "dc_levels": dc_levels, "ripple": ripple, "ripple_mismatch": ripple_mismatch,
               "startup": startup, "reset_midframe": reset_midframe, "transition": transition,
               "testmode": testmode}
    if len(argv) < 2 or argv[1] not in benches:
        print(f"usage: python3 -m aub_sar.bench {{{'|'.join(benches)}}} [LOG]", file=sys.stderr)
        return 2
    try:
        text = _log(argv)
        figures = benches[argv[1]](text)
    except Exception as error:  # every failure to read or judge the run fails the post, loudly
        print(f"{argv[1]}: the run failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    figures |= _vcmt(text)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
