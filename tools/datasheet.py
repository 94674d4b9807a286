"""The macro's datasheet, doc/datasheet.md, generated from the project's sources and one signoff run.

Inputs (all read strictly: a missing file, section, row or an unparsed line stops the generator
with its reason; nothing is skipped):
  README.md                                 description, block diagram, latency
  spice/aub_sar.spice                       the macro's pins and their comment
  rtl/sar_ctrl.sv                           the controller's ports, frame, test mode
  benches/macro.inc                         clock period, references, common mode, bias current
  signoff/aub_predictive_sar.limits.toml    corners and the specification's rows
  signoff/aub_predictive_sar.toml           the project's own rows, benches
  signoff/th_core.toml                      the drawn core's row
  signoff/pending                           unmet figures and parts not built yet
  SIGNOFF_BUILD/{aub_predictive_sar,th_core}/report.json, spec/values.csv, spec/BENCH/CORNER/
                                            figures, verdicts, each bench's cells (cells.spice)
  doc/*.png                                 the plots (tools/plots.py) and the layout picture

  python3 tools/datasheet.py --signoff-build build/signoff --run "..." --model-run "..." \
      --out doc/datasheet.md
"""

import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

MACRO = "aub_predictive_sar"
CORE = "th_core"


class DatasheetError(Exception):
    pass


def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


# ---------------------------------------------------------------------------- configurations
def read_config(path, root):
    """A signoff configuration with its include resolved: (corners, benches, rows, limits_rows).
    rows are the [[spec]] tables in order, the included file's first, each marked 'locked' when
    it comes from the include."""
    path = need(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    corners, benches, rows = [], [], []
    inc = data.get("include")
    if inc:
        sub = need(Path(root) / inc)
        try:
            incd = tomllib.loads(sub.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{sub}: {error}")
        corners += incd.get("corner", [])
        benches += incd.get("bench", [])
        rows += [dict(r, locked=True) for r in incd.get("spec", [])]
    corners += data.get("corner", [])
    benches += data.get("bench", [])
    rows += [dict(r, locked=False) for r in data.get("spec", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    for r in rows:
        for key in ("name", "figure", "about"):
            if key not in r:
                raise DatasheetError(f"{path}: a [[spec]] row without {key}: {r}")
    return corners, {b["name"]: b for b in benches}, rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}")
    if not parts:
        raise DatasheetError(f"row {row['name']}: neither min nor max")
    return ", ".join(parts)


def fmt(value):
    if isinstance(value, str):
        return value
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# ---------------------------------------------------------------------------- a signoff run
def read_values(path):
    """spec/values.csv: row, where, value, unit, netlist. {row: [(where, value, unit, netlist)]}"""
    path = need(path)
    out = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for number, rec in enumerate(reader, 2):
            if len(rec) != 5:
                raise DatasheetError(f"{path}:{number}: {len(rec)} fields, 5 expected")
            try:
                value = float(rec[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: not a number: {rec[2]!r}")
            out.setdefault(rec[0], []).append((rec[1], value, rec[3], rec[4]))
    return out


def read_report(path):
    path = need(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}")
    for key in ("verdict", "checks", "figures"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def report_date(path):
    t = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def spec_items(report):
    return {i["name"]: i for i in report["checks"]["spec"].get("items", [])}


_SCHEM_NOTE = re.compile(r"^(.*): simulated from the SPICE netlist, with no layout extracted$")


def schematic_cells_in_notes(report):
    """Cells that the report's notes name as simulated from the schematic (a note may end its
    list with 'and N more'; those are not named)."""
    cells = set()
    for check in report["checks"].values():
        for note in check.get("notes", []):
            m = _SCHEM_NOTE.match(note)
            if not m:
                continue
            text = re.sub(r" and \d+ more$", "", m.group(1))
            text = text.replace(" and ", ", ")
            cells.update(c.strip() for c in text.split(",") if c.strip())
    return cells


_CELL_LINE = re.compile(r"^\* ([A-Za-z0-9_]+)(, extracted by Magic)?\s*$")


def bench_cells(folder):
    """The cells of one bench run (its cells.spice header lines): (extracted, schematic)."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    extracted, schematic = [], []
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DatasheetError(f"{path}: no '* The cells of bench' first line")
    for line in lines[1:]:
        m = _CELL_LINE.match(line)
        if m:
            (extracted if m.group(2) else schematic).append(m.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{path}: no cell named")
    return extracted, schematic


_PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figure(path, name):
    """A figure `name = value` printed in a bench's post.log or command.log, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    found = None
    for line in path.read_text().splitlines():
        m = _PRINTED.match(line)
        if m and m.group(1) == name:
            try:
                found = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {name} is not a number: {m.group(2)!r}")
    return found


# ---------------------------------------------------------------------------- pending
def read_pending(path):
    """signoff/pending: '# comment' lines, blank lines, and 'KEY  reason' lines.
    Returns {key: reason} in order."""
    path = need(path)
    out = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not m:
            raise DatasheetError(f"{path}:{number}: a key with no reason: {line!r}")
        if m.group(1) in out:
            raise DatasheetError(f"{path}:{number}: {m.group(1)} listed twice")
        out[m.group(1)] = m.group(2).strip()
    return out


def first_clause(reason):
    """The reason up to its first ';' (outside parentheses)."""
    depth = 0
    for i, ch in enumerate(reason):
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth = max(0, depth - 1)
        elif ch == ";" and depth == 0:
            return reason[:i].strip()
    return reason.strip()


# ---------------------------------------------------------------------------- sources
# The controller as the datasheet describes it (frame schedule, latency, reset, err, test mode):
# paragraphs as lines; frame_schedule and paragraph read them.
CONTROLLER = """\
One conversion frame is 14 cycles of the 14 MHz clock (cycles 0..13). Cycle k starts on
the rising clock edge; the comparator is strobed by the phase generator in the low half
of cycles 0..9, and its decision is registered on the next rising edge.

  cycle   0..9    track = 1, comp_en = 1: bits 9..0 of the PREVIOUS frame's sample
  cycle   10      settle = 1; bit 0 registered at its start, data and valid updated
  cycle   11..13  hold = 1
  top_en  rises on the falling edge inside cycle 10, falls on the falling edge inside
          cycle 13 (the DAC top plates open half a cycle before
          samp, phi2 and phi1 change).

Latency: the sample taken when phi1e falls at the end of cycle 9 of frame n is
converted in cycles 0..9 of frame n+1 and lands on data at the rising edge that starts
cycle 10 of frame n+1, 14 cycles after its sampling edge.

Reset: rst_n low asserts reset at once (asynchronous); its release passes a two-flop
synchroniser. In reset: init = 1 (the phase generator puts the track-and-hold in its hold
configuration from init), hold = 0 and top_en = 1: the DAC's bottom plates sit on the
references at mid code and its top plates at vcmt, so no plate floats and the sampling
switches' bootstraps charge; every other phase enable 0, code at mid scale, valid = 0,
err = 0. top_en falls on the first falling edge after the release, half a cycle before
cycle 0, as at the end of every frame. The first cycle after reset is cycle 0 (a frame
boundary).
The frame that tracks right after reset converts nothing real, so valid rises only at
the end of the second frame's conversion, and err is only judged in real conversions.

err: sticky until reset; set when a decision is registered while rdy = 0 (the
StrongARM had not resolved).

Test mode: the test pin passes a two-flop synchroniser and is taken at each frame boundary
(the rising edge that starts cycle 0): a frame runs in the mode that the pin had at the
rising edge two before its boundary, so entering or leaving test mode in mid-frame takes
effect at a frame boundary. Frames start at the third rising edge after rst_n rises and
every 14 cycles after. A frame in test mode keeps the frame enables and puts test_code on
code_p (~test_code on code_n) for the whole frame; test_code is read at the boundary edge
alone, so a tester keeps it steady across that edge. Each decision of cycles 0..9 goes out
on test_dout at the rising edge that registers it (held until the next). valid falls at the
boundary that enters test mode and stays low; data keeps the last code converted. The first
frame after leaving test mode converts the sample taken at the end of the last test frame's
cycle 9, and valid rises with its code. err is judged in test mode as in conversion.
test_dout is 0 outside test mode. In reset the test mode is off.

All outputs are flip-flop outputs.
""".splitlines()


# The macro's pins as the datasheet describes them: one line a group, "names  text" (two spaces
# after the names); clauses after ';' that begin with other port names describe those. Every
# port of .subckt aub_sar must be described, and no other name.
PINS = [
    "vinp vinn      differential input, common mode vcm, full scale 1.0 Vpp differential",
    "vrefp vrefn    0.80 V / 0.30 V references; vcm 0.55 V input common mode; ibias 10 uA in",
    "clk            14 MHz clock; rst_n active-low reset; test, tc9..tc0 test mode and its DAC code",
    "d9..d0 valid   result (registered 14 cycles after its sampling edge), valid flag",
    "test_dout      test mode: each comparator decision, from the edge that registers it; 0 otherwise",
    "err            1 once a comparator decision was registered unresolved, until reset",
    "vdda vssa      analog supply and ground; vddd vssd the controller's output buffers",
]


def spice_ports(path, name):
    """The ports of .subckt NAME (continuation lines joined), and the pin lines (PINS)."""
    path = need(path)
    lines = path.read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                ports += lines[j][1:].split()
                j += 1
            ports = [p for p in ports if "=" not in p]
            return ports, list(PINS)
    raise DatasheetError(f"{path}: no .subckt {name}")


def expand(token):
    """'d9..d0' -> d9 ... d0; other names as they are."""
    m = re.fullmatch(r"([a-z_]+)(\d+)\.\.\1(\d+)", token)
    if not m:
        return [token]
    a, b = int(m.group(2)), int(m.group(3))
    step = -1 if a > b else 1
    return [f"{m.group(1)}{k}" for k in range(a, b + step, step)]


def split_clauses(text):
    """Split at ';' outside parentheses."""
    out, depth, start = [], 0, 0
    for i, ch in enumerate(text):
        depth += (ch == "(") - (ch == ")")
        if ch == ";" and depth <= 0:
            out.append(text[start:i].strip())
            start = i + 1
    out.append(text[start:].strip())
    return [c for c in out if c]


def leading_names(text, ports):
    """The port names a clause begins with ('test, tc9..tc0 test mode ...' -> test, tc9..tc0)."""
    names = []
    for token in re.split(r"\s+", text):
        token = token.rstrip(",")
        expanded = expand(token)
        if token and all(e in ports for e in expanded):
            names += expanded
        else:
            break
    return names


def pin_descriptions(ports, comment):
    """Each port's description from the ports comment. A line is 'names  text' (two or more
    spaces after the names); its text's clauses (split at ';') that begin with other port names
    describe those, the first clause and the others the line's names. d9..d0 ranges are expanded."""
    out = {}
    for line in comment:
        m = re.match(r"^(\S+(?: \S+)*?)\s{2,}(\S.*)$", line)
        if not m:
            raise DatasheetError(f"ports comment line not parsed (names, two spaces, text): {line!r}")
        lead = [e for t in m.group(1).split() for e in expand(t)]
        unknown = [n for n in lead if n not in ports]
        if unknown:
            raise DatasheetError(f"ports comment names no port {', '.join(unknown)}: {line!r}")
        clauses = split_clauses(m.group(2))
        own = clauses[:1]
        for clause in clauses[1:]:
            names = leading_names(clause, ports)
            if names:
                for n in names:
                    out.setdefault(n, clause)
            else:
                own.append(clause)
        for n in lead:
            out.setdefault(n, "; ".join(own))
    missing = [p for p in ports if p not in out]
    if missing:
        raise DatasheetError(f"pins described in no line of the ports comment: {', '.join(missing)}")
    return out


_SV_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:logic|wire)?\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*"
                      r"([A-Za-z_][A-Za-z0-9_]*)\s*,?\s*(//.*)?$")


def sv_ports(path, module):
    """The ANSI port list of MODULE: [(direction, width, name)]."""
    path = need(path)
    text = path.read_text()
    m = re.search(rf"^module\s+{module}\s*\((.*?)^\s*\);", text, re.S | re.M)
    if not m:
        raise DatasheetError(f"{path}: no 'module {module} (' ... ');'")
    ports = []
    for line in m.group(1).splitlines():
        if not line.strip():
            continue
        p = _SV_PORT.match(line)
        if not p:
            raise DatasheetError(f"{path}: port line not parsed: {line.strip()!r}")
        width = int(p.group(3)) - int(p.group(4)) + 1 if p.group(2) else 1
        ports.append((p.group(1), width, p.group(5)))
    if not ports:
        raise DatasheetError(f"{path}: module {module} has no port")
    return ports


def sv_header(path):
    """The leading '//' comment block of a SystemVerilog file, as lines without '// '."""
    lines = []
    for line in need(path).read_text().splitlines():
        if not line.startswith("//"):
            break
        lines.append(line[2:].removeprefix(" "))
    return lines


def paragraph(lines, start):
    """The comment paragraph that begins with `start`, up to the next line that is blank or
    begins another 'Word:' paragraph."""
    out = None
    for line in lines:
        if out is None:
            if line.startswith(start):
                out = [line]
            continue
        if not line.strip() or re.match(r"^[A-Z][A-Za-z ()\-0-9]*:", line):
            break
        out.append(line)
    if out is None:
        raise DatasheetError(f"no '{start}' paragraph in the controller's header comment")
    return " ".join(s.strip() for s in out)


def frame_schedule(lines):
    """The frame's schedule in the controller's header comment: the block of entries
    'cycle  a..b  text' and 'signal  text', with their indented continuation lines, up to the
    next blank comment line. [(what, text)]"""
    rows, inside = [], False
    for line in lines:
        entry = re.match(r"^\s{2,3}(cycle\s+\d+(?:\.\.\d+)?|[a-z_]+)\s{2,}(\S.*)$", line)
        if entry and (inside or entry.group(1).startswith("cycle")):
            inside = True
            rows.append([" ".join(entry.group(1).split()), entry.group(2).strip()])
        elif inside and re.match(r"^\s{5,}\S", line):
            rows[-1][1] += " " + line.strip()
        elif inside:
            break
    if not rows:
        raise DatasheetError("no 'cycle N..M' lines in the controller's header comment")
    return [tuple(r) for r in rows]


def sv_frame_cycles(path):
    m = re.search(r"localparam\s+logic\s+\[\d+:0\]\s+LAST\s*=\s*\d+'d(\d+)", need(path).read_text())
    if not m:
        raise DatasheetError(f"{path}: no localparam LAST (last cycle of a frame)")
    return int(m.group(1)) + 1


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def si(text):
    m = re.fullmatch(r"(-?[0-9.]+(?:e-?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise DatasheetError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def macro_fixture(path):
    """benches/macro.inc: clock period, the references, common mode and bias current."""
    path = need(path)
    text = path.read_text()
    out = {}
    m = re.search(r"^\.param\s+T=(\S+)", text, re.M)
    if not m:
        raise DatasheetError(f"{path}: no '.param T='")
    out["T"] = si(m.group(1))
    for key, pattern in [("vrefp", r"^vrp\s+\S+\s+0\s+(\S+)"), ("vrefn", r"^vrn\s+\S+\s+0\s+(\S+)"),
                         ("vcm", r"^vcm\s+\S+\s+0\s+(\S+)"), ("ibias", r"^iib\s+0\s+ibias\s+(\S+)")]:
        m = re.search(pattern, text, re.M)
        if not m:
            raise DatasheetError(f"{path}: no source for {key} ({pattern})")
        out[key] = si(m.group(1))
    return out


def readme_parts(path):
    """The README's opening paragraphs (the description), its block diagram and the latency."""
    path = need(path)
    text = path.read_text()
    paras = [p.strip() for p in re.split(r"\n\s*\n", text.split("\n## ", 1)[0])]
    desc = [p for p in paras if p and not p.startswith("#") and not p.startswith("![")]
    if not desc:
        raise DatasheetError(f"{path}: no opening paragraph")
    m = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.S | re.M)
    if not m:
        raise DatasheetError(f"{path}: no '## Block diagram' with a fenced diagram")
    diagram = m.group(1)
    lat = re.search(r"registered\s+(\d+)\s+cycles\s+after\s+its\s+sampling\s+edge\s*\(([^)]*)\)", text)
    if not lat:
        raise DatasheetError(f"{path}: no 'registered N cycles after its sampling edge (...)'")
    return desc, diagram, int(lat.group(1)), lat.group(2)


# ---------------------------------------------------------------------------- the tables
def netlist_of(bench_name, benches, run_spec, notes_schematic):
    """What a bench simulates, as one word, and the cells: 'model', 'RTL/flow' (no corners),
    'extracted core' (some cell extracted), 'schematic', or 'not run'."""
    if bench_name == "model" or bench_name == "agreement":
        return "model", ""
    b = benches.get(bench_name)
    if b is None:
        return "no bench", ""
    if "no_corners" in b:
        return "no circuit", first_clause(b["no_corners"].split(":")[0])
    folders = sorted(p for p in (run_spec / bench_name).glob("*") if p.is_dir()) \
        if (run_spec / bench_name).is_dir() else []
    for folder in folders:
        cells = bench_cells(folder)
        if cells is None:
            continue
        extracted, schematic = cells
        clash = [c for c in extracted if c in notes_schematic]
        if clash:
            raise DatasheetError(f"{folder}/cells.spice: {', '.join(clash)} extracted, but the "
                                 "report's notes say simulated from the SPICE netlist")
        word = "extracted core" if extracted else "schematic"
        detail = []
        if extracted:
            detail.append("extracted: " + ", ".join(extracted))
        if schematic:
            detail.append("schematic: " + ", ".join(schematic))
        return word, "; ".join(detail)
    if folders:
        raise DatasheetError(f"{run_spec / bench_name}: no cells.spice in any run folder")
    return "not run", ""


def status_of(row, item, notes, pending_reason):
    """met / not met / not measured / no value, with signoff's text; pending appended."""
    name = row["name"]
    if item is None:
        note = next((n for n in notes if n.startswith(f"stretch row {name}, ")), None)
        if note is None:
            raise DatasheetError(f"row {name}: no item in the report's spec check and no note")
        verdict, _, text = note[len(f"stretch row {name}, "):].partition(": ")
        if verdict.startswith("not measured"):
            s = "not measured (stretch): " + text
        elif verdict.startswith("met"):
            s = "met (stretch)"
        else:
            s = f"not met (stretch): {text}"
    elif item["status"] == "pass":
        s = "met"
    elif item["status"] == "fail" and item["text"].startswith("there is no [[bench]]"):
        s = "not measured: " + item["text"]
    elif item["status"] == "fail":
        s = "not met: " + item["text"]
    elif item["status"] == "error":
        s = "no verdict: " + item["text"].split(":")[0]
    else:
        raise DatasheetError(f"row {name}: status {item['status']!r} not known here")
    if pending_reason is not None:
        s += f"; **pending**: {first_clause(pending_reason)}"
    return s


def corner_cells(row, values, corner_names, run_spec, item):
    """The row's figure at each corner: from values.csv, or, where the row has no verdict, as
    printed by its bench in each corner's folder (marked b)."""
    cells = {c: [] for c in corner_names}
    marked = False
    for where, value, unit, _ in values.get(row["name"], []):
        corner = next((c for c in sorted(corner_names, key=len, reverse=True)
                       if where == c or where.startswith(c + " ") or where.startswith(c + ",")), None)
        if corner is None:
            raise DatasheetError(f"row {row['name']}: where {where!r} names no corner")
        suffix = where[len(corner):].lstrip(", ").strip()
        cells[corner].append((fmt(value), suffix))
    if not values.get(row["name"]) and item is not None and item["status"] == "error":
        bench, figure = row["figure"].split(".", 1)
        for c in corner_names:
            v = printed_figure(run_spec / bench / c / "post.log", figure)
            if v is not None:
                cells[c].append((fmt(v) + " (b)", ""))
                marked = True
            else:
                cells[c].append(("no value", ""))
    out = {}
    for c, vals in cells.items():
        by = {}
        for v, suffix in vals:
            by.setdefault(suffix, []).append(v)
        out[c] = "; ".join(" / ".join(v) + (f" ({s})" if s else "") for s, v in by.items())
    return out, marked


def row_table(rows, corner_names, values, items, notes, pending, config, benches, run_spec,
              notes_schematic):
    head = "| Row | Limit | Unit | " + " | ".join(corner_names) + " | Netlist | Status |"
    lines = [head, "|" + "---|" * (len(corner_names) + 5)]
    marked_any = False
    for r in rows:
        shown = r.get("corners", corner_names)
        item = items.get(r["name"])
        cells, marked = corner_cells(r, values, corner_names, run_spec, item)
        marked_any |= marked
        figs = [cells[c] if c in shown else "-" for c in corner_names]
        word, _ = netlist_of(r["figure"].split(".")[0], benches, run_spec, notes_schematic)
        pend = pending.get(f"{config}:spec:{r['name']}")
        about = r["about"] + (" (stretch)" if r.get("stretch") else "")
        if "samples" in r:
            about += f"; {r['samples']} mismatch samples"
            if "statistic" in r:
                about += f", {r['statistic']}"
        lines.append(f"| `{r['name']}`: {about} | {limit_text(r)} | {r.get('unit', '')} | "
                     + " | ".join(figs) + f" | {word} | {status_of(r, item, notes, pend)} |")
    return lines, marked_any


# ---------------------------------------------------------------------------- the document
def build(root, signoff_build, run, model_run, model_figures, doc):
    root, sb = Path(root), Path(signoff_build)
    desc, diagram, latency, latency_note = readme_parts(root / "README.md")
    fixture = macro_fixture(root / "benches/macro.inc")
    ports, comment = spice_ports(root / "spice/aub_sar.spice", "aub_sar")
    pin_text = pin_descriptions(ports, comment)
    ctrl = sv_ports(root / "rtl/sar_ctrl.sv", "sar_ctrl")
    header = CONTROLLER
    cycles = sv_frame_cycles(root / "rtl/sar_ctrl.sv")
    schedule = frame_schedule(header)
    test_text = paragraph(header, "Test mode:")
    pending = read_pending(root / "signoff/pending")

    corners, benches, rows = read_config(root / f"signoff/{MACRO}.toml", root)
    core_corners, core_benches, core_rows = read_config(root / f"signoff/{CORE}.toml", root)
    rep = read_report(sb / MACRO / "report.json")
    core_rep = read_report(sb / CORE / "report.json")
    values = read_values(sb / MACRO / "spec/values.csv")
    core_values = read_values(sb / CORE / "spec/values.csv")
    items, core_items = spec_items(rep), spec_items(core_rep)
    notes = rep["checks"]["spec"].get("notes", [])
    core_notes = core_rep["checks"]["spec"].get("notes", [])
    schem = schematic_cells_in_notes(rep)
    core_schem = schematic_cells_in_notes(core_rep)
    corner_names = [c["name"] for c in corners]
    if [c["name"] for c in core_corners] != corner_names:
        raise DatasheetError("th_core's corners are not the macro's")
    for png in ("model_spectrum.png", "model_inl_dnl.png", "loop_hold.png", "th_core_layout.png"):
        need(Path(doc) / png)

    o = []
    w = o.append
    w(f"# {MACRO}: datasheet")
    w("")
    w("Generated by `tools/datasheet.py` (`make datasheet`); do not edit. Inputs: README.md, "
      "spice/aub_sar.spice, rtl/sar_ctrl.sv, benches/macro.inc, signoff/*.toml, signoff/pending, "
      f"the signoff run folder's report.json, spec/values.csv and bench folders of {MACRO} and "
      f"{CORE}, and the plots of `tools/plots.py` (`make plots`, from `make model`'s codes and the "
      "stability bench's loop_hold.txt).")
    w("")
    w(f"Signoff run: **{run}**, read from `{sb}`; {MACRO} verdict {rep['verdict']}, {CORE} verdict "
      f"{core_rep['verdict']}. Model run: **{model_run}**.")
    w("")
    w("## 1 Description")
    w("")
    for p in desc:
        w(" ".join(p.split()))
        w("")
    w("## 2 Block diagram")
    w("")
    w("The blocks and their signals, as in the project's overview:")
    w("")
    w("```")
    w(diagram)
    w("```")
    w("")
    w("## 3 Pins")
    w("")
    w("The macro's pins, in the order of `.subckt aub_sar` (spice/aub_sar.spice), each with the "
      "comment line that names it; digital pins are the controller's ports (rtl/sar_ctrl.sv), "
      "through sg13g2_buf_2 cells on vddd/vssd for its outputs.")
    w("")
    sv = {n: (d, wd) for d, wd, n in ctrl}
    pin_map = {"clk": "clk", "rst_n": "rst_n", "test": "test", "valid": "valid",
               "test_dout": "test_dout", "err": "err"}
    w("| Pin | Kind | Controller port | Description |")
    w("|---|---|---|---|")
    for p in ports:
        m = re.fullmatch(r"(d|tc)(\d)", p)
        if m:
            port = ("data" if m.group(1) == "d" else "test_code")
            ref = f"{port}[{m.group(2)}]"
        elif p in pin_map:
            port = ref = pin_map[p]
        else:
            port = ref = None
        if port is not None:
            if port not in sv:
                raise DatasheetError(f"pin {p}: the controller has no port {port}")
            kind = "digital " + {"input": "in", "output": "out"}[sv[port][0]]
        elif p in ("vdda", "vddd"):
            kind = "supply"
        elif p in ("vssa", "vssd"):
            kind = "ground"
        else:
            kind = "analog in"
        w(f"| {p} | {kind} | {ref or ''} | {pin_text[p]} |")
    w("")
    w("The controller's ports (rtl/sar_ctrl.sv, module sar_ctrl); those not on a pin drive the "
      "analog blocks inside the macro.")
    w("")
    w("| Port | Direction | Bits |")
    w("|---|---|---|")
    for d, wd, n in ctrl:
        w(f"| {n} | {d} | {wd} |")
    w("")
    w("## 4 Operating conditions")
    w("")
    vdds = [c["vdd"] for c in corners]
    temps = [c["temp"] for c in corners]
    w(f"The specification's corners (signoff/{MACRO}.limits.toml): supply {fmt(min(vdds))} to "
      f"{fmt(max(vdds))} V, shared with the chip's logic, and {fmt(min(temps))} to {fmt(max(temps))} C.")
    w("")
    w("| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |")
    w("|---|---|---|---|---|---|")
    for c in corners:
        w(f"| {c['name']} | {c['process']} | {fmt(c['vdd'])} | {fmt(c['temp'])} | "
          f"{c.get('res', 'typical')} | {c.get('cap', 'typical')} |")
    w("")
    w("The levels that every whole-macro bench applies (benches/macro.inc):")
    w("")
    w("| Quantity | Value |")
    w("|---|---|")
    w(f"| vrefp, vrefn | {fixture['vrefp']:.2f} V, {fixture['vrefn']:.2f} V (5 ohm each) |")
    w(f"| vcm | {fixture['vcm']:.2f} V (5 ohm) |")
    w(f"| ibias | {fixture['ibias'] * 1e6:.0f} uA into the pin |")
    fs_v = 2 * (fixture["vrefp"] - fixture["vrefn"])
    w(f"| full scale | {fs_v:.2f} V peak-to-peak differential, LSB {fs_v / 1024 * 1e3:.3f} mV |")
    w("")
    w("## 5 Electrical characteristics")
    w("")
    w(f"Each row's figure at each corner, from the signoff run **{run}** (spec/values.csv of "
      f"{MACRO}; its report's verdict per row). Netlist: *extracted core* means the bench "
      f"simulates the capacitance extraction of the drawn core {CORE} with the other blocks from "
      "their schematics (signoff words this \"on the schematic\"); *model* the real-number model; "
      "*no circuit* a logic check. A cell `-` is a corner that the row does not take; `(b)` a "
      "figure printed by the bench at a corner of a row that has no verdict (another corner gave "
      "no value). *pending* rows are on the project's list of unmet figures, with the first "
      "clause of their reason.")
    w("")
    locked = [r for r in rows if r["locked"]]
    own = [r for r in rows if not r["locked"]]
    spec_dir = sb / MACRO / "spec"
    w("### 5.1 The specification's rows")
    w("")
    w(f"The locked rows of the specification (signoff/{MACRO}.limits.toml):")
    w("")
    t, m1 = row_table(locked, corner_names, values, items, notes, pending, MACRO, benches,
                      spec_dir, schem)
    o += t
    w("")
    w("### 5.2 The project's own rows")
    w("")
    w(f"The rows the project adds in signoff/{MACRO}.toml (design review findings, phase "
      "timing, bias levels):")
    w("")
    t, m2 = row_table(own, corner_names, values, items, notes, pending, MACRO, benches,
                      spec_dir, schem)
    o += t
    w("")
    w(f"### 5.3 The drawn core {CORE} alone")
    w("")
    w(f"The row of signoff/{CORE}.toml on the extracted core alone:")
    w("")
    t, _ = row_table(core_rows, corner_names, core_values, core_items, core_notes, pending, CORE,
                     core_benches, sb / CORE / "spec", core_schem)
    o += t
    w("")
    w("### 5.4 Figures of the real-number model with typical parameters")
    w("")
    w(f"From **{model_run}**, not the `sndr` row's figure (that row takes the model with "
      "extracted-core and corner parameters through the model bench at every corner):")
    w("")
    w("| Figure | Value | Unit |")
    w("|---|---|---|")
    for name, (value, unit) in model_figures.items():
        w(f"| {name} | {value:.2f} | {unit} |")
    w("")
    w("![model spectrum](model_spectrum.png)")
    w("")
    w(f"*Output spectrum of the real-number model, -1 dBFS sine at bin 1843 of 4096 samples; "
      f"{model_run}.*")
    w("")
    w("![model INL and DNL](model_inl_dnl.png)")
    w("")
    w(f"*Code-density INL and DNL of the real-number model's ramp (about 16 samples a code, so "
      f"counting alone spreads the DNL by about 0.25 LSB rms); {model_run}.*")
    w("")
    w("![loop gain in hold](loop_hold.png)")
    w("")
    w(f"*Loop gain and phase of the track-and-hold in hold, differential and common mode, at typ: "
      f"the stability bench on the extracted core {CORE} with the bias block from its schematic; "
      f"{run}.*")
    w("")
    w("### 5.5 Benches and their netlists")
    w("")
    w("What each bench of the run simulated (its cells.spice in the run folder; the report's "
      "notes name the same cells as simulated from the SPICE netlist):")
    w("")
    w("| Bench | Netlist | Cells |")
    w("|---|---|---|")
    seen = []
    for r in rows:
        b = r["figure"].split(".")[0]
        if b not in seen:
            seen.append(b)
            word, detail = netlist_of(b, benches, spec_dir, schem)
            w(f"| {b} | {word} | {detail} |")
    for r in core_rows:
        b = r["figure"].split(".")[0]
        word, detail = netlist_of(b, core_benches, sb / CORE / "spec", core_schem)
        w(f"| {b} ({CORE}) | {word} | {detail} |")
    w("")
    parts = {k: v for k, v in pending.items() if ":" not in k}
    others = {k: v for k, v in pending.items() if ":" in k
              and not any(k == f"{cfg}:spec:{r['name']}" for cfg, rs in
                          ((MACRO, rows), (CORE, core_rows)) for r in rs)}
    w("### 5.6 Parts not built yet and open items")
    w("")
    w("The project's list of parts of the specification not built yet and items still open "
      "(signoff/pending, keys with no colon), each with the first clause of its reason:")
    w("")
    w("| Part | Reason |")
    w("|---|---|")
    for k, v in list(parts.items()) + list(others.items()):
        w(f"| {k} | {first_clause(v)} |")
    w("")
    w("## 6 Timing")
    w("")
    f_clk = 1 / fixture["T"]
    w(f"Clock {f_clk / 1e6:.1f} MHz (T = {fixture['T'] * 1e9:.4f} ns, benches/macro.inc), "
      f"{cycles} cycles a conversion (rtl/sar_ctrl.sv): {f_clk / cycles / 1e6:.3f} MS/s. Latency: "
      f"a sample's code is registered {latency} cycles after its sampling edge ({latency_note}), "
      f"{latency * fixture['T'] * 1e9:.0f} ns.")
    w("")
    w("The frame, from the controller's header comment:")
    w("")
    w("| Cycle | What |")
    w("|---|---|")
    for c, text in schedule:
        w(f"| {c} | {text} |")
    w("")
    flow_rows = [r for r in rows if r["figure"].startswith("flow.")]
    w("The controller's timing through the kit's stock OpenROAD flow (its own slow and fast "
      f"corners of sg13g2_stdcell), from the signoff run **{run}**:")
    w("")
    w("| Row | Limit | Figure | Unit | Status |")
    w("|---|---|---|---|---|")
    for r in flow_rows:
        vals = values.get(r["name"])
        if not vals or len(vals) != 1:
            raise DatasheetError(f"row {r['name']}: {len(vals or [])} values, 1 expected")
        item = items.get(r["name"])
        pend = pending.get(f"{MACRO}:spec:{r['name']}")
        w(f"| `{r['name']}`: {r['about']} | {limit_text(r)} | {fmt(vals[0][1])} | "
          f"{r.get('unit', '')} | {status_of(r, item, notes, pend)} |")
    w("")
    w("## 7 Test mode")
    w("")
    tports = [(d, wd, n) for d, wd, n in ctrl if n.startswith("test")]
    if len(tports) < 3:
        raise DatasheetError("the controller has fewer than three test ports")
    w("The controller's test ports (rtl/sar_ctrl.sv); on the macro they are the pins test, "
      "tc9..tc0 (test_code) and test_dout:")
    w("")
    w("| Port | Direction | Bits |")
    w("|---|---|---|")
    for d, wd, n in tports:
        w(f"| {n} | {d} | {wd} |")
    w("")
    w("Its behaviour, from the controller's header comment:")
    w("")
    w("> " + test_text)
    w("")
    if "testmode" in pending:
        w(f"Listed on the project's pending list: *{first_clause(pending['testmode'])}*.")
        w("")
    w("## 8 Layout")
    w("")
    area = core_rep["figures"].get(f"{CORE}.area_um2")
    if area is None:
        raise DatasheetError(f"{sb / CORE / 'report.json'}: no {CORE}.area_um2")
    w(f"The drawn track-and-hold core {CORE} (OTA, CMFB and network; layout/th_core.py): area "
      f"{area:.0f} um2 ({area / 1e6:.4f} mm2), from its signoff run **{run}**. Its checks there:")
    w("")
    w("| Check | Status | Signoff's text |")
    w("|---|---|---|")
    for check in ("drc", "lvs", "pex"):
        c = core_rep["checks"].get(check)
        if c is None:
            raise DatasheetError(f"{sb / CORE / 'report.json'}: no {check} check")
        for it in c.get("items", []):
            w(f"| {check} {it['name']} | {it['status']} | {it['text']} |")
    w("")
    w("The other blocks are not drawn; their benches carry estimated wire loads.")
    w("")
    w(f"![{CORE} layout](th_core_layout.png)")
    w("")
    w(f"*The layout of {CORE}, drawn by layout/th_core.py.*")
    w("")
    return "\n".join(o)


def model_figures_from(model_build):
    """SNDR, INL and DNL of make model's codes (python/aub_sar/model.py's analysis)."""
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
    from aub_sar import model
    mb = Path(model_build)
    res = model.analyse(model.read_codes(need(mb / "sine.codes"), 4096), 1843,
                        model.read_codes(need(mb / "ramp.codes"), 16384))
    return {"SNDR, -1 dBFS at bin 1843 of 4096": (res["sndr_db"], "dB"),
            "INL, largest magnitude": (res["inl_lsb"], "LSB"),
            "DNL, largest magnitude": (res["dnl_lsb"], "LSB")}


def main(argv=None):
    p = argparse.ArgumentParser(prog="datasheet.py", description=__doc__.splitlines()[0])
    p.add_argument("--root", default=".")
    p.add_argument("--signoff-build", required=True)
    p.add_argument("--model-build", required=True)
    p.add_argument("--run", default="", help="the signoff run's name (default: folder and date)")
    p.add_argument("--model-run", default="", help="the model run's name (default: folder and date)")
    p.add_argument("--out", required=True)
    p.add_argument("--doc", default="doc", help="the folder of the plots and the layout picture")
    args = p.parse_args(argv)
    try:
        sb = Path(args.signoff_build)
        run = args.run or (f"signoff run in {args.signoff_build} (report of "
                           f"{report_date(need(sb / MACRO / 'report.json'))})")
        mb = Path(args.model_build)
        model_run = args.model_run or (f"make model with model/typ.params in {args.model_build} "
                                       f"(codes of {report_date(need(mb / 'sine.codes'))})")
        figures = model_figures_from(mb)
        text = build(args.root, sb, run, model_run, figures, Path(args.doc))
    except (OSError, ValueError, DatasheetError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} from {args.signoff_build} ({run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
