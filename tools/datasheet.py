#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py  Generates doc/datasheet.md from the last signoff run
# ----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SIGNOFF = "build/signoff"
CROSSINGS = "build/crossings"
SPLIT = "build/datasheet/split_read"
OFFSET_TABLE = "build/datasheet/offset_by_corner.csv"
PENDING = "signoff/pending"
README = "README.md"
DATASHEET = "doc/datasheet.md"
SLICE_PNG = "doc/sram_column.png"

# Plots made by tools/plot_datasheet.py, in doc/ beside the datasheet
PLOTS = {
    "access": "doc/datasheet_access.png",
    "butterfly": "doc/datasheet_butterfly.png",
    "offset": "doc/datasheet_offset.png",
    "energy": "doc/datasheet_energy.png",
}

SPLIT_COMMAND = "signoff sim signoff/sram.toml split_read --corner tt --schematic"
SPLIT_CORNER = "tt"
SPLIT_BLOCKS = ["latches", "control", "replica", "row_decoder", "col_decoder",
                "array", "sense", "precharge", "dout"]

# ============================================================================
# Sources of the figures
# ============================================================================

# Keyed by bench, or by bench.figure where one figure of a bench differs.
# The words start with the tag (model, schematic or extracted). Benches
# without corners are logic and layout runs that no analog corner bears on.
SOURCES = {
    # key                     tag          words                                  corners
    "pattern":                ("schematic", "schematic with extracted slice",       True),
    "pattern_short":          ("schematic", "schematic with extracted slice",       True),
    "access":                 ("schematic", "schematic with extracted slice",       True),
    "offset":                 ("schematic", "schematic with extracted slice",       True),
    "leakage":                ("schematic", "schematic with extracted slice",       True),
    "write_hold":             ("schematic", "schematic with extracted slice",       True),
    "snm":                    ("schematic", "schematic of the cell",                True),
    "write":                  ("schematic", "schematic of the cell",                True),
    "array_read":             ("extracted", "extracted array",                      True),
    "model":                  ("model",     "model",                                True),
    "model.access_error_pct": ("model",     "model against transistors",            True),
    "model.bl_diff_error_pct": ("model",    "model against transistors",            True),
    "bist":                   ("model",     "model under the March C- engine",      False),
    "flow":                   ("extracted", "extracted from the engine's routed layout", False),
}

STATISTICS = {
    "3sigma": "mean - 3 sigma",
    "sigma": "sigma",
    "mean": "mean",
    "sigma/mean": "sigma / mean",
}


class DatasheetError(Exception):
    pass


def source_of(figure):
    """(tag, words, has_corners) of a row's figure, by bench.figure or bench."""
    if "." not in figure:
        raise DatasheetError(f"figure {figure} is not BENCH.NAME")
    bench = figure.split(".", 1)[0]
    for key in (figure, bench):
        if key in SOURCES:
            return SOURCES[key]
    raise DatasheetError(f"figure {figure}: bench {bench} has no source in the datasheet's table")


# ============================================================================
# Configurations
# ============================================================================

def load_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: unreadable TOML ({error})") from None


def load_configuration(path, root=ROOT):
    """Name, corners and rows of one configuration with the files it includes."""
    corners, rows, seen = {}, [], set()

    def add(file_path):
        real = os.path.realpath(file_path)
        if real in seen:
            raise DatasheetError(f"{file_path}: included twice")
        seen.add(real)
        data = load_toml(file_path)
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            add(os.path.join(root, include))
        for corner in data.get("corner", []):
            if "name" not in corner or "vdd" not in corner or "temp" not in corner:
                raise DatasheetError(f"{file_path}: a corner lacks its name, vdd or temp")
            corners[corner["name"]] = corner
        for row in data.get("spec", []):
            for key in ("name", "figure"):
                if key not in row:
                    raise DatasheetError(f"{file_path}: a row has no {key}")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{file_path}: row {row['name']} has no limit")
            rows.append(row)
        return data

    data = add(path)
    name = data.get("name") or os.path.splitext(os.path.basename(path))[0]
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    return {"name": name, "path": os.path.relpath(path, root), "corners": corners, "rows": rows}


def configuration_paths(root):
    paths = sorted(path for path in glob.glob(os.path.join(root, "signoff", "*.toml"))
                   if not path.endswith(".limits.toml"))
    if not paths:
        raise DatasheetError(f"{root}/signoff: no configurations")
    return paths


# ============================================================================
# Reports
# ============================================================================

def read_report(root, name):
    path = os.path.join(root, SIGNOFF, name, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, run make signoff first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report["name"] != name:
        raise DatasheetError(f"{path}: report of {report['name']}, not {name}")
    if report.get("not_run") or report["verdict"] == "PARTIAL":
        raise DatasheetError(f"{path}: a partial run, with {', '.join(report.get('not_run', []))} "
                             "not run")
    return report


def read_commit(root, name):
    path = os.path.join(root, SIGNOFF, f"{name}.commit")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, so the run's commit is unknown")
    with open(path) as handle:
        text = handle.read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", text):
        raise DatasheetError(f"{path}: '{text}' is not a commit")
    return text


def read_values(root, name):
    """{row: [(where, value)]} from the values that signoff leaves for datasheets."""
    path = os.path.join(root, SIGNOFF, name, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: header is not row,where,value")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: unreadable value '{fields[2]}'") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: value {fields[2]}")
        values.setdefault(fields[0], []).append((fields[1], value))
    return values


def spec_check(report, path):
    check = report["checks"].get("spec")
    if not isinstance(check, dict) or "items" not in check:
        raise DatasheetError(f"{path}: no spec check")
    return check


# ============================================================================
# Points and the worst one
# ============================================================================

def parse_where(where, corners):
    """(corner, {parameter: value}) of a point such as 'ss temp=-40 vdd=1.5, sigma of 30 samples'."""
    words = where.split(",", 1)[0].split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"point '{where}': unknown corner")
    parameters = {}
    for word in words[1:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise DatasheetError(f"point '{where}': unreadable '{word}'")
        try:
            parameters[key] = float(text)
        except ValueError:
            raise DatasheetError(f"point '{where}': unreadable '{word}'") from None
    return words[0], parameters


def parse_folder(folder, corners):
    """(corner, {parameter: value}, sample) of a run folder such as 'sf_temp_85_vdd_1.5_sample_3'."""
    matches = [name for name in corners if folder == name or folder.startswith(name + "_")]
    if not matches:
        raise DatasheetError(f"run folder {folder}: unknown corner")
    corner = max(matches, key=len)
    words = folder[len(corner):].split("_")[1:]
    if len(words) % 2:
        raise DatasheetError(f"run folder {folder}: unpaired '{words[-1]}'")
    parameters, sample = {}, None
    for key, text in zip(words[::2], words[1::2]):
        try:
            if key == "sample":
                sample = int(text)
            else:
                parameters[key] = float(text)
        except ValueError:
            raise DatasheetError(f"run folder {folder}: unreadable {key} '{text}'") from None
    return corner, parameters, sample


def full_point(corner, parameters, corners):
    """Supply and temperature of a point, taking the corner's own where the point has none."""
    vdd = parameters.get("vdd", corners[corner]["vdd"])
    temp = parameters.get("temp", corners[corner]["temp"])
    others = {key: value for key, value in parameters.items() if key not in ("vdd", "temp")}
    return corner, float(vdd), float(temp), others


def point_text(corner, parameters, corners):
    corner, vdd, temp, others = full_point(corner, parameters, corners)
    text = f"{corner}, {vdd:.2f} V, {temp:g} C"
    for key, value in sorted(others.items()):
        text += f", {key} = {value:g}"
    return text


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


# ============================================================================
# Pending list
# ============================================================================

def read_pending(path):
    """[(key, reason)] in the order of the file."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    entries = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split(None, 1)
            if len(fields) < 2:
                raise DatasheetError(f"{path}: line {number}: '{line}' has no reason")
            entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(entries, configuration, row):
    """The reason a row of a configuration is pending, or None."""
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if not fnmatch.fnmatchcase(configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


# ============================================================================
# Rows
# ============================================================================

def number_text(value):
    if value == 0:
        return "0"
    return f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{number_text(row['min'])} to {number_text(row['max'])} {unit}".strip()
    if "min" in row:
        return f"at least {number_text(row['min'])} {unit}".strip()
    return f"at most {number_text(row['max'])} {unit}".strip()


def stretch_verdicts(check):
    """{row: 'met' or 'missed'} from the notes that signoff writes for stretch rows."""
    verdicts = {}
    for note in check.get("notes", []):
        found = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if found:
            verdicts[found.group(1)] = found.group(2)
    return verdicts


def row_entry(configuration, row, report, values, pending, path):
    """One line of the characteristics table, or an error for a row without a figure."""
    name = configuration["name"]
    tag, words, has_corners = source_of(row["figure"])
    check = spec_check(report, path)
    items = {item["name"]: item for item in check["items"]}
    figure = report["figures"].get(f"spec.{row['name']}")
    reason = pending_reason(pending, name, row["name"])
    entry = {"configuration": name, "row": row["name"], "about": row.get("about", ""),
             "limit": limit_text(row), "tag": tag, "source": words, "stretch": row.get("stretch", False),
             "pending": reason}

    if figure is None:
        if reason is None:
            raise DatasheetError(f"{path}: row {row['name']} has no figure and is not pending")
        entry.update(figure="not measured", worst="", status="pending")
        return entry
    if not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise DatasheetError(f"{path}: row {row['name']}: figure {figure!r}")

    # Worst point, which must be the report's figure
    points = values.get(row["name"])
    if not points:
        raise DatasheetError(f"{path}: row {row['name']} has a figure but no values")
    worst = points_at(points, figure, row["name"])
    if not has_corners:
        where = "no analog corner"
    elif len(worst) == len(points) and len(points) > 1:
        where = f"equal at all {len(points)} points"
    else:
        where = point_text(*parse_where(worst[0][0], configuration["corners"]),
                           configuration["corners"])
        if len(worst) > 1:
            where += f" and {len(worst) - 1} more"
    if has_corners:
        for point, _ in points:
            parse_where(point, configuration["corners"])

    # Verdict as signoff gave it
    if row.get("stretch"):
        verdict = stretch_verdicts(check).get(row["name"])
        if verdict is None:
            raise DatasheetError(f"{path}: stretch row {row['name']} has no verdict")
    else:
        item = items.get(row["name"])
        if item is None or item.get("status") not in ("pass", "fail"):
            raise DatasheetError(f"{path}: row {row['name']} has no verdict")
        verdict = "met" if item["status"] == "pass" else "missed"
    status = verdict
    if row.get("stretch"):
        status += ", stretch"
    if verdict == "missed" and reason is not None:
        status += ", pending"

    text = f"{number_text(figure)} {row.get('unit', '')}".strip()
    if "statistic" in row:
        statistic = STATISTICS.get(row["statistic"])
        if statistic is None:
            raise DatasheetError(f"{path}: row {row['name']}: unknown statistic {row['statistic']}")
        if "samples" not in row:
            raise DatasheetError(f"{path}: row {row['name']}: a statistic without samples")
        text += f", {statistic} of {row['samples']} samples"
    entry.update(figure=text, value=figure, worst=where, status=status, points=len(points))
    return entry


def collect_runs(root):
    """Each configuration with its report, commit and row entries."""
    pending = read_pending(os.path.join(root, PENDING))
    runs = []
    for path in configuration_paths(root):
        configuration = load_configuration(path, root)
        name = configuration["name"]
        report_path = os.path.join(SIGNOFF, name, "report.json")
        report = read_report(root, name)
        commit = read_commit(root, name)
        spec_check(report, report_path)
        row_names = {row["name"] for row in configuration["rows"]}
        measured = any(f"spec.{row}" in report["figures"] for row in row_names)
        values = read_values(root, name) if measured else {}
        entries = [row_entry(configuration, row, report, values, pending, report_path)
                   for row in configuration["rows"]]
        runs.append({"configuration": configuration, "report": report, "commit": commit,
                     "entries": entries})
    return runs, pending


# ============================================================================
# Crossings
# ============================================================================

CROSSING_HEAD = re.compile(r"^== (\S+) sim (\S+) (\S+)(.*?) -j \d+ --out (\S+) \(exit (-?\d+)\)$")
CROSSING_ROW = re.compile(r"^row (\w+), (met|missed)[^:]*: (\S+) (\S+) \((?:at most|at least)[^)]*\) at (.+)$")


def read_crossing(path):
    """Command, exit status and judged rows of one crossing's .figures file."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, run make crossings")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty file")
    head = CROSSING_HEAD.match(lines[0])
    if not head:
        raise DatasheetError(f"{path}: first line is not the crossing's command")
    rows = []
    for line in lines[1:]:
        if not line.startswith("row "):
            continue
        found = CROSSING_ROW.match(line)
        if not found:
            raise DatasheetError(f"{path}: unreadable row line '{line}'")
        name, verdict, value, unit, where = found.groups()
        try:
            float(value)
        except ValueError:
            raise DatasheetError(f"{path}: unreadable figure in '{line}'") from None
        point, _, statistic = where.split("; ")[0].partition(", ")
        figure = f"{number_text(float(value))} {unit}"
        if statistic:
            kind, _, samples = statistic.partition(" ")
            if kind not in STATISTICS:
                raise DatasheetError(f"{path}: unknown statistic in '{line}'")
            figure += f", {STATISTICS[kind]} {samples}"
        rows.append({"row": name, "verdict": verdict, "figure": figure, "where": point})
    if not rows:
        raise DatasheetError(f"{path}: no row lines")
    status = int(head.group(6))
    if status != 0 and all(row["verdict"] == "met" for row in rows):
        raise DatasheetError(f"{path}: exit {status} with every row met, so the run failed")
    return {"name": os.path.basename(path)[:-len(".figures")], "configuration": head.group(2),
            "bench": head.group(3), "arguments": head.group(4).strip(), "exit": status,
            "rows": rows}


def collect_crossings(root, names=None):
    folder = os.path.join(root, CROSSINGS)
    if names is None:
        paths = sorted(glob.glob(os.path.join(folder, "*.figures")))
        if not paths:
            raise DatasheetError(f"{folder}: no crossings, run make crossings")
    else:
        if not names:
            raise DatasheetError("no crossings named")
        paths = [os.path.join(folder, f"{name}.figures") for name in names]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise DatasheetError(f"{len(missing)} crossings missing, run make crossings: "
                             + ", ".join(os.path.relpath(path, root) for path in missing))
    crossings, configurations = [], {}
    for path in paths:
        crossing = read_crossing(path)
        file = crossing["configuration"]
        if file not in configurations:
            configurations[file] = load_configuration(os.path.join(root, file), root)
        corners = configurations[file]["corners"]
        for row in crossing["rows"]:
            row["where"] = point_text(*parse_where(row["where"], corners), corners)
        crossings.append(crossing)
    return crossings


# ============================================================================
# Read energy split
# ============================================================================

SPLIT_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_split(root):
    """{figure: pJ} that the split_read deck printed, with its commit."""
    folder = os.path.join(root, SPLIT)
    runs = glob.glob(os.path.join(folder, "spec", "split_read", "*", "run.log"))
    if len(runs) != 1:
        raise DatasheetError(f"{folder}: {len(runs)} split_read runs, not 1; run make datasheet")
    figures = {}
    with open(runs[0], errors="replace") as handle:
        for line in handle:
            found = SPLIT_LINE.match(line.strip())
            if found and (found.group(1) == "read_energy_pj" or found.group(1).startswith("energy_")):
                try:
                    figures[found.group(1)] = float(found.group(2))
                except ValueError:
                    raise DatasheetError(f"{runs[0]}: unreadable '{line.strip()}'") from None
    wanted = ["read_energy_pj"] + [f"energy_{block}_pj" for block in SPLIT_BLOCKS]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise DatasheetError(f"{runs[0]}: no {', '.join(missing)}")
    commit_path = folder + ".commit"
    if not os.path.isfile(commit_path):
        raise DatasheetError(f"{commit_path}: no such file, so the split's commit is unknown")
    with open(commit_path) as handle:
        commit = handle.read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"{commit_path}: '{commit}' is not a commit")
    blocks = {block: figures[f"energy_{block}_pj"] for block in SPLIT_BLOCKS}
    return {"total": figures["read_energy_pj"], "blocks": blocks, "commit": commit}


# ============================================================================
# Document
# ============================================================================

def read_offset_table(root):
    """(run label, [(corner, vdd, samples, mean, sigma)]) written by tools/plot_datasheet.py."""
    path = os.path.join(root, OFFSET_TABLE)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file, run tools/plot_datasheet.py first")
    with open(path, newline="") as handle:
        first = handle.readline().strip()
        lines = list(csv.reader(handle))
    if not first.startswith("# run "):
        raise DatasheetError(f"{path}: first line does not name the run")
    if not lines or lines[0] != ["corner", "vdd", "samples", "mean_mv", "sigma_mv"]:
        raise DatasheetError(f"{path}: header is not corner,vdd,samples,mean_mv,sigma_mv")
    rows = []
    for number, fields in enumerate(lines[1:], start=3):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not 5")
        try:
            rows.append((fields[0], float(fields[1]), int(fields[2]), float(fields[3]),
                         float(fields[4])))
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: unreadable number") from None
    if not rows:
        raise DatasheetError(f"{path}: no corners")
    return first[2:], rows


def offset_section(offsets):
    label, points = offsets
    rows = [[corner, f"{vdd:.2f}", str(samples), f"{mean:+.2f}", f"{sigma:.2f}"]
            for corner, vdd, samples, mean, sigma in points]
    return "\n".join([
        "### 4.4 Sense offset by corner",
        "",
        "The table below gives the mean and sigma of the sense offset over the samples at each "
        f"corner, from {label}, on the schematic with extracted slice. The row "
        "judges the sigma. The mean estimates the offset that the layout and the circuit add to "
        "every sample, within about sigma / sqrt(samples) of it. A sample with a positive offset "
        "reads a 1 only when BL is more than its offset above BLB.",
        "",
        table(["Corner", "Supply, V", "Samples", "Mean, mV", "Sigma, mV"], rows)])


def table(header, rows):
    """A Markdown table with its columns padded to line up."""
    cells = [[str(cell).replace("|", "\\|") for cell in line] for line in [header] + rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def readme_ports(root):
    """Body of the README's section on ports and timing."""
    path = os.path.join(root, README)
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"^## 2\. Ports and timing\n(.*?)(?=^## )", text, re.S | re.M)
    if not found or "| CLK |" not in found.group(1):
        raise DatasheetError(f"{path}: no section 2, Ports and timing, with the port table")
    return found.group(1).strip()


def run_label(run):
    return f"{run['configuration']['name']} at {run['commit']} (signoff {run['report']['version']})"


def entry_by_row(runs, row):
    """The first configuration's entry of a row, with its run."""
    for run in runs:
        for entry in run["entries"]:
            if entry["row"] == row:
                return entry, run
    raise DatasheetError(f"no configuration has the row {row}")


def description(runs):
    entry, run = entry_by_row(runs, "access_time")
    if "value" in entry:
        access = (f"In the sign-off run below, the slowest access is {entry['figure']} "
                  f"at {entry['worst']}, and the row is {entry['status']}.")
    else:
        access = "The access time row is pending in the sign-off run below."
    return (
        "geomargin-sram is a 64-word by 4-bit single-port SRAM hard macro on SKY130, "
        "built from 6T cells in a 16 by 16 array with one read column slice for each output bit. "
        "It is specified to read in 4 ns at 1.50 V at every corner. "
        "A replica bitline fires the sense amplifier once the data lines behind the column mux "
        "have split by a budgeted differential, so a read never waits for a full swing. "
        f"{access} The supply range is 1.50 V to 1.95 V and the temperature range -40 C to 85 C.")


def runs_section(runs, crossings):
    lines = ["Every figure in this datasheet comes from the sign-off runs in the table below, "
             "each `signoff run signoff/NAME.toml` with the commit it was run at. "
             "Only a run that ends SIGNOFF PASS is signed off."]
    rows = [[run["configuration"]["name"], run["configuration"]["path"], run["report"]["version"],
             run["commit"], run["report"]["verdict"]] for run in runs]
    lines += ["", table(["Configuration", "File", "signoff", "Commit", "Verdict"], rows)]
    return "\n".join(lines)


def characteristics_section(runs):
    lines = ["The table below gives every row of both configurations with its figure, the "
             "specification's limit and the point where the figure is worst. The worst point "
             "is the corner with its supply and temperature, and the figure of a mismatch row "
             "is its statistic over the samples at that point. Stretch rows gate nothing. "
             "A row marked pending is missed or not measured yet, and its reason is in section 8."]
    rows = []
    for run in runs:
        for entry in run["entries"]:
            rows.append([entry["row"], entry["figure"], entry["limit"], entry["worst"] or "",
                         entry["status"], entry["source"], run_label(run)])
    lines += ["", table(["Row", "Figure", "Limit", "Worst at", "Status", "Source", "Run"], rows)]
    lines += ["",
              "The source says what was simulated. The macro benches and the slice's offset "
              "bench simulate the drawn read column slice as extracted (capacitance only), with "
              "every other block as its schematic. Read SNM and write margin simulate the "
              "schematic of the cell alone. signoff labels every such figure as met or missed "
              "on the schematic, because only the slice has a layout. Rows of the real-number "
              "model and of the March C- engine, which runs on the model, are tagged model, and "
              "rows of the engine's routed layout are tagged extracted."]
    return "\n".join(lines)


def plots_section(runs):
    snm, run = entry_by_row(runs, "read_snm")
    label = run_label(run)
    lines = [
        "### 4.1 Access time and bitline differential",
        "",
        "The plot below gives the access time at 1.50 V and the bitline differential at sense "
        f"enable over every corner and point of their rows, from run {label}, on the schematic "
        "with extracted slice. The dashed lines are the specification's limits.",
        "",
        f"![Access time and bitline differential]({os.path.basename(PLOTS['access'])})",
        "",
        "### 4.2 Read butterfly",
        "",
        "The butterfly below is that of the sample with the least read SNM at the worst point of "
        f"the read SNM row ({snm.get('worst', '')}), from run {label}, on the schematic of the cell. "
        "The other samples of that point are drawn in grey.",
        "",
        f"![Read butterfly]({os.path.basename(PLOTS['butterfly'])})",
        "",
        "### 4.3 Sense offset against the bitline differential",
        "",
        "The plot below gives each sample's sense offset at each corner at 1.50 V, against the "
        "least bitline differential that the access bench delivers at that corner and 1.50 V, "
        f"both from run {label}, on the schematic with extracted slice.",
        "",
        f"![Sense offset against the bitline differential]({os.path.basename(PLOTS['offset'])})",
    ]
    return "\n".join(lines)


def energy_section(split, runs):
    total = split["total"]
    energy, _ = entry_by_row(runs, "read_energy")
    rows = [[block, f"{value:.3f}", f"{100 * value / total:.1f}"]
            for block, value in sorted(split["blocks"].items(), key=lambda item: -item[1])]
    block_sum = sum(split["blocks"].values())
    rows.append(["sum of the blocks", f"{block_sum:.3f}", f"{100 * block_sum / total:.1f}"])
    rows.append(["whole supply", f"{total:.3f}", "100.0"])
    lines = [
        "The read energy is split by block in a run of its own, "
        f"`{SPLIT_COMMAND}` at commit {split['commit']}, made by `make datasheet`. "
        "It simulates the schematic slice, whose precharge pairs take a supply meter of their "
        "own, at tt, 1.80 V, 27 C, and meters the last read of the bench, one full cycle after "
        "a write. The table and the plot below give each block's share.",
        "",
        table(["Block", "Energy, pJ", "Share, %"], rows),
        "",
        f"![Read energy by block]({os.path.basename(PLOTS['energy'])})",
        "",
        "The read energy row is judged on the extracted slice, which switches more wiring than "
        f"the schematic slice, and gave {energy['figure']} in its sign-off run.",
    ]
    return "\n".join(lines)


def layout_section(runs):
    area = ""
    for run in runs:
        value = run["report"]["figures"].get("sram_column.area_um2")
        if value is not None:
            area = f" Its area is {value:g} um2 in run {run_label(run)}."
    return ("The read column slice, sram_column, is drawn by a Magic Tcl script from the kit's "
            "device generators. The picture below is made by tools/plot_slice.py from the GDS of "
            f"the slice as drawn.{area}\n\n"
            f"![Drawn read column slice]({os.path.basename(SLICE_PNG)})")


def crossings_section(crossings, runs):
    lines = ["The crossings hold each bench at the pairings of supply, temperature and corner "
             "that the specification's ranges allow and its rows do not name. They are run once, "
             "outside CI, by `make crossings`, and gate nothing. Their folders do not record the "
             "commit they were run at. The table below gives each crossing's command "
             "(`signoff sim signoff/sram.toml`, then the bench and its points), its figure and "
             "the verdict against each row that the bench's figure feeds."]
    rows = []
    for crossing in crossings:
        figures = sorted({f"{row['figure']} at {row['where']}" for row in crossing["rows"]})
        verdicts = ", ".join(f"{row['row']} {row['verdict']}" for row in crossing["rows"])
        tag, words, _ = source_of(f"{crossing['bench']}.figure")
        rows.append([f"{crossing['bench']} {crossing['arguments']}", "; ".join(figures), verdicts, words])
    lines += ["", table(["Command", "Figure", "Verdict", "Source"], rows)]
    return "\n".join(lines)


def pending_section(pending):
    if not pending:
        return ("The pending list is empty: every row of both configurations is met, and every "
                "part of the project is built.")
    lines = ["The items below are on the pending list, each with its reason. Keys of the form "
             "NAME:spec:ROW are rows of a configuration that are missed or not measured yet, and "
             "the others are parts of the project that are not built yet."]
    rows = [[f"`{key}`", reason] for key, reason in pending]
    lines += ["", table(["Item", "Reason"], rows)]
    return "\n".join(lines)


def render(runs, pending, crossings, split, ports, offsets):
    sections = [
        ("1. Description", description(runs)),
        ("2. Ports and timing", ports),
        ("3. Sign-off runs", runs_section(runs, crossings)),
        ("4. Characteristics", characteristics_section(runs) + "\n\n" + plots_section(runs)
         + "\n\n" + offset_section(offsets)),
        ("5. Read energy by block", energy_section(split, runs)),
        ("6. Layout", layout_section(runs)),
        ("7. Crossings", crossings_section(crossings, runs)),
        ("8. Pending", pending_section(pending)),
    ]
    lines = ["<!-- datasheet.md  Generated by tools/datasheet.py from the last signoff run. -->",
             "<!-- Do not edit: make datasheet writes it again. -->",
             "",
             "# geomargin-sram datasheet"]
    for title, body in sections:
        lines += ["", f"## {title}", "", body]
    return "\n".join(lines) + "\n"


def check_plots(root):
    for path in list(PLOTS.values()) + [SLICE_PNG]:
        if not os.path.isfile(os.path.join(root, path)):
            raise DatasheetError(f"{path}: no such file, run make datasheet")


def build(root, crossing_names=None):
    runs, pending = collect_runs(root)
    crossings = collect_crossings(root, crossing_names)
    split = read_split(root)
    ports = readme_ports(root)
    offsets = read_offset_table(root)
    check_plots(root)
    return render(runs, pending, crossings, split, ports, offsets)


# ============================================================================
# Entry point
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Generates the datasheet from the last signoff run")
    parser.add_argument("--root", default=ROOT, help="project root")
    parser.add_argument("--out", default=DATASHEET, help="datasheet, relative to the root")
    parser.add_argument("--crossings", nargs="+", help="crossings that must be there, by name")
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
