# ----------------------------------------------------------------------------
# test_testmode_deck.py: the test-mode deck against its generator
# ----------------------------------------------------------------------------
"""The test-mode deck: the committed deck is its generator's output, and it measures all the post reads."""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "testmode.sp"


def generator():
    spec = importlib.util.spec_from_file_location("testmode_deck", ROOT / "tools" / "testmode_deck.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def measures(path):
    return set(re.findall(r"(?m)^\.meas tran (\w+)", path.read_text()))


def test_committed_deck_is_generated():
    assert DECK.read_text() == generator().deck()


def test_deck_measures_what_the_post_reads():
    n = generator().SAMPLES
    asked = {f"vin{j}" for j in range(2 * n)} | {f"d{j}_{c}" for j in range(n) for c in range(10)}
    asked |= {f"{p}{j}" for p in ("out", "valid") for j in range(n, 2 * n)}
    asked |= {"tcode_v", "valid_test", "tdout_normal", "bench_done"}
    assert asked <= measures(DECK)
    assert {"err_v", "vdd_v"} <= measures(ROOT / "benches" / "macro.inc")
