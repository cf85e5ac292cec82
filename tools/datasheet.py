#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  Generates doc/datasheet.md from the last signoff run
# ----------------------------------------------------------------------------

import argparse
import csv
import decimal
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SIGNOFF      = "build/signoff"
CROSSINGS    = "build/crossings"
SPLIT        = "build/datasheet/split_read"
OFFSET_TABLE = "build/datasheet/offset_by_corner.csv"
AREA_TABLE   = "build/datasheet/area.csv"
PENDING      = "signoff/pending"
README       = "README.md"
DATASHEET    = "doc/datasheet.md"
LAYOUT_PNGS  = ["doc/sram_cell.png", "doc/sram_array.png", "doc/sram_column.png"]
DRAWN        = ["sram_cell", "sram_array", "sram_column"]
TEMPLATE     = os.path.join(ROOT, "tools", "datasheet.md.in")

# plots of tools/plot_datasheet.py
PLOTS = {
    "access":    "doc/datasheet_access.png",
    "butterfly": "doc/datasheet_butterfly.png",
    "offset":    "doc/datasheet_offset.png",
    "energy":    "doc/datasheet_energy.png",
}

SPLIT_COMMAND = "signoff sim signoff/sram.toml split_read --corner tt --schematic"
SPLIT_BLOCKS = ["latches", "control", "replica", "row_decoder", "col_decoder",
                "array", "sense", "precharge", "dout"]

# What each bench simulates, keyed by bench or by bench.figure, either
# under one configuration (configuration:key) or under every one. Benches
# without corners are logic and layout runs that no analog corner bears on.
SOURCES = {
    # key                      source                                       corners
    "pattern":                 ("schematic with extracted slice and array",   True),
    "pattern_short":           ("schematic with extracted slice and array",   True),
    "access":                  ("schematic with extracted slice and array",   True),
    "offset":                  ("schematic with extracted slice",             True),
    "leakage":                 ("schematic with extracted slice and array",   True),
    "write_hold":              ("schematic with extracted slice and array",   True),
    "snm":                     ("schematic of the cell",                      True),
    "write":                   ("schematic of the cell",                      True),
    "sram_cell:snm":           ("extracted cell",                             True),
    "sram_cell:write":         ("extracted cell",                             True),
    "model":                   ("model",                                      True),
    "model.access_error_pct":  ("model against transistors",                  True),
    "model.bl_diff_error_pct": ("model against transistors",                  True),
    "bist":                    ("model under the March C- engine",            False),
    "flow":                    ("extracted from the engine's routed layout",  False),
    "array_read":              ("extracted array",                            True),
    "retention":               ("schematic with extracted slice and array",   True),
    "hold_snm":                ("schematic of the cell",                      True),
}

STATISTICS = {
    "3sigma":     "mean - 3 sigma",
    "sigma":      "sigma",
    "mean":       "mean",
    "sigma/mean": "sigma / mean",
}


class DatasheetError(Exception):
    pass


def read_text(path, hint=""):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file{hint}")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_commit(path, hint=""):
    text = read_text(path, hint).strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise DatasheetError(f"{path}: '{text}' is not a commit")
    return text


def source_of(figure, configuration=None):
    """(source, has_corners) of a row's figure."""
    bench = figure.split(".", 1)[0]
    for key in (f"{configuration}:{figure}", f"{configuration}:{bench}", figure, bench):
        if key in SOURCES:
            return SOURCES[key]
    raise DatasheetError(f"figure {figure}: bench {bench} has no source in the datasheet's table")


# ============================================================================
# Runs
# ============================================================================

def load_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable TOML ({error})") from None


def load_configuration(path, root):
    """Name, corners and rows of a configuration and the files it includes."""
    data = load_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    corners, rows = {}, []
    for part in [load_toml(os.path.join(root, name)) for name in includes] + [data]:
        corners.update({corner["name"]: corner for corner in part.get("corner", [])})
        rows += part.get("spec", [])
    name = data.get("name", os.path.splitext(os.path.basename(path))[0])
    return {"name": name, "path": os.path.relpath(path, root), "corners": corners, "rows": rows}


def read_run(root, path):
    """A configuration with its report, commit and values."""
    configuration = load_configuration(path, root)
    name = configuration["name"]
    folder = os.path.join(root, SIGNOFF, name)

    # report
    report_path = os.path.join(folder, "report.json")
    try:
        report = json.loads(read_text(report_path, ", run make signoff first"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: unreadable JSON ({error})") from None
    keys = ("version", "name", "verdict", "figures", "checks")
    if not isinstance(report, dict) or any(key not in report for key in keys):
        raise DatasheetError(f"{report_path}: not a report, which holds {', '.join(keys)}")
    if report.get("not_run") or report["verdict"] == "PARTIAL":
        raise DatasheetError(f"{report_path}: a partial run, with "
                             f"{', '.join(report.get('not_run', []))} not run")
    if "items" not in report["checks"].get("spec", {}):
        raise DatasheetError(f"{report_path}: no spec check")

    # values that signoff leaves for datasheets
    values_path = os.path.join(folder, "spec", "values.csv")
    lines = list(csv.reader(read_text(values_path).splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{values_path}: header is not row,where,value")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise DatasheetError(f"{values_path}: line {number}: unreadable value") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{values_path}: line {number}: value {fields[2]}")
        values.setdefault(fields[0], []).append((fields[1], value))

    commit = read_commit(folder + ".commit", ", so the run's commit is unknown")
    return {"configuration": configuration, "report": report, "commit": commit, "values": values}


# ============================================================================
# Points
# ============================================================================

def parse_where(where, corners):
    """(corner, vdd, temp) of a point such as 'ss temp=-40 vdd=1.5, sigma of 30 samples'.
    The retention rows' vret is read and left out, as their rows state it."""
    words = where.split(",", 1)[0].split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"point '{where}': unknown corner")
    point = {"vdd": corners[words[0]]["vdd"], "temp": corners[words[0]]["temp"]}
    for word in words[1:]:
        found = re.fullmatch(r"(vdd|temp|vret)=([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", word)
        if not found:
            raise DatasheetError(f"point '{where}': unreadable '{word}'")
        point[found.group(1)] = float(found.group(2))
    return words[0], float(point["vdd"]), float(point["temp"])


def point_text(corner, vdd, temp):
    return f"{corner}, {vdd:.2f} V, {temp:g} C"


def points_at(points, figure, name):
    """The points (where, value) whose value is the report's figure, so that
    the datasheet names the point that signoff judged, not one it picks."""
    if not points:
        raise DatasheetError(f"row {name}: no values")
    found = [(where, value) for where, value in points
             if math.isclose(value, figure, rel_tol=1e-6, abs_tol=1e-9)]
    if not found:
        raise DatasheetError(f"row {name}: no point has the report's figure {figure}")
    return found


def number_text(value):
    # Round the report's decimal text half up to four digits, as the README
    # does, since 3.8775 is stored just below itself and .4g alone gives 3.877.
    if value == 0:
        return "0"
    exact = decimal.Decimal(repr(value))
    step = decimal.Decimal(1).scaleb(exact.adjusted() - 3)
    return f"{float(exact.quantize(step, rounding=decimal.ROUND_HALF_UP)):.4g}"


# ============================================================================
# Rows
# ============================================================================

def row_entry(run, row, pending):
    """One line of the characteristics table."""
    name, corners = run["configuration"]["name"], run["configuration"]["corners"]
    check = run["report"]["checks"]["spec"]
    where = f"{SIGNOFF}/{name}/report.json: row {row['name']}"
    source, has_corners = source_of(row["figure"], name)
    unit = row.get("unit", "")
    bound = "at least" if "min" in row else "at most"
    limit = f"{bound} {number_text(row.get('min', row.get('max')))} {unit}".strip()
    entry = {"row": row["name"], "limit": limit, "source": source}
    reason = next((text for key, text in pending
                   if fnmatch.fnmatchcase(f"{name}:spec:{row['name']}", key)
                   or fnmatch.fnmatchcase(f"{name}:spec", key)), None)

    # figure, or the pending reason for its absence
    figure = run["report"]["figures"].get(f"spec.{row['name']}")
    if figure is None:
        if reason is None:
            raise DatasheetError(f"{where} has no figure and is not pending")
        return dict(entry, figure="not measured", worst="", status="pending")
    if not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise DatasheetError(f"{where}: figure {figure!r}")
    text = f"{number_text(figure)} {unit}".strip()
    if "statistic" in row:
        text += f", {STATISTICS[row['statistic']]} of {row['samples']} samples"

    # worst point, which must be the report's figure
    points = run["values"].get(row["name"])
    if not points:
        raise DatasheetError(f"{where} has a figure but no values")
    worst = points_at(points, figure, row["name"])
    if not has_corners:
        worst_text = "no analog corner"
    elif len(worst) == len(points) > 1:
        worst_text = f"equal at all {len(points)} points"
    else:
        worst_text = point_text(*parse_where(worst[0][0], corners))
        if len(worst) > 1:
            worst_text += f" and {len(worst) - 1} more"
    if has_corners:
        for point, _ in points:
            parse_where(point, corners)

    # verdict as signoff gave it, from the notes for stretch rows
    if row.get("stretch"):
        notes = " ".join(check.get("notes", []))
        found = re.search(rf"stretch row {re.escape(row['name'])}, (met|missed)\b", notes)
        if not found:
            raise DatasheetError(f"{where}: stretch row without a verdict")
        status = found.group(1) + ", stretch"
    else:
        item = {item["name"]: item for item in check["items"]}.get(row["name"], {})
        if item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"{where} has no verdict")
        status = "met" if item["status"] == "pass" else "missed"
    if status.startswith("missed") and reason is not None:
        status += ", pending"
    return dict(entry, figure=text, worst=worst_text, status=status)


def collect_runs(root):
    """Every configuration's run with its rows, and the pending list."""
    path = os.path.join(root, PENDING)
    pending = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < 2:
            raise DatasheetError(f"{path}: line {number}: '{line.strip()}' has no reason")
        pending.append((fields[0], fields[1].strip()))

    paths = sorted(path for path in glob.glob(os.path.join(root, "signoff", "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root}/signoff: no configurations")
    runs = [read_run(root, path) for path in paths]
    for run in runs:
        run["entries"] = [row_entry(run, row, pending) for row in run["configuration"]["rows"]]
    return runs, pending


# ============================================================================
# Crossings
# ============================================================================

CROSSING_HEAD = re.compile(r"^== \S+ sim (\S+) (\S+)(.*?) -j \d+ --out \S+ \(exit (-?\d+)\)$")
CROSSING_ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S+) \((?:at most|at least)[^)]*\) at (.+)$")


def read_crossing(path, configurations):
    """Command and judged rows of one crossing's .figures file."""
    lines = [line for line in read_text(path, ", run make crossings").splitlines() if line.strip()]
    head = CROSSING_HEAD.match(lines[0]) if lines else None
    if not head:
        raise DatasheetError(f"{path}: first line is not the crossing's command")
    file, bench, arguments, status = head.groups()
    if file not in configurations:
        raise DatasheetError(f"{path}: {file} is not a configuration of the sign-off runs")
    corners = configurations[file]["corners"]

    rows = []
    for line in lines[1:]:
        if not line.startswith("row "):
            continue
        found = CROSSING_ROW.match(line)
        if not found:
            raise DatasheetError(f"{path}: unreadable row line '{line}'")
        name, verdict, value, unit, where = found.groups()
        try:
            figure = f"{number_text(float(value))} {unit}"
        except ValueError:
            raise DatasheetError(f"{path}: unreadable figure in '{line}'") from None
        point, _, statistic = where.split("; ")[0].partition(", ")
        if statistic:
            kind, _, samples = statistic.partition(" ")
            if kind not in STATISTICS:
                raise DatasheetError(f"{path}: unknown statistic in '{line}'")
            figure += f", {STATISTICS[kind]} {samples}"
        rows.append({"row": name, "verdict": verdict, "figure": figure,
                     "where": point_text(*parse_where(point, corners))})
    if not rows:
        raise DatasheetError(f"{path}: no row lines")
    if int(status) != 0 and all(row["verdict"] == "met" for row in rows):
        raise DatasheetError(f"{path}: exit {status} with every row met, so the run failed")
    return {"bench": bench, "arguments": arguments.strip(), "rows": rows}


def collect_crossings(root, names, runs):
    """The named crossings, every one of which must be there."""
    paths = [os.path.join(root, CROSSINGS, f"{name}.figures") for name in names]
    missing = [os.path.relpath(path, root) for path in paths if not os.path.isfile(path)]
    if missing:
        raise DatasheetError(f"{len(missing)} crossings missing, run make crossings: "
                             + ", ".join(missing))
    configurations = {run["configuration"]["path"]: run["configuration"] for run in runs}
    return [read_crossing(path, configurations) for path in paths]


# ============================================================================
# Tables of other tools
# ============================================================================

def read_split(root):
    """Total and per-block read energy, pJ, that the split_read deck printed, with its commit."""
    folder = os.path.join(root, SPLIT)
    logs = glob.glob(os.path.join(folder, "spec", "split_read", "*", "run.log"))
    if len(logs) != 1:
        raise DatasheetError(f"{folder}: {len(logs)} split_read runs, not 1; run make datasheet")
    figures = {}
    for line in read_text(logs[0]).splitlines():
        found = re.match(r"^(read_energy_pj|energy_\w+) = (\S+)\s*$", line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DatasheetError(f"{logs[0]}: unreadable '{line.strip()}'") from None
    wanted = ["read_energy_pj"] + [f"energy_{block}_pj" for block in SPLIT_BLOCKS]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"{logs[0]}: no {', '.join(missing)}")
    return {"total": figures["read_energy_pj"],
            "blocks": {block: figures[f"energy_{block}_pj"] for block in SPLIT_BLOCKS},
            "commit": read_commit(folder + ".commit", ", so the split's commit is unknown")}


def read_table(path, header, hint):
    """(label from the first line, rows) of a CSV table that another tool wrote."""
    lines = read_text(path, hint).splitlines()
    if not lines or not lines[0].startswith("# "):
        raise DatasheetError(f"{path}: first line does not name the run")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    for number, fields in enumerate(rows[1:], start=3):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: no rows")
    return lines[0][2:], rows[1:]


def number_cells(path, rows, columns):
    """Rows with the given columns read as numbers."""
    try:
        return [[float(cell) if index in columns else cell for index, cell in enumerate(row)]
                for row in rows]
    except ValueError:
        raise DatasheetError(f"{path}: unreadable number") from None


# ============================================================================
# Document
# ============================================================================

def table(header, rows):
    """A Markdown table with its columns padded to line up."""
    cells = [[str(cell).replace("|", "\\|") for cell in line] for line in [header] + rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def run_label(run):
    return f"{run['configuration']['name']} at {run['commit']} (signoff {run['report']['version']})"


def entry_by_row(runs, row):
    """The first configuration's entry of a row, with its run."""
    for run in runs:
        for entry in run["entries"]:
            if entry["row"] == row:
                return entry, run
    raise DatasheetError(f"no configuration has the row {row}")


def area_fields(label, rows):
    if len(rows) < 3 or [row[2] for row in rows[-2:]] != ["sum", "standard cells"]:
        raise DatasheetError(f"{AREA_TABLE}: not the blocks, their sum and the latch array")
    drawn = [row[0] for row in rows if row[2] == "drawn"]
    estimated = [row[0] for row in rows[:-2] if row[2] != "drawn"]
    basis = []
    if drawn:
        basis.append(f"The drawn blocks ({', '.join(drawn)}) take the bounding box of their GDS "
                     "as drawn, times their instances.")
    if estimated:
        basis.append(f"The blocks not drawn yet ({', '.join(estimated)}) take the device area of "
                     "their schematic, through the hierarchy as the macro instantiates it.")
    cells = [[block, f"{count:.0f}", kind, f"{each:,.1f}", f"{total:,.1f}", contents]
             for block, count, kind, each, total, contents in rows]
    return {"area_run": label, "area_basis": " ".join(basis), "macro_area": f"{rows[-2][4]:,.0f}",
            "area_table": table(["Block", "Instances", "Basis", "Each, um2", "Area, um2",
                                 "Contains"], cells),
            "latch_count": f"{rows[-1][1]:.0f}", "latch_cell": rows[-1][0],
            "latch_area": f"{rows[-1][4]:,.0f}"}


def pending_section(pending):
    if not pending:
        return ("The pending list is empty: every row of every configuration is met, and every "
                "part of the project is built.")
    return ("The items below are on the pending list, each with its reason. Keys of the form "
            "NAME:spec:ROW are rows of a configuration that are missed or not measured yet, and "
            "the others are parts of the project that are not built yet.\n\n"
            + table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending]))


# ============================================================================
# Entry point
# ============================================================================

def build(root, crossing_names):
    runs, pending = collect_runs(root)
    crossings = collect_crossings(root, crossing_names, runs)
    split = read_split(root)
    fields = {"pending": pending_section(pending)}
    for plot in list(PLOTS.values()) + LAYOUT_PNGS:
        if not os.path.isfile(os.path.join(root, plot)):
            raise DatasheetError(f"{plot}: no such file, run make datasheet")

    # description and ports
    access, _ = entry_by_row(runs, "access_time")
    if access["status"] == "pending":
        fields["access"] = "The access time row is pending in the sign-off run below."
    else:
        fields["access"] = (f"In the sign-off run below, the slowest access is {access['figure']} "
                            f"at {access['worst']}, and the row is {access['status']}.")
    path = os.path.join(root, README)
    found = re.search(r"^## 2\. Ports and timing\n(.*?)(?=^## )", read_text(path), re.S | re.M)
    if not found or "| CLK |" not in found.group(1):
        raise DatasheetError(f"{path}: no section 2, Ports and timing, with the port table")
    fields["ports"] = found.group(1).strip()

    # retention voltage, from the hold SNM row
    held = [row["at"]["vdd"] for run in runs for row in run["configuration"]["rows"]
            if row["name"] == "hold_snm"]
    fields["retention"] = ""
    if held:
        fields["retention"] = (f" With CLK low and CSB high the supply may fall to the retention "
                               f"voltage, {held[0]:.2f} V, and return with the data kept (section 2.1).")

    # runs and rows
    fields["runs_table"] = table(
        ["Configuration", "File", "signoff", "Commit", "Verdict"],
        [[run["configuration"]["name"], run["configuration"]["path"], run["report"]["version"],
          run["commit"], run["report"]["verdict"]] for run in runs])
    fields["rows_table"] = table(
        ["Row", "Figure", "Limit", "Worst at", "Status", "Source", "Run"],
        [[entry["row"], entry["figure"], entry["limit"], entry["worst"], entry["status"],
          entry["source"], run_label(run)] for run in runs for entry in run["entries"]])
    snm, run = entry_by_row(runs, "read_snm")
    fields.update(snm_run=run_label(run), snm_worst=snm["worst"])

    # offset by corner
    path = os.path.join(root, OFFSET_TABLE)
    label, rows = read_table(path, ["corner", "vdd", "samples", "mean_mv", "sigma_mv"],
                             ", run tools/plot_datasheet.py first")
    fields["offset_run"] = label
    fields["offset_table"] = table(
        ["Corner", "Supply, V", "Samples", "Mean, mV", "Sigma, mV"],
        [[corner, f"{vdd:.2f}", f"{samples:.0f}", f"{mean:+.2f}", f"{sigma:.2f}"]
         for corner, vdd, samples, mean, sigma in number_cells(path, rows, {1, 2, 3, 4})])

    # read energy split
    total = split["total"]
    rows = sorted(split["blocks"].items(), key=lambda item: -item[1])
    rows += [("sum of the blocks", sum(split["blocks"].values())), ("whole supply", total)]
    fields["energy_table"] = table(["Block", "Energy, pJ", "Share, %"],
                                   [[block, f"{value:.3f}", f"{100 * value / total:.1f}"]
                                    for block, value in rows])
    fields.update(split_command=SPLIT_COMMAND, split_commit=split["commit"],
                  read_energy=entry_by_row(runs, "read_energy")[0]["figure"])

    # layout and area
    for block in DRAWN:
        fields[f"{block}_area"] = ""
        for run in runs:
            value = run["report"]["figures"].get(f"{block}.area_um2")
            if value is not None:
                fields[f"{block}_area"] = f" Its area is {value:g} um2 in run {run_label(run)}."
    path = os.path.join(root, AREA_TABLE)
    label, rows = read_table(path, ["block", "instances", "basis", "each_um2", "total_um2",
                                    "contains"], ", run tools/area.py first")
    fields.update(area_fields(label, number_cells(path, rows, {1, 3, 4})))

    # crossings
    rows = []
    for crossing in crossings:
        figures = sorted({f"{row['figure']} at {row['where']}" for row in crossing["rows"]})
        verdicts = ", ".join(f"{row['row']} {row['verdict']}" for row in crossing["rows"])
        rows.append([f"{crossing['bench']} {crossing['arguments']}", "; ".join(figures), verdicts,
                     source_of(crossing["bench"])[0]])
    fields["crossings_table"] = table(["Command", "Figure", "Verdict", "Source"], rows)

    # the template's first line is its own banner
    template = read_text(TEMPLATE).split("\n", 1)[1]
    return template.format_map(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generates the datasheet from the last signoff run")
    parser.add_argument("--root", default=ROOT, help="project root")
    parser.add_argument("--out", default=DATASHEET, help="datasheet, relative to the root")
    parser.add_argument("--crossings", nargs="+", required=True, help="crossings, by name")
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.root, arguments.crossings)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out = os.path.join(arguments.root, arguments.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"{arguments.out}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
