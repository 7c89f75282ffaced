#!/usr/bin/env python3
"""Copy the results table of the last sign-off run into README.md"""

import json
import os
import re
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "refbuf")

# the configurations of the drawn cells: run folder, configuration, its one row, the cell it is about
CELL_RUNS = [
    ("refbuf_core", "signoff/refbuf_core.toml", "pm_core", "refbuf_core"),
    ("refbuf_bias", "signoff/refbuf_bias.toml", "startup_bias", "refbuf_bias"),
    ("refbuf_atb", "signoff/refbuf_atb.toml", "atb_vout", "refbuf_atb"),
    ("refbuf_top", "signoff/refbuf_top.toml", "settle_macro", "refbuf"),
]
README = os.path.join(ROOT, "README.md")
BEGIN = "<!-- results: written by scripts/results.py from the last signoff run; do not edit -->"
END = "<!-- end of results -->"


# rows of the command benches: what they simulate, and the corner they stand for
SOURCES = {
    "model": ("the model against the extracted cells", None),
    "logic": ("the RTL in Icarus", "no corner"),
    "flow": ("the routed register", "flow's slow and fast"),
    "mixed": ("the extracted cells, register in Icarus", None),
}

FLOW_CORNERS = {"flow_slack_slow": "flow's slow corner", "flow_slack_fast": "flow's fast corner"}


def row_names():
    """Name and bench of every row, by its text; rows that share a text are listed in the configuration's order"""
    names = {}
    for path in ("signoff/refbuf.limits.toml", "signoff/refbuf.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names.setdefault(spec["about"], []).append((spec["name"], spec["figure"].split(".")[0]))
    return names


def read_json(path):
    if not os.path.isfile(path):
        sys.exit(f"results: {os.path.relpath(path, ROOT)} is missing; run make check first")
    with open(path) as handle:
        return json.load(handle)


def cell_rows():
    """The one row of each drawn cell's configuration, its verdict and the cell's area."""
    rows, verdicts, areas = [], [], []
    for folder, config, name, cell in CELL_RUNS:
        run = os.path.join(ROOT, "build", "signoff", folder)
        report = read_json(os.path.join(run, "report.json"))
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            sys.exit(f"results: the run of {config} lacks {cell}.area_um2")
        with open(os.path.join(run, "spec", "table.md")) as handle:
            table = [line for line in handle if line.startswith("|")][2:]
        if len(table) != 1:
            sys.exit(f"results: the table of {config} should hold the one row {name}")
        cells = [part.strip() for part in re.split(r"(?<!\\)\|", table[0].strip())[1:-1]]
        if len(cells) != 8:
            sys.exit(f"results: unreadable table line of {config}: {table[0].strip()}")
        status = " ".join(cells[7].replace("configured", "").split())
        rows.append(f"| {name} | {cells[1]} | {cells[2]} | {cells[3]} | {cells[4]} | {status} on the extracted "
                    f"{cell} ({os.path.basename(config)}) |")
        verdicts.append(f"`signoff run {config}` (verdict {report['verdict']})")
        areas.append((cell, area))
    return rows, verdicts, areas


def main():
    table = os.path.join(RUN, "spec", "table.md")
    content = read_json(os.path.join(RUN, "report.json"))
    if not os.path.isfile(table):
        sys.exit(f"results: {os.path.relpath(table, ROOT)} is missing; run make check first")
    verdict = content["verdict"]
    spread = content["figures"].get("pm_spread_20p_deg")
    if spread is None:
        sys.exit("results: the run lacks pm_spread_20p_deg")
    names = row_names()
    extra_rows, verdicts, areas = cell_rows()

    intro = (f"From `signoff run signoff/refbuf.toml` (verdict {verdict}), " + ", ".join(verdicts[:-1]) + " and "
             + verdicts[-1] + ". Every row of the whole buffer simulates the bias, core and test-bus cells as "
             "extracted from their layouts (capacitance only). The last four rows belong to the drawn cells' own "
             "configurations: each simulates its cell, and settle_macro the whole macro as one extracted top cell "
             "with its feedback strap. The rows of the model, the register, its flow and the mixed-signal bench name "
             "what they simulate.")
    lines = [BEGIN, ""] + textwrap.wrap(intro, 115) + ["",
             "| Row | Limit | Worst | Unit | At | Status |", "|---|---|---|---|---|---|"]
    with open(table) as handle:
        rows = [line for line in handle if line.startswith("|")][2:]
    if not rows:
        sys.exit("results: the table has no rows")
    for line in rows:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            sys.exit(f"results: unreadable table line: {line.strip()}")
        about, limit, worst, unit, where, _, _, status = cells
        found = names.get(about.replace("\\|", "|"))
        if not found:
            sys.exit(f"results: no row of the configuration reads '{about}'")
        # the table lists rows in the configuration's order, so rows of one text come in turn
        name, bench = found.pop(0)
        source, corner = SOURCES.get(bench, ("the extracted cells", None))
        where = FLOW_CORNERS.get(name, corner or where)
        status = " ".join(status.replace("on the schematic", "").replace("configured", "").split())
        status = f"{status} with {source}" if "(stretch)" not in status else status.replace(
            " (stretch)", f" with {source} (stretch)")
        lines.append(f"| {name} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    lines += extra_rows
    sizes = ", ".join(f"{cell} {area:.0f} um2" for cell, area in areas)
    closing = (f"Drawn areas (the CELL.area_um2 figures of the runs, DRC and LVS clean): {sizes}. The stretch goal "
               f"pm_spread_20p_deg (pm_20p_high - pm_20p) is {spread:.3g} deg, against at most 10 deg.")
    lines += [""] + textwrap.wrap(closing, 115) + ["", END]

    with open(README) as handle:
        text = handle.read()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(README, "w") as handle:
        handle.write(head + "\n".join(lines) + tail)
    print(f"results: {len(rows)} rows written to README.md")


if __name__ == "__main__":
    main()
