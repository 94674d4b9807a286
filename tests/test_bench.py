# ----------------------------------------------------------------------------
# test_bench.py: the whole-macro benches' post-processing
# ----------------------------------------------------------------------------
"""The whole-macro benches' post-processing: figures from a log, and runs that must fail."""

import re
from pathlib import Path

import pytest

from aub_sar import bench
from aub_sar.codes import LSB, code_centre


def sine_log(codes, vins, err=0.0, valid=1.2, done=True):
    lines = [f"vdd_v = 1.2", f"err_v = {err}"]
    for k, (code, vin) in enumerate(zip(codes, vins), 1):
        lines += [f"tsamp{k} = {k}e-6", f"vin{k} = {vin}", f"out{k} = {code}", f"valid{k} = {valid}"]
    if done:
        lines.append("bench_done = 1")
    return "\n".join(lines) + "\n"


VINS = [code_centre(c) for c in (79, 716, 655, 104, 945, 307, 368, 919)]


def test_sine_figures():
    figures = bench.sine(sine_log([79, 715, 656, 104, 945, 307, 368, 922], VINS))
    assert figures["max_error_lsb"] == 3
    assert [figures[f"code{k}"] for k in range(8)] == [79, 715, 656, 104, 945, 307, 368, 922]


def test_unresolved_decision_fails_the_run():
    with pytest.raises(bench.RunFailed, match="unresolved"):
        bench.sine(sine_log([79] * 8, VINS, err=1.2))


def test_code_not_valid_fails_the_run():
    with pytest.raises(bench.RunFailed, match="not marked valid"):
        bench.sine(sine_log([79] * 8, VINS, valid=0.0))


def test_cut_log_fails_the_run():
    with pytest.raises(Exception, match="bench_done"):
        bench.sine(sine_log([79] * 8, VINS, done=False))


def test_main_exits_non_zero_on_a_cut_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(sine_log([79] * 8, VINS, done=False))
    assert bench.main(["bench", "sine", str(log)]) == 1
    assert "the run failed" in capsys.readouterr().err


def test_ripple_shift():
    lines = ["vdd_v = 1.2", "err_v = 0"] + [f"out{k} = {c}\nvalid{k} = 1.2" for k, c in enumerate([512, 512, 513, 511, 512, 514, 512, 512, 512], 1)]
    figures = bench.ripple("\n".join(lines + ["bench_done = 1"]))
    assert figures["code_shift_lsb"] == 2 and figures["quiet_code"] == 512


# --- transition and reset_midframe: the measures of a scratch run each (tests/cases), edited ---

CASES = Path(__file__).parent / "cases"


def case(name, **changes):
    """A case log with the named measures set to new values (a measure's whole line is replaced)."""
    text = (CASES / name).read_text()
    for measure, value in changes.items():
        text, count = re.subn(rf"(?m)^{measure}\s*=.*$", f"{measure} = {value}", text)
        assert count == 1, measure
    return text


def test_transition_resolved_is_a_silent_code():
    figures = bench.transition(case("transition_typ.log"))
    assert figures["err_flagged"] == 0 and figures["silent_codes"] == 1 and figures["unresolved_silent"] == 0
    assert figures["code0"] == 511 and figures["rdy_at_msb0_v"] > 1.1
    assert 1.0 < figures["t_rdy_msb0_ns"] < 1.2
    assert abs(figures["cmp_at_msb0_uv"] + 0.165) < 0.001 and abs(figures["cmp_servo0_uv"] - 83.36) < 0.01


def test_transition_pins_off_0v_with_the_comparator_on_the_transition_is_judged():
    # the pins' sampled input is no premise: 0.05 LSB there is where this macro's transition sits
    figures = bench.transition(case("transition_typ.log", vin0=-0.5e-3))
    assert figures["unresolved_silent"] == 0 and abs(figures["vin0_lsb"] + 0.512) < 0.001


def test_transition_flagged():
    text = case("transition_typ.log", rdy0=0.001, errmsb0=1.2, errout0=1.2, err_v=1.2)
    figures = bench.transition(text)
    assert figures["err_flagged"] == 1 and figures["silent_codes"] == 0 and figures["err_after_msb0"] == 1


def test_transition_unresolved_decision_without_err_is_counted():
    # rdy inside the bridge's band when the MSB is registered: the controller reads it as unknown
    figures = bench.transition(case("transition_typ.log", rdy0=0.6))
    assert figures["err_flagged"] == 0 and figures["unresolved_silent"] == 1


@pytest.mark.parametrize("residual", [2.5e-6, -2.5e-6, 6.6e-6])
def test_transition_comparator_input_off_the_transition_fails_the_run(residual):
    with pytest.raises(bench.RunFailed, match="off the 511/512 transition"):
        bench.transition(case("transition_typ.log", cmp0=residual))


def test_transition_run_aimed_beside_the_transition_fails_the_run():
    # a whole run whose servo aimed 6 uV beside the transition (its log as written)
    with pytest.raises(bench.RunFailed, match="-6.15937 uV, more than 2 uV off the 511/512 transition"):
        bench.transition(case("transition_typ_6uv_off.log"))


def test_transition_comparator_input_within_the_bound_is_judged():
    figures = bench.transition(case("transition_typ.log", cmp0=-1.9e-6))
    assert figures["unresolved_silent"] == 0


def test_transition_correction_moved_after_it_was_frozen_fails_the_run():
    with pytest.raises(bench.RunFailed, match="frozen"):
        bench.transition(case("transition_typ.log", vdend=1.2e-4))


def test_transition_err_before_the_decision_fails_the_run():
    with pytest.raises(bench.RunFailed, match="before the judged MSB decision"):
        bench.transition(case("transition_typ.log", errpre0=1.2))


def test_transition_unknown_bit_fails_the_run():
    with pytest.raises(bench.RunFailed, match="not an integer"):
        bench.transition(case("transition_typ.log", out0=255.5))


@pytest.mark.parametrize("measure", ["cmp0", "vd0", "vdend", "errpre0", "cmp_s1"])
def test_transition_missing_measure_fails_the_run(measure):
    text = re.sub(rf"(?m)^{measure}\s*=.*\n", "", case("transition_typ.log"))
    with pytest.raises(Exception, match=measure):
        bench.transition(text)


def test_transition_failed_measure_fails_the_run():
    text = case("transition_typ.log", cmp0="failed")
    with pytest.raises(Exception, match="cmp0"):
        bench.transition(text)


def test_transition_cut_log_fails_the_run():
    with pytest.raises(Exception, match="bench_done"):
        bench.transition(case("transition_typ.log").replace("bench_done", "bench_cut"))


def test_reset_midframe_figures():
    figures = bench.reset_midframe(case("reset_midframe_typ.log"))
    assert [figures[f"code{k}"] for k in range(3)] == [700, 150, 880]
    assert figures["max_error_lsb"] == 0 and figures["error_before_lsb"] == 0
    assert 214 < figures["reset_low_ns"] < 215 and 0 < figures["first_sample_delay_ns"] < 5


def test_reset_midframe_error_is_the_worst_code_after_the_release():
    figures = bench.reset_midframe(case("reset_midframe_typ.log", out2=884, out0=702))
    assert figures["max_error_lsb"] == 4 and figures["error_before_lsb"] == 2


@pytest.mark.parametrize("changes, reason", [
    ({"err_v": 1.2}, "unresolved"),
    ({"valid0": 0.0}, "before the reset is not marked valid"),
    ({"validlow": 1.2}, "between the reset and the first real conversion"),
    ({"valid2": 0.0}, r"\[2\] after the reset not marked valid"),
    ({"tsamp1": 4.78714e-06}, "frame boundary"),
    ({"out1": 150.5}, "not an integer"),
])
def test_reset_midframe_failures(changes, reason):
    with pytest.raises(bench.RunFailed, match=reason):
        bench.reset_midframe(case("reset_midframe_typ.log", **changes))


def test_main_prints_reset_midframe_figures(tmp_path, capsys):
    assert bench.main(["bench", "reset_midframe", str(CASES / "reset_midframe_typ.log")]) == 0
    assert "max_error_lsb = 0" in capsys.readouterr().out


# --- ripple_mismatch: the measures of one mismatch sample's run at typ (tests/cases), edited ---

def test_edge_cycles_are_those_of_the_lowest_one_and_zero_bits():
    assert bench._edge_cycles(512) == (0, 9)   # 1000000000: lower transition at the MSB trial
    assert bench._edge_cycles(511) == (9, 0)   # 0111111111: upper transition at the MSB trial
    assert bench._edge_cycles(513) == (9, 8)
    assert bench._edge_cycles(514) == (8, 9)


@pytest.mark.parametrize("code", [0, 1023])
def test_edge_cycles_need_both_transitions(code):
    with pytest.raises(bench.RunFailed, match="no lower or no upper transition"):
        bench._edge_cycles(code)


def test_position_in_code():
    assert bench.position_in_code(3e-3, -1e-3) == pytest.approx(0.75)
    with pytest.raises(bench.RunFailed, match="do not bracket"):
        bench.position_in_code(-1e-3, 1e-3)


def rm_case(**changes):
    return case("ripple_mismatch_typ.log", **changes)


def test_ripple_mismatch_figures():
    figures = bench.ripple_mismatch(rm_case())
    code = figures["quiet_code"]
    assert [figures[f"code{k}"] for k in (1, 2, 3)] == [code] * 3
    lo, hi = bench._edge_cycles(code)
    assert (figures["cycle_lower"], figures["cycle_upper"]) == (lo, hi)
    # re-centred: the position measured again after the servo is near the middle of the code
    assert abs(figures["pos_after"] - 0.5) < 0.05 and abs(figures["pos_after_3"] - 0.5) < 0.05
    assert figures["corr_lsb"] == pytest.approx(0.5 - figures["pos_before"], abs=0.02)
    assert figures["code_shift_lsb"] == max(abs(figures[f"code{k}"] - code) for k in range(4, 12))


def test_ripple_mismatch_shift_is_the_worst_rippled_code():
    code = bench.ripple_mismatch(rm_case())["quiet_code"]
    figures = bench.ripple_mismatch(rm_case(out6=code - 2, out9=code + 1))
    assert figures["code_shift_lsb"] == 2


@pytest.mark.parametrize("changes, reason", [
    ({"err_v": 1.2}, "unresolved"),
    ({"valid7": 0.0}, r"\[7\] not marked valid"),
    ({"tsamp2": 3.12e-6}, "ends after sample 2 was taken"),
    ({"trdy9": 3.116e-6}, "before the latch resolved"),
    ({"tstr9": 3.10e-6}, "not before the LSB strobe"),
    ({"corr_v": 0.9e-3}, "the servo froze"),
])
def test_ripple_mismatch_failures(changes, reason):
    with pytest.raises(bench.RunFailed, match=reason):
        bench.ripple_mismatch(rm_case(**changes))


def test_ripple_mismatch_quiet_codes_differ():
    code = bench.ripple_mismatch(rm_case())["quiet_code"]
    with pytest.raises(bench.RunFailed, match="quiet codes before and after re-centring differ"):
        bench.ripple_mismatch(rm_case(out3=code + 1))


def test_ripple_mismatch_frozen_correction_moved():
    corr = bench.ripple_mismatch(rm_case())["corr_lsb"] * LSB
    with pytest.raises(bench.RunFailed, match="moved"):
        bench.ripple_mismatch(rm_case(corr_end=corr + 0.05 * LSB))


def test_ripple_mismatch_missing_measure_fails_the_run():
    text = re.sub(r"(?m)^d2_5\s*=.*\n", "", rm_case())
    with pytest.raises(Exception, match="d2_5"):
        bench.ripple_mismatch(text)


def test_ripple_mismatch_failed_measure_fails_the_run():
    text = re.sub(r"(?m)^d1_0\s*=.*$", "d1_0 = failed", rm_case())
    with pytest.raises(Exception, match="d1_0"):
        bench.ripple_mismatch(text)


def test_ripple_mismatch_cut_log_fails_the_run(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(rm_case().replace("bench_done", "bench_cut"))
    assert bench.main(["bench", "ripple_mismatch", str(log)]) == 1
    assert "the run failed" in capsys.readouterr().err


# --- testmode: a written log of the deck's measures (benches/testmode.sp) ---

def log_of_testmode(tcode=512, first_one=4, first_code_up=4, n=8, valid_test=0.004, tdout_normal=0.003,
                 bad_decision=None, done=True):
    """Samples 0..n-1 rise from -1.4 to +1.4 LSB about the ideal transition of tcode and decide 1 from
    sample first_one on; samples n..2n-1 go back down, converting to tcode from the sample that
    is level first_code_up of the rising order on."""
    step = 2.8 / (n - 1)
    ideal = (tcode - 512) * LSB
    levels = [ideal + (-1.4 + step * k) * LSB for k in range(n)]
    lines = ["vdd_v = 1.2", "err_v = 0.005", f"tcode_v = {tcode}", f"valid_test = {valid_test}",
             f"tdout_normal = {tdout_normal}"]
    for j in range(n):
        lines.append(f"vin{j} = {levels[j]}")
        for c in range(10):
            level = 1.2 if j >= first_one else 0.001
            if bad_decision == (j, c):
                level = 0.6
            lines.append(f"d{j}_{c} = {level}")
    for i, j in enumerate(range(n, 2 * n)):
        k = n - 1 - i  # back down over the same levels
        lines += [f"vin{j} = {levels[k]}", f"out{j} = {tcode if k >= first_code_up else tcode - 1}",
                  f"valid{j} = 1.2"]
    if done:
        lines.append("bench_done = 1")
    return "\n".join(lines) + "\n"


def test_testmode_transitions_agree(capsys):
    figures = bench.testmode(log_of_testmode())
    assert figures["tcode"] == 512 and figures["stream_ones"] == 40
    assert figures["transition_test_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["transition_conversion_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["transition_diff_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_lsb"] == pytest.approx(0.4)
    assert "sample 4 at +0.200 LSB from the ideal transition of 512: 1111111111" in capsys.readouterr().out


def test_testmode_transitions_one_step_apart():
    figures = bench.testmode(log_of_testmode(tcode=300, first_code_up=5))
    assert figures["transition_test_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["transition_conversion_lsb"] == pytest.approx(0.4)
    assert figures["transition_diff_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("change, reason", [
    ({"valid_test": 1.1}, "valid was high in test mode"),
    ({"tdout_normal": 1.2}, "test_dout was high"),
    ({"bad_decision": (2, 7)}, "neither 0 nor 1"),
    ({"first_one": 8}, "never crosses"),
    ({"done": False}, "bench_done"),
])
def test_testmode_runs_that_fail(change, reason):
    with pytest.raises(Exception, match=reason):
        bench.testmode(log_of_testmode(**change))
