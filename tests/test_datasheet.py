"""The datasheet generator's readers (tools/datasheet.py) and the loop reader of the plots
(tools/plots.py), on the small inputs in tests/cases/datasheet/: a malformed or incomplete input
stops the generator with its reason, never a blank or a skipped row."""

import importlib.util
import os
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
CASE = CASES / "datasheet"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ds = load("datasheet")
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_hot"]


# ---------------------------------------------------------------------------- values.csv
def test_values_grouped_by_row():
    v = ds.read_values(CASE / "values.csv")
    assert [w for w, *_ in v["sine"]] == ["typ", "slow_cold", "fast_hot"]
    assert v["offset"][0] == ("typ, 3sigma of 30 samples", -3.81, "LSB", "schematic")
    assert v["flow_route"] == [("typ", 0.0, "", "configured")]


@pytest.mark.parametrize("name", ["values_bad_header.csv", "values_bad_number.csv",
                                  "values_short_line.csv", "values_missing.csv"])
def test_values_refused(name):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(CASE / name)


def test_corner_cells_group_samples_and_statistics():
    v = ds.read_values(CASE / "values.csv")
    row = {"name": "offset", "figure": "offset.offset_lsb"}
    cells, marked = ds.corner_cells(row, v, CORNERS, CASE / "run", None)
    assert cells["typ"] == "-3.81 / 3.91 (3sigma of 30 samples)"
    assert cells["fast_hot"] == "" and not marked
    row = {"name": "ripple_mismatch", "figure": "ripple_mismatch.code_shift_lsb"}
    cells, _ = ds.corner_cells(row, v, CORNERS, CASE / "run", None)
    assert cells["typ"] == "0 (sample 1); 1 (sample 2)"


def test_corner_cells_refuse_a_where_with_no_corner():
    v = ds.read_values(CASE / "values_unknown_where.csv")
    with pytest.raises(ds.DatasheetError):
        ds.corner_cells({"name": "sine", "figure": "sine.x"}, v, CORNERS, CASE / "run", None)


def test_row_without_verdict_shows_the_benchs_printed_figures_marked():
    item = {"name": "ripple", "status": "error", "text": "1 of 2 runs gave no value: at fast_hot"}
    row = {"name": "ripple", "figure": "ripple.code_shift_lsb"}
    cells, marked = ds.corner_cells(row, {}, ["typ", "fast_hot"], CASE / "run", item)
    assert cells == {"typ": "0 (b)", "fast_hot": "no value"} and marked


# ---------------------------------------------------------------------------- report.json
def test_report_items_and_notes():
    rep = ds.read_report(CASE / "report.json")
    items = ds.spec_items(rep)
    assert set(items) == {"sine", "dc_levels", "sndr", "ripple"}
    # 'and 1 more' is left out; 'a and b' is two cells; notes of every check are read
    assert ds.schematic_cells_in_notes(rep) == {"bias", "cdac", "preamp", "latch", "phasegen",
                                                "sg13g2_buf_2"}


def test_report_without_spec_check_refused(tmp_path):
    p = tmp_path / "report.json"
    p.write_text('{"verdict": "PASS", "figures": {}, "checks": {"lvs": {}}}')
    with pytest.raises(ds.DatasheetError):
        ds.read_report(p)


def test_report_date_is_utc(tmp_path):
    p = tmp_path / "report.json"
    p.write_text("{}")
    t = 1798761600  # 2027-01-01 00:00 UTC
    os.utime(p, (t, t))
    assert ds.report_date(p) == "2027-01-01 00:00 UTC"


def row(name, **kw):
    return dict({"name": name, "figure": f"{name}.x", "about": name, "max": 1}, **kw)


def test_status_words():
    rep = ds.read_report(CASE / "report.json")
    items, notes = ds.spec_items(rep), rep["checks"]["spec"]["notes"]
    assert ds.status_of(row("sine"), items["sine"], notes, None) == "met"
    assert ds.status_of(row("dc_levels"), items["dc_levels"], notes, None).startswith("not met: 3 LSB")
    assert ds.status_of(row("sndr"), items["sndr"], notes, None).startswith("not measured: there is no")
    assert ds.status_of(row("ripple"), items["ripple"], notes, None) == \
        "no verdict: 1 of 2 runs gave no value"
    assert ds.status_of(row("sndr_stretch"), None, notes, None).startswith("not measured (stretch)")


def test_status_of_a_row_the_report_does_not_hold_stops():
    rep = ds.read_report(CASE / "report.json")
    with pytest.raises(ds.DatasheetError):
        ds.status_of(row("startup"), None, rep["checks"]["spec"]["notes"], None)


def test_status_carries_the_pending_reasons_first_clause():
    pending = ds.read_pending(CASE / "pending")
    rep = ds.read_report(CASE / "report.json")
    s = ds.status_of(row("dc_levels"), ds.spec_items(rep)["dc_levels"], [],
                     pending["macro:spec:dc_levels"])
    assert s.endswith("**pending**: not met at fast_hot: 3 LSB (at most 2; typ 1)")


# ---------------------------------------------------------------------------- pending
def test_pending_keys_and_reasons():
    p = ds.read_pending(CASE / "pending")
    assert list(p) == ["macro:spec:dc_levels", "macro:spec:ripple", "datasheet"]
    assert p["datasheet"] == "not built yet: make datasheet and its plots"


@pytest.mark.parametrize("name", ["pending_twice", "pending_no_reason", "pending_missing"])
def test_pending_refused(name):
    with pytest.raises(ds.DatasheetError):
        ds.read_pending(CASE / name)


@pytest.mark.parametrize("reason, clause", [
    ("not met at fast_hot: 3 LSB; typ 1 LSB", "not met at fast_hot: 3 LSB"),
    ("tool: stops (a; b), no value; typ 0", "tool: stops (a; b), no value"),
    ("not built yet", "not built yet"),
])
def test_first_clause(reason, clause):
    assert ds.first_clause(reason) == clause


# ---------------------------------------------------------------------------- pins
def _ports_comment(path):
    """The '* Ports:' lines of a test netlist, in the generator's PINS format."""
    lines = path.read_text().splitlines()
    k = lines.index("* Ports:")
    out = []
    for line in lines[k + 1:]:
        if not line.startswith("*   "):
            break
        out.append(line[4:])
    return out


def test_spice_ports_and_descriptions():
    ports, pins = ds.spice_ports(CASE / "ports.spice", "macro")
    assert pins == ds.PINS
    comment = _ports_comment(CASE / "ports.spice")
    assert ports == ["vinp", "vinn", "vcm", "ibias", "clk", "rst_n", "test", "tc1", "tc0",
                     "d1", "d0", "valid", "vdda", "vssa"]
    d = ds.pin_descriptions(ports, comment)
    assert d["vinp"] == "differential input, common mode vcm"
    assert d["vcm"] == "0.55 V (bench)"        # its own line first, not the mention above
    assert d["ibias"] == "ibias 10 uA in (bench)"
    assert d["clk"] == "14 MHz clock"
    assert d["rst_n"] == "rst_n active-low reset"
    assert d["tc0"] == d["test"] == "test, tc1..tc0 test mode and its code"
    assert d["d0"] == d["valid"] == "result, valid flag"


def test_a_pin_with_no_description_stops():
    ports, _ = ds.spice_ports(CASE / "ports_undescribed.spice", "macro")
    with pytest.raises(ds.DatasheetError):
        ds.pin_descriptions(ports, _ports_comment(CASE / "ports_undescribed.spice"))


def test_no_subckt_stops():
    with pytest.raises(ds.DatasheetError):
        ds.spice_ports(CASE / "ports.spice", "no_such_macro")


def test_range_expansion():
    assert ds.expand("d2..d0") == ["d2", "d1", "d0"]
    assert ds.expand("tc0..tc1") == ["tc0", "tc1"]
    assert ds.expand("vinp") == ["vinp"]


# ---------------------------------------------------------------------------- controller
def test_sv_ports_header_schedule_and_test_mode():
    assert ds.sv_ports(CASE / "ctrl.sv", "ctrl") == [
        ("input", 1, "clk"), ("input", 1, "test"), ("input", 2, "test_code"),
        ("output", 10, "data"), ("output", 1, "test_dout")]
    header = ds.sv_header(CASE / "ctrl.sv")
    assert ds.frame_schedule(header) == [
        ("cycle 0..1", "track = 1"), ("cycle 2", "settle = 1; data updated"),
        ("top_en", "rises inside cycle 2, falls inside cycle 3.")]
    assert ds.paragraph(header, "Test mode:") == (
        "Test mode: the test pin is taken at each frame boundary; test_dout is 0 outside test mode.")
    assert ds.sv_frame_cycles(CASE / "ctrl.sv") == 4


def test_sv_port_line_not_parsed_stops():
    with pytest.raises(ds.DatasheetError):
        ds.sv_ports(CASE / "ctrl_unparsed.sv", "ctrl")


def test_sv_missing_paragraph_stops():
    with pytest.raises(ds.DatasheetError):
        ds.paragraph(ds.sv_header(CASE / "ctrl.sv"), "Latency:")


# ---------------------------------------------------------------------------- netlists
def test_bench_cells_extracted_and_schematic():
    assert ds.bench_cells(CASE / "run/sine/typ") == (["th_core"], ["bias", "cdac"])
    assert ds.bench_cells(CASE / "run/ripple/typ") is None


def test_bench_cells_malformed_stops():
    with pytest.raises(ds.DatasheetError):
        ds.bench_cells(CASE / "run/stability/typ")


def test_netlist_words():
    benches = {"sine": {"deck": "x"}, "bias": {"deck": "x"}, "flow": {"no_corners": "RTL: none"}}
    assert ds.netlist_of("sine", benches, CASE / "run", set()) == (
        "extracted core", "extracted: th_core; schematic: bias, cdac")
    assert ds.netlist_of("bias", benches, CASE / "run", {"bias"})[0] == "schematic"
    assert ds.netlist_of("flow", benches, CASE / "run", set()) == ("no circuit", "RTL")
    assert ds.netlist_of("model", benches, CASE / "run", set())[0] == "model"
    assert ds.netlist_of("no_such_bench", benches, CASE / "run", set())[0] == "no bench"


def test_extracted_cell_that_the_notes_call_schematic_stops():
    with pytest.raises(ds.DatasheetError):
        ds.netlist_of("sine", {"sine": {"deck": "x"}}, CASE / "run", {"th_core"})


# ---------------------------------------------------------------------------- limits, fixture
def test_limit_text():
    assert ds.limit_text({"name": "a", "min": -10, "max": 10}) == "at least -10, at most 10"
    assert ds.limit_text({"name": "a", "max": 35.7}) == "at most 35.7"
    with pytest.raises(ds.DatasheetError):
        ds.limit_text({"name": "a"})


def test_macro_fixture_of_the_project():
    f = ds.macro_fixture(ROOT / "benches/macro.inc")
    assert abs(1 / f["T"] - 14e6) < 1e3
    assert (f["vrefp"], f["vrefn"], f["vcm"]) == (0.80, 0.30, 0.55)
    assert f["ibias"] == pytest.approx(10e-6)


def test_readme_of_the_project():
    desc, diagram, latency, note = ds.readme_parts(ROOT / "README.md")
    assert desc and "sar_ctrl" in diagram and latency == 14


def test_config_include_marks_the_locked_rows():
    corners, benches, rows = ds.read_config(ROOT / "signoff/aub_predictive_sar.toml", ROOT)
    assert [c["name"] for c in corners] == CORNERS
    locked = [r["name"] for r in rows if r["locked"]]
    assert "sndr" in locked and "sine_typ" not in locked
    assert "stability" in benches


# ---------------------------------------------------------------------------- plots' reader
def test_loop_reader():
    plots = load("plots")
    f, tdb, tph, cdb, cph = plots.read_loop(CASE / "loop.txt")
    assert list(f) == [1e3, 1e6] and list(tph) == [4.36, -90.0] and list(cph) == [0.901, -80.0]


@pytest.mark.parametrize("name", ["loop_seven_columns.txt", "loop_frequencies_differ.txt"])
def test_loop_reader_refuses(name):
    plots = load("plots")
    with pytest.raises(plots.PlotError):
        plots.read_loop(CASE / name)


def test_the_macro_pins_are_all_described():
    ports, pins = ds.spice_ports(ROOT / "spice" / "aub_sar.spice", "aub_sar")
    d = ds.pin_descriptions(ports, pins)
    assert set(d) >= set(ports)


def test_the_controller_text_has_its_schedule_and_test_mode():
    assert ds.frame_schedule(ds.CONTROLLER)
    assert ds.paragraph(ds.CONTROLLER, "Test mode:").startswith("Test mode:")
