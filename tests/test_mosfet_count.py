# ----------------------------------------------------------------------------
# test_mosfet_count.py: the MOSFET count of a hierarchy
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/mosfet_count_case.spice"
spec = importlib.util.spec_from_file_location("mosfet_count", ROOT / "tools/mosfet_count.py")
mosfet_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mosfet_count)


def test_counts_through_the_hierarchy():
    subckts = mosfet_count.read_subckts([CASE.read_text()])
    assert mosfet_count.count(subckts, "inv") == 2
    assert mosfet_count.count(subckts, "buf") == 4
    rows, own = mosfet_count.blocks(subckts, "top")
    assert [(master, n) for _, master, n in rows] == [("buf", 4), ("buf", 4), ("inv", 2)]
    assert own == 1


def test_main_prints_blocks_and_total(capsys):
    assert mosfet_count.main(["mosfet_count", "top", str(CASE)]) == 0
    out = capsys.readouterr().out.split("\n")
    assert out[0].split() == ["buf", "8"] and out[-2].split() == ["total", "11"]


def test_an_undefined_subcircuit_fails():
    subckts = mosfet_count.read_subckts([CASE.read_text()])
    with pytest.raises(KeyError, match="missing_cell"):
        mosfet_count.count(subckts, "holder")
