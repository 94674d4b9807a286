"""The whole-macro benches' post-processing: figures from a log, and runs that must fail."""

import re
from pathlib import Path

import pytest

from aub_sar import bench
from aub_sar.codes import code_centre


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
    lines = ["vdd_v = 1.2", "err_v = 0"] + [f"out{k} = {c}\nvalid{k} = 1.2" for k, c in enumerate([512, 512, 512, 513, 511, 512, 514, 512, 512, 512], 1)]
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
    assert figures["err_flagged"] == 0 and figures["silent_codes"] == 2 and figures["unresolved_silent"] == 0
    assert figures["code0"] == 511 and figures["rdy_at_msb0_v"] > 1.1
    assert 0.9 < figures["t_rdy_msb0_ns"] < 1.2


def test_transition_flagged():
    text = case("transition_typ.log", rdy0=0.001, errmsb0=1.2, errout0=1.2, errout1=1.2, err_v=1.2)
    figures = bench.transition(text)
    assert figures["err_flagged"] == 1 and figures["silent_codes"] == 0 and figures["err_after_msb0"] == 1


def test_transition_flagged_only_on_the_second_sample_is_not_flagged():
    figures = bench.transition(case("transition_typ.log", errout1=1.2, err_v=1.2))
    assert figures["err_flagged"] == 0 and figures["silent_codes"] == 1


def test_transition_unresolved_decision_without_err_is_counted():
    # rdy inside the bridge's band when the MSB is registered: the controller reads it as unknown
    figures = bench.transition(case("transition_typ.log", rdy0=0.6))
    assert figures["err_flagged"] == 0 and figures["unresolved_silent"] == 1


def test_transition_input_off_the_transition_fails_the_run():
    with pytest.raises(bench.RunFailed, match="off the 511/512 transition"):
        bench.transition(case("transition_typ.log", vin1=0.5e-3))


def test_transition_err_before_the_decision_fails_the_run():
    with pytest.raises(bench.RunFailed, match="before the first MSB decision"):
        bench.transition(case("transition_typ.log", errpre0=1.2))


def test_transition_unknown_bit_fails_the_run():
    with pytest.raises(bench.RunFailed, match="not an integer"):
        bench.transition(case("transition_typ.log", out0=255.5))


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
