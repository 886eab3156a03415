# ============================================================================
# test_datasheet.py  Known answers for the characteristics table
# ============================================================================

import json

import pytest

from artoq import datasheet

LIMITS = """
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "range_low"
figure = "vco.f_low_ghz"
max    = 3.15
unit   = "GHz"
about  = "Lowest frequency"

[[spec]]
name    = "iq_phase_error"
figure  = "quadrature.phase_error_deg"
min     = -3
max     = 3
unit    = "deg"
about   = "Phase error"

[[spec]]
name    = "iq_phase_error_stretch"
figure  = "quadrature.phase_error_deg"
min     = -1
max     = 1
unit    = "deg"
about   = "Phase error, stretch"
stretch = true

[[spec]]
name   = "bandwidth"
figure = "model.bandwidth_mhz"
min    = 1.4
max    = 2.6
unit   = "MHz"
about  = "Loop bandwidth"
"""

CONFIG = """
include = "signoff/pll.limits.toml"

[[bench]]
name = "vco"

[[bench]]
name = "quadrature"

[[bench]]
name = "model"
"""

HEADER = "row,where,value,unit,netlist\n"


def project(tmp_path, values, limits=True, report=None):
    """A project root with one configuration and a run folder beside it."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "pll.toml").write_text(CONFIG)
    if limits:
        (root / "signoff" / "pll.limits.toml").write_text(LIMITS)
    run = tmp_path / "runs" / "pll"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(values)
    (run / "report.json").write_text(json.dumps(report or {"version": "1.0", "verdict": "OPEN"}))
    return root, tmp_path / "runs"


def build(tmp_path, values, **options):
    root, runs = project(tmp_path, values, **options)
    target = tmp_path / "characteristics.rst"
    rows = datasheet.build(runs, target, root)
    return {row["name"].strip("`"): row for row in rows}, target.read_text()


PHASE = ["iq_phase_error,tt fout=3150000000.0 sample 1,-2.5,deg,schematic\n",
         "iq_phase_error,tt fout=3250000000.0 sample 2,2.7,deg,schematic\n"]


# ---------------------------------------------------------------- figures

@pytest.mark.parametrize("order", [PHASE, PHASE[::-1]])
def test_worst_is_nearest_limit_in_either_order(tmp_path, order):
    rows, _ = build(tmp_path, HEADER + "".join(order))
    assert rows["iq_phase_error"]["worst"] == "2.7"
    assert rows["iq_phase_error"]["where"] == "tt, fout=3.25e9, sample 2"
    assert rows["iq_phase_error"]["spread"] == "-2.5 to 2.7"
    assert rows["iq_phase_error"]["status"] == "met"


@pytest.mark.parametrize("values, worst", [(("3.06", "2.77"), "3.06"), (("2.77", "3.06"), "3.06")])
def test_one_sided_row_takes_its_limit_side(tmp_path, values, worst):
    text = "".join(f"range_low,tt,{value},GHz,schematic\n" for value in values)
    rows, _ = build(tmp_path, HEADER + text)
    assert rows["range_low"]["worst"] == worst


def test_missing_figure_stays_as_not_measured(tmp_path):
    rows, text = build(tmp_path, HEADER + "range_low,tt,3.06,GHz,schematic\n")
    assert rows["bandwidth"]["worst"] == "not measured"
    assert rows["bandwidth"]["status"] == "not measured"
    assert "``bandwidth``" in text


def test_missed_row_counts_outside(tmp_path):
    rows, _ = build(tmp_path, HEADER + "".join(PHASE).replace("iq_phase_error,", "iq_phase_error_stretch,"))
    assert rows["iq_phase_error_stretch"]["status"] == "missed, 2 of 2 outside"
    assert rows["iq_phase_error_stretch"]["limit"] == "-1 to 1 (stretch)"


def test_source_follows_bench_not_netlist_column(tmp_path):
    text = (HEADER + PHASE[0] + "range_low,tt,3.06,GHz,schematic\n"
            + "bandwidth,tt,2.0,MHz,schematic\n")
    rows, _ = build(tmp_path, text)
    assert rows["iq_phase_error"]["source"] == "extracted"
    assert rows["range_low"]["source"] == "schematic"
    assert rows["bandwidth"]["source"] == "model"


def test_run_is_named_from_report(tmp_path):
    report = {"version": "1.0", "verdict": "PASS", "revision": "abc123", "date": "2026-01-02",
              "inputs": {"spice/vco.spice": "00"}}
    _, text = build(tmp_path, HEADER, report=report)
    assert "revision abc123, date 2026-01-02, signoff 1.0, verdict PASS, inputs" in text
    assert "``signoff run signoff/pll.toml``" in text


# ---------------------------------------------------------------- failures

@pytest.mark.parametrize("values", [
    "row,where,value\nrange_low,tt,3.06\n",
    HEADER + "range_low,tt,3.06,GHz\n",
    HEADER + "range_low,tt,fast,GHz,schematic\n",
    HEADER + "range_low,tt,nan,GHz,schematic\n",
    HEADER + "range_low,tt,3.06,MHz,schematic\n",
    HEADER + "unknown_row,tt,1,GHz,schematic\n",
])
def test_malformed_values_fail(tmp_path, values):
    with pytest.raises(datasheet.DatasheetError):
        build(tmp_path, values)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        build(tmp_path, HEADER, limits=False)


def test_layout_figure_marked_schematic_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="layout"):
        build(tmp_path, HEADER + "range_low,tt,3.06,GHz,layout\n")
