"""Datasheet tables from a finished sign-off run (the build/signoff folder of a clone)."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "doc/datasheet_tables.py"
MODEL_BENCH = "model"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
CONTRIBUTOR_LINE = re.compile(r"^contributor (\d+): (\w+)$")
# the noise bench's total at each code and its noisiest code
CODE_LINE = re.compile(r"^code (\d+): (\S+) uVrms$")
WORST_LINE = re.compile(r"^worst at code (\d+)$")


class DatasheetError(RuntimeError):
    """The run folder or the clone lacks something the datasheet needs, or holds it garbled."""


# reading the run

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(clone, path):
    """A signoff configuration with its included limits: corners, rows (limits first), cells."""
    config = read_toml(clone / path)
    rows, corners = [], []
    if "include" in config:
        limits = read_toml(clone / config["include"])
        rows += [dict(row, own=False) for row in limits.get("spec", [])]
        corners += limits.get("corner", [])
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    corners += config.get("corner", [])
    if not rows or not corners:
        raise DatasheetError(f"{path}: no rows or no corners")
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: row {row.get('name')!r} lacks a name, figure or limit")
    extracted = [cell["name"] for cell in config.get("cell", []) if "layout" in cell and "extracted" in cell]
    return {"path": path, "name": Path(path).stem, "rows": rows, "corners": corners, "extracted": extracted}


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where or netlist not in ("schematic", "layout"):
            raise DatasheetError(f"{path}:{number}: cannot read {','.join(fields)}")
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_report(path):
    """report.json with its spec section: {row: item}, notes and the other checks."""
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec["notes"])
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no readable spec section ({error})") from None
    return {"verdict": verdict, "items": items, "notes": notes, "checks": report["checks"]}


def read_figures(path):
    """{name: value} from the 'name = value' lines a bench printed, and its ranked contributors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    figures, ranked = {}, []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        contributor = CONTRIBUTOR_LINE.match(line.strip())
        if contributor:
            ranked.append(contributor.group(2))
            continue
        if WORST_LINE.match(line.strip()):
            continue
        code = CODE_LINE.match(line.strip())
        if code:
            match = FIGURE_LINE.match(f"code{code.group(1)}_uvrms = {code.group(2)}")
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: cannot read {line!r}")
        figures[match.group(1)] = value
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures, ranked


def read_pending(path):
    """The names of the open list's entries (first field of each line)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {line.split()[0] for line in lines if line.strip()}


def need(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: no figure {name}")
    return figures[name]


# one row of the results

def split_where(where, corners):
    """Corner and qualifier of a values.csv place, e.g. 'tt temp=85' -> ('tt', 'temp=85')."""
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner or where.startswith((corner + " ", corner + ",")):
            return corner, where[len(corner):].lstrip(" ,")
    raise DatasheetError(f"values.csv place {where!r} names no corner of {', '.join(corners)}")


def worst(row, values):
    """The worst of several values against the row's limit: the one farthest past, or nearest to, its edge."""
    def past(value):
        return max(row.get("min", -math.inf) - value, value - row.get("max", math.inf))
    return max(values, key=past)


def unit_text(value, unit):
    if unit == "codes":
        return " code" if value == 1 else " codes"
    return f" {unit}" if unit else ""


def figure_text(value, unit):
    """A figure with its unit; a trim code reads 'code 7'."""
    return f"code {number(value)}" if unit == "code" else f"{number(value)}{unit_text(value, unit)}"


def limit_text(row):
    unit = row.get("unit", "")
    if unit == "code" and "min" in row and "max" in row:
        return f"code {row['min']:g} to {row['max']:g}"
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit_text(row['max'], unit)}"
    if "max" in row:
        return f"at most {row['max']:g}{unit_text(row['max'], unit)}"
    return f"at least {row['min']:g}{unit_text(row['min'], unit)}"


def number(value):
    """Three significant digits, trailing zeros kept; whole numbers as they are."""
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    text = f"{value:#.3g}".rstrip(".")
    return text.replace("e-0", "e-").replace("e+0", "e+")


def place_text(where):
    """A values.csv place for a reader: 'tt temp=85' -> 'tt, 85 C', 'tt sample 1' -> 'tt, sample 1'."""
    where = re.sub(r" temp=(-?[0-9.]+)", r", \1 C", where)
    where = re.sub(r"^(\w+) sample ", r"\1, sample ", where)
    return where.split(",")[0] if "sigma of" in where else where


def row_label(row):
    label = f"``{row['name']}``: {row['about']}"
    notes = []
    if "at" in row:
        notes.append(", ".join(f"{key} {value}" + (" C" if key == "temp" else "") for key, value in row["at"].items())
                     + " at every corner")
    if "samples" in row:
        statistic = row.get("statistic")
        notes.append(f"{statistic} of {row['samples']} samples" if statistic else f"worst of {row['samples']} samples")
    if notes:
        label += f" ({'; '.join(notes)})"
    return label


def bench_of(row):
    return row["figure"].split(".")[0]


def source_text(config, netlists, bench):
    if bench == MODEL_BENCH:
        return "model"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"}:
        if config["extracted"]:
            return f"schematic blocks, {', '.join(name.upper() for name in config['extracted'])} extracted"
        return "schematic"
    raise DatasheetError(f"{config['path']}: a row mixes the netlists {sorted(netlists)}")


def stretch_status(name, notes):
    for note in notes:
        if note.startswith(f"stretch row {name}, "):
            state = note[len(f"stretch row {name}, "):]
            if state.startswith("met"):
                return "met (stretch)"
            if state.startswith("missed"):
                return "missed (stretch, gates nothing)"
    raise DatasheetError(f"report.json: no note on stretch row {name}")


def build_row(config, row, run, values, report, pending):
    """The cells of one row, its status and its worst figure."""
    corners = [corner["name"] for corner in config["corners"]]
    bench = bench_of(row)
    found = values.get(row["name"], [])
    ran = (run / "spec" / bench).is_dir()
    open_entry = f"{config['name']}:spec:{row['name']}" in pending

    if row.get("stretch"):
        status = stretch_status(row["name"], report["notes"])
    else:
        item = report["items"].get(row["name"])
        if item is None or item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"report.json: no verdict on row {row['name']}")
        status = "met" if item["status"] == "pass" else "missed"

    if not ran:
        if found:
            raise DatasheetError(f"{row['name']}: values without a run folder of bench {bench}")
        status = "not run"
        cells = {corner: "not run" for corner in corners}
        worst_figure = None
        netlists = set()
    else:
        if not found:
            raise DatasheetError(f"values.csv: no values of row {row['name']}, whose bench {bench} ran")
        by_corner = {}
        for where, value, _, netlist in found:
            corner, _ = split_where(where, corners)
            by_corner.setdefault(corner, []).append((value, where))
        cells = {}
        for corner in corners:
            entries = by_corner.get(corner)
            judged = row.get("corners", corners)
            if entries:
                cells[corner] = number(worst(row, [value for value, _ in entries]))
            elif corner in judged and any(folder.name.startswith(corner) for folder in (run / "spec" / bench).iterdir()):
                cells[corner] = "no figure"
            else:
                cells[corner] = "n/a"
        every = [(value, where) for entries in by_corner.values() for value, where in entries]
        chosen = worst(row, [value for value, _ in every])
        worst_figure = (chosen, next(where for value, where in every if value == chosen))
        netlists = {netlist for _, _, _, netlist in found}

    if open_entry:
        status += ", in signoff/pending"
    source = source_text(config, netlists, bench) if netlists else source_text(config, {"schematic"}, bench)
    return {"row": row, "cells": cells, "source": source, "status": status, "worst": worst_figure,
            "config": config["name"]}


# tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + rows:
        for k, cell in enumerate(cells):
            lines.append(f"   {'*' if k == 0 else ' '} - {cell}" if cell != "" else f"   {'*' if k == 0 else ' '} -")
    return lines + [""]


def results_table(built, corners):
    header = ["Row", "Limit"] + corners + ["Source", "Status"]
    rows = [[row_label(each["row"]), limit_text(each["row"])] + [each["cells"][corner] for corner in corners]
            + [each["source"], each["status"]] for each in built]
    return list_table(header, rows, [34, 10] + [6] * len(corners) + [12, 10])


def missed_lines(built):
    lines = []
    for each in built:
        if each["status"].startswith(("met", "not run")):
            continue
        value, where = each["worst"]
        lines.append(f"* ``{each['row']['name']}``: {figure_text(value, each['row'].get('unit', ''))} "
                     f"at {place_text(where)}, against "
                     f"{limit_text(each['row'])}; {each['status']}.")
    for each in built:
        if each["status"].startswith("not run"):
            lines.append(f"* ``{each['row']['name']}``: no figure, because the run has no "
                         f"{bench_of(each['row'])} bench; {each['status']}.")
    return lines or ["* none"]


def trim_section(run, corners):
    picks, differences, errors = [], {}, {}
    for corner in corners:
        path = run / "sha" / "spec" / "trim" / corner / "command.log"
        figures, _ = read_figures(path)
        code = int(need(figures, "code", path))
        best = int(need(figures, "best_code", path))
        picks.append([corner, str(code), str(best), number(need(figures, "code_distance", path)),
                      number(2000 * need(figures, "resolution_mv", path)),
                      number(need(figures, "error_pct", path)), number(need(figures, "error_40_pct", path))])
        differences[corner] = ([1000 * need(figures, f"diff_code{c}_mv", path) for c in range(8)], code)
        errors[corner] = ([1000 * need(figures, f"error_code{c}_mv", path) for c in range(8)], best)

    def by_code(table):
        rows = []
        for c in range(8):
            cells = []
            for corner in corners:
                value, marked = table[corner][0][c], table[corner][1]
                cells.append(f"**{value:.1f}**" if c == marked else f"{value:.1f}")
            rows.append([str(c)] + cells)
        return rows

    lines = list_table(["Corner", "Tester's pick", "Exhaustive best", "Distance (codes)", "Tie band (uV)",
                        "20 MS/s error at the pick (%)", "40 MS/s error at the pick (%)"], picks)
    lines += ["Worst difference from the 5 MS/s reference over 20, 26 and 32 MS/s and both levels, in uV, "
              "by code (the tester's pick in bold):", ""]
    lines += list_table(["Code"] + corners, by_code(differences))
    lines += ["Worst 20 MS/s held error against the ideal input, in uV, by code (the exhaustive best in bold):", ""]
    lines += list_table(["Code"] + corners, by_code(errors))
    return lines


def residue_change(residues, code):
    """Mean change of the 20 MS/s residue for one step of the code next to the pick."""
    steps = [abs(residues[c + 1] - residues[c]) for c in (code - 1, code) if 0 <= c and c + 1 < len(residues)]
    return sum(steps) / len(steps)


def trim_analysis_section(run, corners):
    """The parts of the tester's differences and the exhaustive errors: the static error of each
    level, and each rate's residue by code, with the residue's change per code at the pick."""
    floors, residues = [], {rate: {} for rate in (20, 32)}
    for corner in corners:
        path = run / "sha" / "spec" / "trim" / corner / "command.log"
        figures, _ = read_figures(path)
        code = int(need(figures, "code", path))
        plus = need(figures, "static_plus_uv", path)
        minus = need(figures, "static_minus_uv", path)
        for rate in residues:
            residues[rate][corner] = ([need(figures, f"residue{rate}_code{c}_uv", path) for c in range(8)], code)
        change = residue_change(residues[20][corner][0], code)
        floor = max(abs(plus), abs(minus))
        floors.append([corner, str(code), f"{plus:.1f}", f"{minus:.1f}", f"{change:.1f}",
                       f"{floor / change:.1f}" if change > 0 else "no change"])

    def by_code(table):
        rows = []
        for c in range(8):
            cells = [f"**{table[corner][0][c]:.1f}**" if c == table[corner][1] else f"{table[corner][0][c]:.1f}"
                     for corner in corners]
            rows.append([str(c)] + cells)
        return rows

    lines = ["Static error of each level at 5 MS/s against the ideal input, and the change of the 20 MS/s "
             "residue for one step of the code next to the tester's pick, in uV. Where the static floor is "
             "several times that change, the least 20 MS/s error follows the static error rather than the "
             "residue:", ""]
    lines += list_table(["Corner", "Tester's pick", "Static error, +0.6 V", "Static error, -0.6 V",
                         "20 MS/s residue change per code", "Static floor over that change"], floors)
    for rate in residues:
        lines += [f"{rate} MS/s held value less the 5 MS/s reference, +0.6 V level, in uV, by code "
                  "(the tester's pick in bold):", ""]
        lines += list_table(["Code"] + corners, by_code(residues[rate]))
    return lines


def power_section(config, values):
    rows = []
    vdd = {corner["name"]: corner["vdd"] for corner in config["corners"]}
    corners = [corner["name"] for corner in config["corners"]]
    power = next((row for row in config["rows"] if row["figure"] == "power.supply_mw"), None)
    if power is None or power["name"] not in values:
        raise DatasheetError("no supply power row or no values of it")
    for where, value, _, _ in values[power["name"]]:
        corner, _ = split_where(where, corners)
        rows.append([corner, f"{vdd[corner]:g}", number(value), number(value / vdd[corner]), limit_text(power)])
    return list_table(["Corner", "Supply (V)", "Power (mW)", "Current (mA)", "Limit"], rows)


def noise_section(run, config, values):
    corners = [corner["name"] for corner in config["corners"]]
    noise = next((row for row in config["rows"] if row["figure"] == "noise.out_uvrms"), None)
    if noise is None or noise["name"] not in values:
        raise DatasheetError("no noise row or no values of it")
    rows, ranked_at = [], {}
    for where, _, _, _ in values[noise["name"]]:
        corner, _ = split_where(where, corners)
        folder = run / "sha" / "spec" / "noise" / re.sub(r"[ =]", "_", where)
        figures, ranked = read_figures(folder / "post.log")
        path = folder / "post.log"
        hold, sampled, total = (need(figures, name, path) for name in ("hold_uvrms", "sampled_uvrms", "out_uvrms"))
        band = f"{number(need(figures, 'low_hz', path) / 1e3)} kHz to {number(need(figures, 'high_hz', path) / 1e9)} GHz"
        code = int(need(figures, "code", path))
        rows.append([place_text(where), str(code), number(hold), number(sampled), number(total), band,
                     limit_text(noise)])
        if len(ranked) < 5:
            raise DatasheetError(f"{path}: fewer than five ranked contributors")
        ranked_at[where] = [(group, need(figures, f"hold_{group}_uvrms", path)) for group in ranked[:5]]
    lines = list_table(["Corner", "Noisiest code", "Hold part (uVrms)", "Sampled part (uVrms)",
                        "Total estimate (uVrms)", "Band", "Limit"], rows)
    first = next(iter(ranked_at))
    lines += [f"Largest device groups of the hold part at {place_text(first)} (each group's own rms, which add in power):", ""]
    lines += list_table(["Group", "Hold noise (uVrms)"], [[group, number(value)] for group, value in ranked_at[first]])
    return lines


# area

def subcircuits(folder):
    """{name: [instance fields]} of every .subckt in the clone's circuits."""
    found = {}
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise DatasheetError(f"{folder}: no circuits")
    for path in files:
        current = None
        for line in path.read_text().splitlines():
            fields = line.split(";")[0].split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                current = fields[1]
                found[current] = []
            elif fields[0].lower() == ".ends":
                current = None
            elif current and fields[0][0] in "Xx":
                found[current].append(fields)
    return found


def microns(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)(u|n|m)?", text.lower())
    if not match:
        raise DatasheetError(f"cannot read the size {text!r}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, "m": 1e3, None: 1e6}[match.group(2)]


def device_area(cells, name, skip=()):
    """MIM plate area and transistor and resistor body area (W L) under one subcircuit, in um2."""
    mim, other = 0.0, 0.0
    for fields in cells[name]:
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        model = [field for field in fields if "=" not in field][-1]
        if model in cells:
            if model not in skip:
                inner = device_area(cells, model, skip)
                mim, other = mim + inner[0], other + inner[1]
        elif model == "cap_cmim":
            mim += microns(params["w"]) * microns(params["l"])
        elif model.startswith("sg13_lv_") or model == "rppd":
            other += microns(params["w"]) * microns(params["l"])
        elif model != "cparasitic":
            raise DatasheetError(f"unknown device {model} in {name}")
    return mim, other


def instances(cells, name, cell):
    """How many times cell is placed under the subcircuit name."""
    count = 0
    for fields in cells[name]:
        model = [field for field in fields if "=" not in field][-1]
        if model == cell:
            count += 1
        elif model in cells:
            count += instances(cells, model, cell)
    return count


DRAWN = ("ota", "bootsw", "fa_caps")


def area_section(run, clone, top="sha", drawn=DRAWN):
    cells = subcircuits(clone / "circuits")
    for name in (top,) + tuple(drawn):
        if name not in cells:
            raise DatasheetError(f"circuits: no subcircuit {name}")
    rows = []
    total, beside, devices = 0.0, 0.0, 0.0
    for name in drawn:
        count = instances(cells, top, name)
        if count < 1:
            raise DatasheetError(f"{top} places no {name}")
        report = read_report(run / name / "report.json")
        try:
            area = report["checks"]["lvs"]["figures"][f"{name}.area_um2"]["value"]
            drc = report["checks"]["drc"]["items"][0]["text"]
            lvs = report["checks"]["lvs"]["items"][0]["text"]
        except (KeyError, IndexError, TypeError):
            raise DatasheetError(f"{run / name / 'report.json'}: no area, DRC or LVS result") from None
        mim, own = device_area(cells, name)
        if own <= 0 or area <= mim:
            raise DatasheetError(f"the drawn {name}'s area or devices cannot scale an estimate")
        beside += area - mim
        devices += own
        total += count * area
        rows.append([f"{name}, drawn (DRC: {drc}; LVS: {lvs})", str(count), number(round(area)),
                     number(round(count * area)), "signoff run, drawn layout"])
    rest_mim, rest_devices = device_area(cells, top, skip=tuple(drawn))
    density = beside / devices
    rest = rest_mim + density * rest_devices
    rows += [
        [f"Rest of the macro: MIM plates {number(round(rest_mim))} um2, transistors and resistors "
         f"{number(round(rest_devices))} um2 (W L)", "", "", number(round(rest, -2)),
         "estimate from circuits/, at the drawn blocks' density"],
        ["Whole macro, without the routes between blocks", "", "", number(round(total + rest, -2)), "estimate"],
    ]
    lines = list_table(["Part", "Placed", "Area each (um2)", "Area (um2)", "Source"], rows, [44, 8, 12, 12, 24])
    lines += [f"The estimate counts the MIM plates at their own area and gives the transistors and resistors "
              f"the room that the drawn blocks take beside their own MIM plates per um2 of their devices' "
              f"W L ({number(density)} um2 per um2, one of each drawn block).", ""]
    return lines


# the file

# printed figure of the model bench, its label and its scale
MODEL_FIGURES = [
    ("sfdr_db", "SFDR near Nyquist (dB, model)", 1),
    ("ts_model_ns", "0.1% settling time, model (ns)", 1),
    ("ts_transistor_ns", "0.1% settling time, transistor step (ns)", 1),
    ("ts_error_pct", "Difference (%)", 1),
    ("zeta", "Damping factor (equations, pull-up included)", 1),
    ("natural_frequency_mhz", "Natural frequency (MHz, equations)", 1),
    ("unity_gain_frequency_mhz", "Loop unity-gain frequency beta gm1/Cm1 (MHz)", 1),
    ("beta", "Feedback factor", 1),
    ("dc_gain_db", "Open-loop DC gain (dB)", 1),
    ("slew_rate_v_per_us", "Slew rate per side (V/us)", 1),
    ("hold_delay_ps", "Hold edge to flip switch on (ps)", 1),
    ("switch_ohms_at_cm_minus_0p30v", "Input switch at vdd/2 - 0.3 V (ohm)", 1),
    ("switch_ohms_at_cm", "Input switch at vdd/2 (ohm)", 1),
    ("switch_ohms_at_cm_plus_0p30v", "Input switch at vdd/2 + 0.3 V (ohm)", 1),
    ("total_noise_uvrms", "Output noise, .noise plus 2kT/Cs (uVrms, estimate)", 1),
]


def model_section(run, corners):
    """The model bench's parameters and figures at each corner."""
    printed = {}
    for corner in corners:
        path = run / "sha" / "spec" / "model" / corner / "command.log"
        printed[corner], _ = read_figures(path)
        for name, _, _ in MODEL_FIGURES:
            need(printed[corner], name, path)
    rows = [[label] + [number(scale * printed[corner][name]) for corner in corners]
            for name, label, scale in MODEL_FIGURES]
    return list_table(["Figure"] + corners, rows)


def generate(run, commit, about, clone=None):
    run = Path(run)
    clone = Path(clone) if clone else run.resolve().parent.parent
    if not (run / "sha").is_dir():
        raise DatasheetError(f"{run}: no sha run folder")
    pending = read_pending(clone / "signoff" / "pending")
    configs = sorted((path.relative_to(clone).as_posix() for path in (clone / "signoff").glob("*.toml")
                      if not path.name.endswith(".limits.toml")), key=lambda path: (path != "signoff/sha.toml", path))
    if "signoff/sha.toml" not in configs:
        raise DatasheetError(f"{clone}: no signoff/sha.toml")

    specification, own, corners = [], [], None
    values_of = {}
    for path in configs:
        config = read_config(clone, path)
        folder = run / config["name"]
        values = read_values(folder / "spec" / "values.csv")
        report = read_report(folder / "report.json")
        values_of[config["name"]] = (config, values)
        names = [corner["name"] for corner in config["corners"]]
        if corners is None or config["name"] == "sha":
            corners = names
        for row in config["rows"]:
            built = build_row(config, row, folder, values, report, pending)
            (own if row["own"] else specification).append(built)

    sha, sha_values = values_of["sha"]
    lines = [
        f".. Generated by {SCRIPT} from {run} (commit {commit}). Do not edit: run `make datasheet`.",
        "",
        f"These tables are generated by {SCRIPT} from the sign-off run of commit {commit} ({about}).",
        "",
        ".. results-begin",
        "",
        ".. rubric:: Specification rows",
        "",
    ]
    lines += results_table(specification, corners)
    lines += [".. rubric:: Rows not met", ""] + missed_lines(specification) + [""]
    lines += [".. rubric:: Own rows", ""]
    lines += results_table(own, corners)
    lines += [".. rubric:: Own rows not met", ""] + missed_lines(own) + [""]
    lines += [".. results-end", "", ".. trim-begin", "", ".. rubric:: Trim", ""]
    lines += trim_section(run, corners)
    lines += trim_analysis_section(run, corners)
    lines += [".. trim-end", "", ".. power-begin", "", ".. rubric:: Supply power", ""]
    lines += power_section(sha, sha_values)
    lines += [".. power-end", "", ".. noise-begin", "", ".. rubric:: Output noise in hold (estimate)", ""]
    lines += noise_section(run, sha, sha_values)
    lines += [".. noise-end", "", ".. area-begin", "", ".. rubric:: Area", ""]
    lines += area_section(run, clone)
    lines += [".. area-end", "", ".. model-begin", "", ".. rubric:: Model, default code", ""]
    lines += model_section(run, corners)
    lines += [".. model-end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a sign-off run")
    parser.add_argument("run", help="the build/signoff folder of a clone")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--about", required=True, help="one line on the run")
    parser.add_argument("--clone", help="the clone's root (default: two levels above the run folder)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet_results.rst"))
    args = parser.parse_args(argv)
    try:
        text = generate(args.run, args.commit, args.about, args.clone)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
