# ----------------------------------------------------------------------------
# test_spiceout.py: the ngspice reader
# ----------------------------------------------------------------------------
"""The ngspice reader: whole output reads, truncated output fails."""

import pytest

from aub_sar.spiceout import BadOutput, TruncatedOutput, table, values
from conftest import CASES


def test_complete_log_reads():
    found = values((CASES / "rc_complete.log").read_text(), required=["t50", "vend"])
    assert found["t50"] == pytest.approx(1.234478e-09)
    assert found["vend"] == pytest.approx(0.9872049)


def test_truncated_log_fails():
    with pytest.raises(TruncatedOutput):
        values((CASES / "rc_truncated.log").read_text(), required=["t50", "vend"])


def test_missing_figure_fails():
    with pytest.raises(TruncatedOutput):
        values((CASES / "rc_complete.log").read_text(), required=["t50", "tsettle"])


def test_failed_measure_fails():
    text = "tcross = failed\nmeas tran tsettle when v(out)=2 failed!\nbench_done = 1\n"
    with pytest.raises(BadOutput):
        values(text, required=["tcross"])
    with pytest.raises(BadOutput):
        values(text, required=["tsettle"])


def test_wrdata_whole_and_cut():
    rows = table((CASES / "rc_wrdata.dat").read_text(), 1)
    assert len(rows) == 20 and len(rows[0]) == 2
    with pytest.raises(TruncatedOutput):
        table((CASES / "rc_wrdata_cut.dat").read_text(), 1)
