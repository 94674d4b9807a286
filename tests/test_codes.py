# ----------------------------------------------------------------------------
# test_codes.py: ideal codes, transitions and the transition search
# ----------------------------------------------------------------------------
"""Ideal codes, transitions and the transition search."""

import pytest

from aub_sar.codes import LSB, code_centre, ideal_code, max_error_lsb
from aub_sar.transition import SearchFailed, bisect, code_transitions, from_ramp


def test_ideal_code_edges():
    assert ideal_code(0.0) == 512
    assert ideal_code(-1e-9) == 511
    assert ideal_code(code_centre(512)) == 512
    assert ideal_code(0.6) == 1023 and ideal_code(-0.6) == 0
    assert code_centre(512) == pytest.approx(0.5 * LSB)


def test_max_error():
    vins = [code_centre(c) for c in (100, 512, 900)]
    assert max_error_lsb([100, 514, 899], vins) == 2


def test_bisect_finds_a_threshold_and_fails_without_one():
    assert bisect(lambda v: v > 1.3e-3, -0.01, 0.01, 1e-6) == pytest.approx(1.3e-3, abs=1e-6)
    with pytest.raises(SearchFailed):
        bisect(lambda v: v > 0.5, -0.01, 0.01, 1e-6)


def test_ramp_and_code_transitions():
    inputs = [i * 1e-4 for i in range(-50, 51)]
    decisions = [v > 2.05e-3 for v in inputs]
    assert from_ramp(inputs, decisions) == pytest.approx(2.05e-3, abs=1e-4)
    assert code_transitions([0.0, 1.0, 2.0], [3, 4, 6]) == {4: 0.5, 5: 1.5, 6: 1.5}
