"""Post-processing of the whole-macro benches: `python3 -m aub_sar.bench BENCH [LOG]`.

Each deck measures, per frame, the sampling instant (phi1e falling), the input at that instant,
the registered code (outK, so that the figures codeK stay the post's) and its valid flag, and
measures `bench_done = 1` last (a `.meas ... param`). This script reads the deck's log (signoff's run.log in $SIGNOFF_DIR unless a path is given), computes the bench's
figures and prints them as `name = number`. It exits non-zero, printing the reason, when the log
is cut or lacks a measure, when a code is not marked valid, or when the controller flagged an
unresolved comparator decision (err, DR-5): such a run is a failure, never a silent code.
The one exception is `transition`, whose input sits on a transition on purpose: it prints
err_flagged (1 when err was set before the first code was read) for its row, and fails only
on a cut log, a missing measure or an input off the transition.
"""

import os
import sys
from pathlib import Path

from . import codes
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


def ripple(text, quiet=2, count=8):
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
    # A valid code before the first real sample would be a false one (second review, case 5).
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


def transition(text, count=2):
    """The input on the 511/512 transition (DR-5): err_flagged = 1 when err is high when the first
    code is read (err is sticky: every later code is flagged too), else 0 (a silent code).
    unresolved_silent counts the codes read valid with err low whose MSB decision was registered
    while rdy was not clearly high (below the comparator bridge's upper threshold, 0.7 vdd in
    spice/aub_sar.spice: the controller then reads rdy as 0 or as unknown): the case DR-5 forbids.

    The evidence is printed with it: for each sample, the latch's outputs and rdy just before the
    MSB decision is registered, the time from the strobe to rdy rising, err after that edge, the
    code and its valid flag. The run fails (no figure) when the input is not on the transition,
    when err was set before the first MSB decision, or when a measure is missing.
    """
    names = ["vin", "tstrobe", "trdy", "rdy", "comp", "o1_", "o2_", "errmsb", "out", "valid", "errout"]
    found = values(text, [f"{n}{k}" for n in names for k in range(count)] + ["errpre0", "err_v", "vdd_v"])
    half = found["vdd_v"] / 2
    for k in range(count):
        if abs(found[f"vin{k}"]) > 0.01 * codes.LSB:
            raise RunFailed(f"sample {k} is {found[f'vin{k}'] / codes.LSB:g} LSB off the 511/512 transition")
    if found["errpre0"] > half:
        raise RunFailed("err was set before the first MSB decision: it does not come from the transition")
    out = {}
    silent = unresolved_silent = 0
    for k in range(count):
        flagged = found[f"errout{k}"] > half
        valid = found[f"valid{k}"] > half
        if valid and not flagged:
            silent += 1
            if found[f"rdy{k}"] < 0.7 * found["vdd_v"]:
                unresolved_silent += 1
        out |= {
            f"rdy_at_msb{k}_v": found[f"rdy{k}"],
            f"comp_at_msb{k}_v": found[f"comp{k}"],
            f"o1_at_msb{k}_v": found[f"o1_{k}"],
            f"o2_at_msb{k}_v": found[f"o2_{k}"],
            f"t_rdy_msb{k}_ns": (found[f"trdy{k}"] - found[f"tstrobe{k}"]) * 1e9,
            f"err_after_msb{k}": int(found[f"errmsb{k}"] > half),
            f"code{k}": _integer_code(found[f"out{k}"], f"code{k}"),
            f"valid{k}": int(valid),
            f"err_at_code{k}": int(flagged),
        }
    out["silent_codes"] = silent
    out["unresolved_silent"] = unresolved_silent
    out["err_flagged"] = int(found["errout0"] > half)
    return out


def reset_midframe(text):
    """rst_n low for three cycles in the middle of a conversion (DR-3).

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


def _vcmt(text):
    """vcmt's lowest and highest level from the first frame on, in mV, where the deck measured them."""
    if "vcmt_min" not in text:
        return {}
    found = values(text, ["vcmt_min", "vcmt_max"])
    return {"vcmt_min_mv": found["vcmt_min"] * 1e3, "vcmt_max_mv": found["vcmt_max"] * 1e3}


def main(argv):
    benches = {"sine": sine, "dc_levels": dc_levels, "ripple": ripple, "startup": startup,
               "reset_midframe": reset_midframe, "transition": transition}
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
