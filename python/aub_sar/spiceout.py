# ----------------------------------------------------------------------------
# spiceout.py: reading ngspice output, anything incomplete an error
# ----------------------------------------------------------------------------
"""Reading ngspice output. Anything incomplete is an error, never a zero or a skip."""

import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|\S+)")
#: The last line every project deck echoes from its .control section once all its measures are done.
END_MARK = "bench_done"


class TruncatedOutput(Exception):
    """The output ends before the deck's end mark, or lacks a figure that was asked for."""


class BadOutput(Exception):
    """A figure was printed but is not a number, or a measure failed."""


def values(text, required=(), end_mark=END_MARK):
    """{name: value} of the lines 'name = number' in an ngspice log.

    The log must hold `end_mark = 1` (decks echo it last), every name in `required`, and no
    failed measure among them; a name printed twice keeps its last value.
    """
    found, failed = {}, set()
    for line in text.split("\n"):
        cause = re.match(r"(?i)\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", line)
        if cause:
            failed.add((cause[1] or cause[2]).lower())
            continue
        match = VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            number = float(word)
        except ValueError:
            if word.lower() == "failed":
                failed.add(name)
                continue
            continue
        found[name] = number
    if end_mark and found.get(end_mark.lower()) != 1.0:
        raise TruncatedOutput(f"the output has no '{end_mark} = 1': ngspice stopped early or the log is cut")
    missing = [name for name in required if name.lower() not in found]
    bad = [name for name in required if name.lower() in failed or (name.lower() in found and not math.isfinite(found[name.lower()]))]
    if bad:
        raise BadOutput(f"measure failed or not finite: {', '.join(bad)}")
    if missing:
        raise TruncatedOutput(f"the output lacks {', '.join(missing)}")
    return found


def table(text, columns):
    """Rows of floats from ngspice's wrdata (x y x y ... pairs; the x columns after the first are dropped).

    A row with another number of fields, or a field that is not a number, is a cut or damaged file.
    """
    rows = []
    lines = text.split("\n")
    if text and not text.endswith("\n"):
        raise TruncatedOutput("the data file does not end with a newline: it was cut while being written")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise TruncatedOutput(f"line {number} has {len(words)} fields, not {2 * columns}")
        try:
            floats = [float(word) for word in words]
        except ValueError as error:
            raise BadOutput(f"line {number}: {error}") from None
        rows.append([floats[0]] + floats[1::2])
    if not rows:
        raise TruncatedOutput("the data file holds no rows")
    return rows
