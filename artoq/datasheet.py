# ============================================================================
# datasheet.py  Electrical characteristics table from the sign-off values
# ============================================================================

import argparse
import csv
import hashlib
import json
import math
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
TARGET = ROOT / "doc" / "characteristics.rst"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
IDENTITY = ("revision", "commit", "date")

# Source of each bench's figures
# values.csv says schematic for any bench that holds a schematic block, so it
# can't tell a bench with the drawn cell extracted through its layout key
# from one without it. Rows judged by the loop model are model.
SOURCE = {
    "vco":        "schematic",    # oscillator, driver, divider and detector, no drawn cell
    "quadrature": "extracted",    # driver into the drawn cell
    "ripple":     "extracted",    # driver into the drawn cell, two copies
    "network":    "extracted",    # the drawn cell alone
    "phases":     "extracted",    # the drawn cell's bounding box
    "model":      "model",
    "gain":       "model",        # pump and node benches through the loop model's bandwidth
    "loop":       "extracted",    # whole transistor loop and settling run hold the drawn cell
    "logic":      "model",        # the logic in Icarus around the loop model
    "reset":      "RTL",          # the logic alone in Icarus
    "flow":       "routed",       # the logic's routed layout with its extracted wiring
}
ROW_SOURCE = {
    "reference_spur":  "schematic",   # ripple of the transistor PFD, pump and filter
    "settling":        "schematic",   # behavioural oscillator and dividers, no drawn cell
    "model_agreement": "model",       # the model's step response against the settling run's
}
MEANING = {
    "schematic": ("the transistor blocks from their SPICE netlists with estimated wire loads, no drawn"
                  " cell (the settling run's oscillator and dividers are behavioural, fitted to their benches)"),
    "extracted": "the drawn cell phases extracted (capacitance only), the other blocks schematic",
    "model":     "the loop model fitted to the block benches at that corner",
    "RTL":       "the calibration logic alone in Icarus",
    "routed":    ("the calibration logic placed and routed by the stock OpenROAD flow, extracted"
                  " (OpenRCX), each slack with one corner's Liberty loaded"),
    "no bench":  "no bench gives this figure yet",
}


class DatasheetError(RuntimeError):
    """Inputs that can't make a true table."""


# ---------------------------------------------------------------- inputs

def load_toml(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def configuration(path, root=ROOT):
    """Name, corners, benches, cells and spec rows of one configuration, its
    included limits first."""
    own = load_toml(path)
    included = own.get("include", [])
    tables = [load_toml(root / name) for name in ([included] if isinstance(included, str) else included)]
    if not tables:
        raise DatasheetError(f"{path} includes no limits file")
    tables.append(own)
    specs = [spec for table in tables for spec in table.get("spec", [])]
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path} and its limits give no corner")
    return {
        "name": own.get("name", path.stem),
        "path": path.relative_to(root).as_posix(),
        "specs": specs,
        "corners": corners,
        "benches": {bench["name"] for bench in own.get("bench", [])},
        "cells": {cell["name"] for cell in own.get("cell", [])},
    }


def read_values(path, specs):
    """values.csv as lists of (where, value, netlist) by row."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    units = {spec["name"]: spec.get("unit", "") for spec in specs}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise DatasheetError(f"{path}: header {header}, not {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, netlist = fields
            if row not in units:
                raise DatasheetError(f"{path}:{number}: row {row} is in no limits file")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not where:
                raise DatasheetError(f"{path}:{number}: value {text!r} at {where!r} is not a figure")
            if unit != units[row]:
                raise DatasheetError(f"{path}:{number}: unit {unit!r}, the limits give {units[row]!r}")
            values.setdefault(row, []).append((where, value, netlist))
    return values


def run_name(path, config, revision=None):
    """What identifies a run: its report's revision and date where it holds them,
    else the revision the caller names, the tool's version, the verdict and a
    digest of the inputs it hashed."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing, so the run can't be named")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error
    parts = [f"{key} {report[key]}" for key in IDENTITY if report.get(key)]
    if not parts:
        parts.append(f"revision {revision}" if revision
                     else "no revision or date recorded")
    if report.get("version"):
        parts.append(f"signoff {report['version']}")
    if report.get("verdict"):
        parts.append(f"verdict {report['verdict']}")
    inputs = report.get("inputs") or {}
    if inputs:
        listing = "".join(f"{name} {digest}\n" for name, digest in sorted(inputs.items()))
        parts.append(f"inputs {hashlib.sha256(listing.encode()).hexdigest()[:12]}")
    return {"label": config["name"], "command": f"signoff run {config['path']}", "identity": ", ".join(parts)}


# ---------------------------------------------------------------- figures

def number(value):
    """Four significant digits, no exponent for the usual ranges."""
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        text = "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def margin(spec, value):
    """Distance inside the nearer limit, negative outside."""
    sides = []
    if spec.get("min") is not None:
        sides.append(value - spec["min"])
    if spec.get("max") is not None:
        sides.append(spec["max"] - value)
    return min(sides) if sides else 0.0


def worst(spec, found):
    """The entry nearest its limit or furthest outside; the first of equals."""
    return min(found, key=lambda entry: margin(spec, entry[1]))


def where_text(where):
    """Corner and point, numbers short: 'ss fout=3250000000.0 sample 1' as 'ss, fout=3.25e9, sample 1'."""
    parts = []
    for word in where.split():
        key, equals, text = word.partition("=")
        try:
            value = float(text) if equals else None
        except ValueError:
            value = None
        if value is not None:
            exponent = int(math.floor(math.log10(abs(value)))) if value else 0
            short = f"{value / 10 ** exponent:g}e{exponent}" if abs(exponent) >= 4 else f"{value:g}"
            parts.append(f"{key}={short}")
        elif word == "sample" or not parts:
            parts.append(word)
        else:
            parts[-1] += " " + word
    return ", ".join(parts)


def source(spec, config):
    bench = spec["figure"].split(".", 1)[0]
    if spec["name"] in ROW_SOURCE:
        return ROW_SOURCE[spec["name"]], bench
    if bench not in config["benches"] | config["cells"]:
        return "no bench", bench
    label = bench if bench in config["benches"] else "layout"
    if bench not in SOURCE:
        raise DatasheetError(f"row {spec['name']}: bench {bench} has no source in SOURCE")
    return SOURCE[bench], label


def characteristic(spec, found, config):
    """One table row of text cells."""
    marking, bench = source(spec, config)
    if found and marking == "no bench":
        raise DatasheetError(f"row {spec['name']} has figures but no bench {bench}")
    if any(netlist == "layout" for _, _, netlist in found) and marking != "extracted":
        raise DatasheetError(f"row {spec['name']} is from a layout but marked {marking}")
    row = {
        "name": f"``{spec['name']}``",
        "characteristic": escape(spec.get("about", spec["name"])),
        "limit": limit_text(spec),
        "unit": spec.get("unit", ""),
        "source": marking,
        "run": f"{config['name']}, {bench}",
    }
    if not found:
        return row | {"worst": "not measured", "spread": "", "where": "", "status": "not measured"}
    where, value, _ = worst(spec, found)
    values = [entry[1] for entry in found]
    outside = sum(1 for entry in values if margin(spec, entry) < 0)
    status = "met" if not outside else f"missed, {outside} of {len(values)} outside"
    spread = number(min(values)) if min(values) == max(values) else f"{number(min(values))} to {number(max(values))}"
    return row | {"worst": number(value), "spread": spread, "where": where_text(where), "status": status}


# ---------------------------------------------------------------- text

def escape(text):
    for mark in ("\\", "*", "`", "|"):
        text = text.replace(mark, "\\" + mark)
    return text


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        for k, cell in enumerate(cells):
            # A cell of punctuation alone, such as %, reads as a transition
            if cell and not any(mark.isalnum() for mark in cell):
                cell = "\\" + cell
            lines.append(f"   {'*' if k == 0 else ' '} - {cell}" if cell else f"   {'*' if k == 0 else ' '} -")
    return lines


def corners_table(configs):
    """Each corner once; a name defined differently in two configurations is listed for each."""
    seen = {}
    for config in configs:
        for corner in config["corners"]:
            entry = (corner.get("process", ""), corner.get("vdd"), corner.get("temp"),
                     corner.get("res", "typical"), corner.get("cap", "typical"))
            key = corner["name"]
            if key in seen and seen[key] != entry:
                key = f"{corner['name']} ({config['name']})"
            seen.setdefault(key, entry)
    return [[f"``{name}``", process, f"{vdd:g}", f"{temp:g}", res, cap]
            for name, (process, vdd, temp, res, cap) in seen.items()]


def document(configs, runs, rows):
    lines = [
        ".. Generated by artoq/datasheet.py from the sign-off values (each run's",
        "   spec/values.csv) and the limits files; do not edit. make datasheet",
        "   writes it again.",
        "",
        "The sign-off runs every bench at the corners in the following table.",
        "",
        *list_table([10, 10, 10, 10, 10, 10], ["Corner", "Process", "Supply (V)", "Temperature (C)",
                                                "Resistors", "Capacitors"], corners_table(configs)),
        "",
        "The figures come from the sign-off runs in the following table.",
        "",
        *list_table([10, 30, 60], ["Run", "Command", "Identified by"],
                    [[run["label"], f"``{run['command']}``", run["identity"]] for run in runs]),
        "",
        "Each figure is marked with its source, as given in the following table.",
        "",
        *list_table([15, 85], ["Source", "Simulated"],
                    [[name, meaning] for name, meaning in MEANING.items()
                     if any(row["source"] == name for row in rows)]),
        "",
        "The characteristics are listed in the following table, one row for each",
        "row of the sign-off. Worst is the figure nearest its limit or furthest",
        "outside it, and Where is its corner, frequency and mismatch sample.",
        "",
        *list_table([12, 22, 9, 7, 11, 6, 11, 8, 8, 6],
                    ["Row", "Characteristic", "Limit", "Worst", "Least to greatest", "Unit", "Where",
                     "Source", "Run", "Status"],
                    [[row[key] for key in ("name", "characteristic", "limit", "worst", "spread", "unit",
                                           "where", "source", "run", "status")] for row in rows]),
    ]
    return "\n".join(lines) + "\n"


def build(values_root, target=TARGET, root=ROOT, revision=None):
    """Write the table; its rows as dicts of text cells."""
    folder = root / "signoff"

    # The PLL's rows ahead of its drawn cell's
    paths = sorted((path for path in folder.glob("*.toml") if not path.name.endswith(".limits.toml")),
                   key=lambda path: (path.name != "pll.toml", path.name))
    if not paths:
        raise DatasheetError(f"no configuration in {folder}")
    configs, runs, rows = [], [], []
    for path in paths:
        config = configuration(path, root)
        run = pathlib.Path(values_root) / config["name"]
        values = read_values(run / "spec" / "values.csv", config["specs"])
        runs.append(run_name(run / "report.json", config, revision))
        rows += [characteristic(spec, values.get(spec["name"], []), config) for spec in config["specs"]]
        configs.append(config)
    text = document(configs, runs, rows)
    target.write_text(text)
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Electrical characteristics from the sign-off values")
    parser.add_argument("root", nargs="?", default=str(ROOT / "build" / "signoff"),
                        help="folder of the sign-off runs (default build/signoff)")
    parser.add_argument("--out", default=str(TARGET), help="table to write")
    parser.add_argument("--revision", help="revision the runs were made on, where the reports hold none")
    options = parser.parse_args(arguments)
    target = pathlib.Path(options.out).resolve()
    rows = build(options.root, target, revision=options.revision)
    unmeasured = sum(1 for row in rows if row["status"] == "not measured")
    shown = target.relative_to(ROOT) if target.is_relative_to(ROOT) else target
    print(f"{shown}: {len(rows)} rows, {unmeasured} not measured")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
