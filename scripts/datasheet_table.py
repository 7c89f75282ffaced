#!/usr/bin/env python3
"""Electrical table of the datasheet"""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

RUNS = [
    ("signoff/refbuf.toml", "refbuf"),
    ("signoff/refbuf_core.toml", "refbuf_core"),
    ("signoff/refbuf_bias.toml", "refbuf_bias"),
    ("signoff/refbuf_atb.toml", "refbuf_atb"),
    ("signoff/refbuf_top.toml", "refbuf_top"),
]

# the drawn cells, as the leaf configurations list them, and the top cell of the whole macro
LEAVES = ("refbuf_bias", "refbuf_core", "refbuf_atb")
TOP = "refbuf"
EXTRAS = [
    ("noise", "refbuf.sim.noise"),
    ("glitch", "refbuf.sim.glitch"),
]
EXTRA_FIGURES = {
    "density_1k_nv": ("output noise density at 1 kHz (.noise estimate)", "nV/rtHz"),
    "density_100k_nv": ("output noise density at 100 kHz (.noise estimate)", "nV/rtHz"),
    "integrated_uv": ("output noise, 10 Hz to 1 MHz, RMS (.noise estimate)", "uV"),
    "dip_mv": ("dip of VOUT when it is switched onto a 30 pF bus at 0 V", "mV"),
    "recovery_ns": ("from the select edge until VOUT stays within 1 mV", "ns"),
}
SPREAD_GOAL_DEG = 10
OUTPUT = "doc/datasheet_table.rst"


class TableError(Exception):
    pass


def relative(path):
    return os.path.relpath(path, ROOT)


def load_config(path, own=True):
    """Rows and goals of a configuration and of the files it includes, in order."""
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise TableError(f"{path}: missing")
    with open(full, "rb") as handle:
        data = tomllib.load(handle)
    rows, goals, corners = [], [], []
    included = data.get("include", [])
    for include in [included] if isinstance(included, str) else included:
        inner_rows, inner_goals, inner_corners = load_config(include, own=False)
        rows += inner_rows
        goals += inner_goals
        corners += inner_corners
    for row in data.get("spec", []):
        rows.append(dict(row, own=own))
    goals += data.get("goal", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return rows, goals, corners


def read_values(run):
    path = os.path.join(ROOT, run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise TableError(f"{relative(path)}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{relative(path)}: unexpected header {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{relative(path)}:{number}: value {record['value']!r} is not a number")
            words = record["where"].split()
            if not words:
                raise TableError(f"{relative(path)}:{number}: no corner")
            sample = None
            if len(words) >= 2 and words[-2] == "sample":
                sample = int(words[-1])
                words = words[:-2]
            values.setdefault(record["row"], []).append(
                {"corner": words[0], "condition": " ".join(words[1:]), "sample": sample, "value": value})
    return values


def netlist_words(run):
    """What a run simulated, from the cell netlists it kept: the extracted cells, the extracted macro, or the
    schematic of each cell that was not extracted."""
    folder = os.path.join(ROOT, run, "netlists")
    kept = {}
    for name in LEAVES + (TOP,):
        path = os.path.join(folder, f"{name}.spice")
        if os.path.isfile(path):
            with open(path) as handle:
                kept[name] = "extracted" in handle.read(2000)
    if kept.get(TOP):
        return "extracted macro"
    missing = [name for name in LEAVES if name not in kept]
    if missing:
        raise TableError(f"{relative(folder)}: no netlist of {', '.join(missing)}")
    schematic = [name for name in LEAVES if not kept[name]]
    if not schematic:
        return "extracted cells"
    return "schematic of " + ", ".join(schematic)


def verdict(run):
    path = os.path.join(ROOT, run, "report.json")
    if not os.path.isfile(path):
        raise TableError(f"{relative(path)}: missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
        return report["verdict"], report.get("figures", {})
    except (ValueError, KeyError) as error:
        raise TableError(f"{relative(path)}: unreadable ({error})")


def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.3e}"
    return text


def condition_words(condition):
    words = []
    for item in condition.split():
        name, _, value = item.partition("=")
        if name == "cload":
            words.append(f"{value[:-1]} pF" if value.endswith("p") else f"load {value}")
        elif name == "vin":
            words.append(f"VIN {value} V")
        elif name == "tramp":
            words.append(f"ramp {value[:-1]} us" if value.endswith("u") else f"ramp {value}")
        elif name == "atb_vout" and value == "1":
            words.append("VOUT on ATB")
        elif name == "temp":
            words.append(f"{float(value):g} C")
        elif name == "vdd":
            words.append(f"VDD {float(value):g} V")
        elif name == "trim":
            words.append(f"code {int(float(value)):+d}")
        elif name == "en_edge":
            units = {"n": "ns", "u": "us"}
            words.append(f"EN edges {value[:-1]} {units[value[-1]]}" if value[-1:] in units else f"EN edges {value}")
        else:
            words.append(item)
    return ", ".join(words)


def limit_words(row):
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}"
    elif "min" in row:
        text = f"at least {row['min']}"
    elif "max" in row:
        text = f"at most {row['max']}"
    else:
        text = ""
    if row.get("stretch"):
        text += " (stretch)"
    if row["own"]:
        text += " (own)"
    return text


def corner_words(entries, all_corners):
    corners = sorted({entry["corner"] for entry in entries}, key=all_corners.index)
    samples = {entry["sample"] for entry in entries if entry["sample"] is not None}
    if samples:
        where = "all five" if corners == all_corners else ", ".join(corners)
        return f"{where}, {len(samples)} samples" + (" each" if len(corners) > 1 else "")
    if corners == all_corners:
        return "all five"
    if len(corners) == 1:
        return f"{corners[0]} only"
    return ", ".join(corners)


def planned_corners(row, all_corners):
    corners = row.get("corners", all_corners)
    if row.get("samples"):
        return f"{', '.join(corners)}, {row['samples']} samples"
    if corners == all_corners:
        return "all five"
    return f"{', '.join(corners)} only" if len(corners) == 1 else ", ".join(corners)


# corners of the benches that have none of the specification's
OWN_CORNERS = {"logic": "one run, no corners", "flow": "flow's slow and fast",
               "flow_slack_slow": "flow's slow corner", "flow_slack_fast": "flow's fast corner"}

# what the command benches simulate, whatever the core's netlist
SOURCES = {
    "model": "model against extracted cells",
    "logic": "RTL in Icarus",
    "flow": "routed register",
    "mixed": "extracted cells, register in Icarus",
}


# conditions that a row's deck fixes rather than its at, for the table's condition column
FIXED_CONDITIONS = {"atb_vout": "10 MOhm meter", "mixed_vout": "10 MOhm meter"}


def spec_lines(config, run, all_corners):
    rows, goals, _ = load_config(config)
    values = read_values(run)
    core_words = netlist_words(run)
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        words = SOURCES.get(bench, core_words)
        if row["name"] in ("flow_slack_slow", "flow_slack_fast"):
            bench = row["name"]
        entries = values.get(row["name"], [])
        if not entries:
            lines.append([row["name"], "", "", "", "", row.get("unit", ""), limit_words(row),
                          OWN_CORNERS.get(bench, planned_corners(row, all_corners)), "not measured"])
            continue
        for entry in entries:
            if entry["corner"] not in all_corners:
                raise TableError(f"{run}: row {row['name']} at unknown corner {entry['corner']}")
        conditions = []
        for entry in entries:
            if entry["condition"] not in conditions:
                conditions.append(entry["condition"])
        for condition in conditions:
            group = [entry for entry in entries if entry["condition"] == condition]
            figures = [entry["value"] for entry in group]
            typical = [entry["value"] for entry in group if entry["corner"] == "tt" and entry["sample"] is None]
            spread = len({entry["corner"] for entry in group}) > 1 or any(entry["sample"] for entry in group)
            words_of_condition = ", ".join(part for part in (FIXED_CONDITIONS.get(row["name"], ""),
                                                             condition_words(condition)) if part)
            lines.append([
                row["name"], words_of_condition,
                number(min(figures)) if spread else "",
                number(typical[0]) if typical else "",
                number(max(figures)) if spread else "",
                row.get("unit", ""), limit_words(row), OWN_CORNERS.get(bench, corner_words(group, all_corners)), words,
            ])
    return lines, goals


def extra_lines(bench, folder, all_corners):
    """Figures of a bench that no row reads, from the post logs of its run, if it was run."""
    base = os.path.join(ROOT, folder, "spec", bench)
    if not os.path.isdir(os.path.join(ROOT, folder)):
        print(f"datasheet_table: {folder} not found, {bench} left out")
        return [], []
    if not os.path.isdir(base):
        raise TableError(f"{relative(base)}: missing")
    corners = sorted(os.listdir(base), key=lambda name: all_corners.index(name) if name in all_corners else len(all_corners))
    if not corners:
        raise TableError(f"{relative(base)}: no run")
    unknown = [name for name in corners if name not in all_corners]
    if unknown:
        raise TableError(f"{relative(base)}: unknown corner {unknown[0]}")
    figures, netlists = {}, set()
    for corner in corners:
        log = os.path.join(base, corner, "post.log")
        cells = os.path.join(base, corner, "cells.spice")
        for path in (log, cells):
            if not os.path.isfile(path):
                raise TableError(f"{relative(path)}: missing")
        with open(cells) as handle:
            head = handle.read()
            drawn = [f"{name}, extracted" in head for name in LEAVES]
            netlists.add("extracted cells" if all(drawn) else "schematic of some cells")
        found = {}
        with open(log) as handle:
            for line in handle:
                match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
                if match and match.group(1) in EXTRA_FIGURES:
                    try:
                        found[match.group(1)] = float(match.group(2))
                    except ValueError:
                        raise TableError(f"{relative(log)}: {line.strip()!r} is not a number")
        if not found:
            raise TableError(f"{relative(log)}: no figure")
        for name, value in found.items():
            figures.setdefault(name, {})[corner] = value
    lines = []
    for name, by_corner in figures.items():
        about, unit = EXTRA_FIGURES[name]
        values = list(by_corner.values())
        spread = len(values) > 1
        lines.append([f"{bench}.{name}", about, number(min(values)) if spread else "",
                      number(by_corner["tt"]) if "tt" in by_corner else "",
                      number(max(values)) if spread else "", unit,
                      "all five" if corners == all_corners else ", ".join(corners) + (" only" if len(corners) == 1 else ""),
                      ", ".join(sorted(netlists))])
    command = f"signoff sim signoff/refbuf.toml {bench} --corner {','.join(corners)}"
    return lines, [command]


def cell(text):
    # a cell of punctuation alone (a unit of %) would read as a section rule
    text = str(text)
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def simple_table(header, lines):
    lines = [[cell(text) for text in line] for line in lines]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        out.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def main():
    parser = argparse.ArgumentParser(description="electrical table of the datasheet from the last sign-off runs")
    parser.add_argument("--out", default=os.path.join(ROOT, OUTPUT))
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs, from the project's root")
    options = parser.parse_args()
    runs = [(config, os.path.join(options.build, folder)) for config, folder in RUNS]
    extras_folders = [(bench, os.path.join(options.build, folder)) for bench, folder in EXTRAS]
    try:
        _, _, all_corners = load_config(RUNS[0][0])
        if not all_corners:
            raise TableError(f"{RUNS[0][0]}: no corner")
        lines, named, spread_text = [], [], ""
        for config, run in runs:
            if not os.path.isdir(os.path.join(ROOT, run)):
                raise TableError(f"{run}: missing run folder")
            state, report_figures = verdict(run)
            print(f"datasheet_table: reading {run}/spec/values.csv (verdict {state})")
            run_lines, goals = spec_lines(config, run, all_corners)
            lines += run_lines
            named.append(f"``signoff run {config}`` (verdict {state})")
            for goal in goals:
                if goal["figure"] == "pm_spread_20p_deg":
                    if goal["figure"] not in report_figures:
                        raise TableError(f"{run}/report.json: no figure {goal['figure']}")
                    spread_text = (
                        f"The spread of the phase margin into 20 pF over the corners (pm_spread_20p_deg, "
                        f"pm_20p_high less pm_20p) is {number(report_figures[goal['figure']])} deg, against the "
                        f"specification's stretch goal of at most {SPREAD_GOAL_DEG} deg.")
        extras, commands = [], []
        for bench, folder in extras_folders:
            bench_lines, bench_commands = extra_lines(bench, folder, all_corners)
            extras += bench_lines
            commands += bench_commands
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1

    text = [
        ".. Generated by scripts/datasheet_table.py from the last signoff run of "
        + ", ".join(config for config, _ in runs) + "; do not edit.",
        "",
        f"The figures below come from {', '.join(named[:-1])} and {named[-1]}. The rows of the whole buffer simulate "
        "the bias, core and test-bus cells as extracted from their layouts (capacitance only), which the Netlist "
        "column calls \"extracted cells\", and settle_macro simulates the whole macro extracted as one top cell "
        "(\"extracted macro\"). The model's row compares the "
        "real-number model with the extracted cells, the register's rows simulate its RTL in Icarus or its routed "
        "netlist from the stock flow, and the mixed rows run the RTL in Icarus beside the transistors. Minimum and maximum "
        "are taken over the corners (or the mismatch samples) and the typical value is the one at tt. A row run at "
        "one corner says so in the Corners column and gives its figure as typical only. A limit marked (own) is a row of the project, not of the "
        "specification. A row marked not measured has no figure in this run.",
        "",
    ]
    text += simple_table(["Row", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Corners", "Netlist"], lines)
    if spread_text:
        text += ["", spread_text]
    if extras:
        text += ["", "The figures below are not rows of the specification. They come from "
                 + " and ".join(f"``{command}``" for command in commands) + ".", ""]
        text += simple_table(["Figure", "Description", "Min", "Typ", "Max", "Unit", "Corners", "Netlist"], extras)
    os.makedirs(os.path.dirname(os.path.abspath(options.out)), exist_ok=True)
    with open(options.out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"datasheet_table: wrote {relative(os.path.abspath(options.out))}, {len(lines)} lines and {len(extras)} more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
