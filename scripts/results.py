#!/usr/bin/env python3
"""Copy the results table of the last sign-off run into README.md"""

import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "refbuf")
CORE_RUN = os.path.join(ROOT, "build", "signoff", "refbuf_core")
README = os.path.join(ROOT, "README.md")
BEGIN = "<!-- results: written by scripts/results.py from the last signoff run; do not edit -->"
END = "<!-- end of results -->"


# rows of the command benches: what they simulate, and the corner they stand for
SOURCES = {
    "model": ("the model against the extracted core", None),
    "logic": ("the RTL in Icarus", "no corner"),
    "flow": ("the routed register", "flow's slow and fast"),
    "mixed": ("the extracted core, register in Icarus", None),
}

FLOW_CORNERS = {"flow_slack_slow": "flow's slow corner", "flow_slack_fast": "flow's fast corner"}


def row_names():
    names = {}
    for path in ("signoff/refbuf.limits.toml", "signoff/refbuf.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec["about"]] = (spec["name"], spec["figure"].split(".")[0])
    return names


def main():
    table = os.path.join(RUN, "spec", "table.md")
    report = os.path.join(RUN, "report.json")
    core_report = os.path.join(CORE_RUN, "report.json")
    for path in (table, report, core_report):
        if not os.path.isfile(path):
            sys.exit(f"results: {os.path.relpath(path, ROOT)} is missing; run make check first")
    with open(report) as handle:
        content = json.load(handle)
    with open(core_report) as handle:
        core = json.load(handle)
    verdict = content["verdict"]
    spread = content["figures"].get("pm_spread_20p_deg")
    area = core["figures"].get("refbuf_core.area_um2")
    if spread is None or area is None:
        sys.exit("results: the runs lack pm_spread_20p_deg or refbuf_core.area_um2")
    names = row_names()

    lines = [BEGIN, "",
             f"From `signoff run signoff/refbuf.toml` (verdict {verdict}) and `signoff run signoff/refbuf_core.toml`",
             f"(verdict {core['verdict']}). Every row of the whole buffer simulates the core as extracted from its",
             "layout (capacitance only), with the bias and test-bus cells from their schematics (junction areas and",
             "estimated wire loads). The status reads \"with the extracted core\" for these rows; signoff itself calls them",
             "\"on the schematic\" because two of the three cells are not drawn. The rows of the model, the register,",
             "its flow and the mixed-signal bench name what they simulate.", "",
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
        if found is None:
            sys.exit(f"results: no row of the configuration reads '{about}'")
        name, bench = found
        source, corner = SOURCES.get(bench, ("the extracted core", None))
        where = FLOW_CORNERS.get(name, corner or where)
        status = " ".join(status.replace("on the schematic", "").replace("configured", "").split())
        status = f"{status} with {source}" if "(stretch)" not in status else status.replace(
            " (stretch)", f" with {source} (stretch)")
        lines.append(f"| {name} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    with open(os.path.join(CORE_RUN, "spec", "table.md")) as handle:
        core_rows = [line for line in handle if line.startswith("|")][2:]
    if len(core_rows) != 1:
        sys.exit("results: the core's table should hold the one row pm_core")
    cells = [cell.strip() for cell in core_rows[0].strip().split("|")[1:-1]]
    lines.append(f"| pm_core | {cells[1]} | {cells[2]} | {cells[3]} | {cells[4]} | {cells[7]} on the extracted core "
                 "(refbuf_core.toml) |")
    lines += ["", f"The drawn core covers {area:.0f} um2 (refbuf_core.area_um2, DRC and LVS clean). The stretch goal",
              f"pm_spread_20p_deg (pm_20p_high - pm_20p) is {spread:.3g} deg, against at most 10 deg.", "", END]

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
