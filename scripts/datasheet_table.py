#!/usr/bin/env python3
"""Writes the datasheet's table of rows from a signoff run's values.csv, the limits and the open items."""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
    pass


def read_values(path):
    """Rows of values.csv as {row: [(where, value, unit, netlist)]}, in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file at {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise TableError(f"{path}: columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        values = {}
        for number, line in enumerate(reader, start=2):
            if None in line.values() or None in line:
                raise TableError(f"{path}:{number}: wrong number of fields")
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not line["row"] or not line["where"]:
                raise TableError(f"{path}:{number}: empty row or where")
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_specs(config):
    """The [[spec]] rows of a configuration and of every file that it includes, in order."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"no configuration at {config}")
    root = config.parent.parent
    data = tomllib.loads(config.read_text())
    specs = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        specs += read_specs_file(root / name)
    return specs + data.get("spec", []), data.get("name", config.stem)


def read_specs_file(path):
    if not path.is_file():
        raise TableError(f"no limits file at {path}")
    return tomllib.loads(path.read_text()).get("spec", [])


def read_pending(path, name):
    """Open items as {row: reason} for the configuration's spec rows, and the other items as a list."""
    rows, others = {}, []
    path = Path(path)
    if not path.is_file():
        return rows, others
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
        else:
            others.append((key, reason.strip()))
    return rows, others


def worst(spec, values):
    """The value with the least margin to the row's limits, or the greatest magnitude for a row with none."""
    low, high = spec.get("min"), spec.get("max")

    def margin(item):
        value = item[1]
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins) if margins else -abs(value)

    return min(values, key=margin)


def holds(spec, value):
    return (spec.get("min") is None or value >= spec["min"]) and (spec.get("max") is None or value <= spec["max"])


def limit_text(spec, unit):
    low, high = spec.get("min"), spec.get("max")
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        if low == -high:
            return f"within ±{number(high)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return "reported"


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def where_text(where):
    """'ff vdd=1.08 sample 9' as 'ff, 1.08 V, sample 9'."""
    words = where.split()
    if not words or "=" not in where and "sample" not in where:
        return where
    parts, index = [words[0]], 1
    while index < len(words):
        word = words[index]
        if word.startswith("temp="):
            parts.append(f"{word[5:]} C")
        elif word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        elif word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 1
        else:
            parts.append(word)
        index += 1
    return ", ".join(parts)


def extracted_cells(spec_dir, bench):
    """Cells that a bench's runs took from an extraction, read from the first run's cells.spice."""
    runs = sorted((Path(spec_dir) / bench).glob("*/cells.spice"))
    if not runs:
        return []
    return re.findall(r"(?m)^\* (\w+), extracted by", runs[0].read_text())


# command benches that simulate no corner: their source, and where their figure is taken
LOGIC_SOURCES = {
    "sequencer": ("RTL in Icarus", "no corner"),
    "flow": ("routed layout", "slow and fast Liberty"),
}


def source_text(spec, netlist, spec_dir):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench][0]
    if netlist == "configured":
        return "layout"
    cells = extracted_cells(spec_dir, bench)
    if netlist == "schematic" and cells:
        names = [cell.removeprefix("cadet_").replace("sense_amp", "sense amplifier").replace("_", " ") for cell in cells]
        return "schematic, extracted " + " and ".join(names)
    return netlist


def titled(reason, root):
    """Names a document cited by path in an open item by its title instead, as 'Design notes, Power'."""
    def title(match):
        path = root / match.group(1)
        if not path.is_file():
            return match.group(0)
        heading = path.read_text().splitlines()[0].strip()
        return f"{heading}, {match.group(2)}" if match.group(2) else heading
    return re.sub(r"(doc/\w+\.rst)(?: \(([^)]*)\))?", title, reason)


def status_text(spec, values, pending):
    if not values:
        return f"open: {pending}" if pending is not None else "not measured"
    met = all(holds(spec, value) for _, value, _, _ in values)
    limited = spec.get("min") is not None or spec.get("max") is not None
    if spec.get("stretch"):
        status = ("stretch, met" if met else "stretch, missed") if limited else "reported"
    else:
        status = "met" if met else "missed"
    if pending is None:
        return status
    return f"{status}, open: " + re.sub(rf"^{status}:\s*", "", pending)


def table_rows(specs, values, pending, spec_dir, root):
    rows = []
    for spec in specs:
        found = values.get(spec["name"], [])
        pending_reason = pending.get(spec["name"])
        if pending_reason is not None:
            pending_reason = titled(pending_reason, root)
        unit = spec.get("unit", "")
        row = {"name": spec["name"], "about": spec.get("about", spec["name"]), "limit": limit_text(spec, unit),
               "worst": "", "where": "", "source": "", "status": status_text(spec, found, pending_reason)}
        if found:
            where, value, printed_unit, netlist = worst(spec, found)
            printed = printed_unit or unit
            row["worst"] = f"{value:.4g} {printed}".strip()
            if len(found) > 1 and spec.get("min") is None and spec.get("max") is None:
                least = min(item[1] for item in found)
                greatest = max(item[1] for item in found)
                row["worst"] = f"{least:.4g} to {greatest:.4g} {printed}".strip()
            row["where"] = where_text(where)
            if len(found) > 1 and len({item[1] for item in found}) == 1:
                row["where"] = f"all {len(found)} runs"
            row["source"] = source_text(spec, netlist, spec_dir)
            bench = spec["figure"].split(".")[0]
            if bench in LOGIC_SOURCES:
                row["where"] = LOGIC_SOURCES[bench][1]
        rows.append(row)
    return rows


def run_name(spec_dir, what="signoff run"):
    """The run's commit and date, from the checkout that holds it and the time of its folder."""
    root = Path(spec_dir).resolve().parents[3]
    stamp = datetime.datetime.fromtimestamp(Path(spec_dir).stat().st_mtime, datetime.timezone.utc)
    done = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h"], capture_output=True, text=True)
    commit = done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else None
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip() if commit else ""
    head = f"commit {commit}" + (" with local changes" if dirty else "") if commit else f"the run in {root}"
    return f"{what} of {head}, {stamp:%d %B %Y}"


def escape(text):
    return text.replace("*", r"\*").replace("|", r"\|")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
BY_CORNER = (("access", "access_ns", "Access (ns)"), ("access", "split_mv", "Split at SAE (mV)"),
             ("access", "bitline_swing_mv", "Read swing (mV)"), ("access", "power_uw", "Power (uW)"),
             ("wake", "wake_ns", "Wake-up (ns)"), ("wake", "pd_current_ua", "Power-down (uA)"))
MEASUREMENTS = {
    "hold": ("Hold current of one cell with both bitlines at VDD and the wordline low (pA)",
             (("own_footer_pa", "Own, footers"), ("bitlines_footer_pa", "From bitlines, footers"),
              ("hold_footer_pa", "Cell ground, footers"), ("own_plain_pa", "Own, no footers"),
              ("bitlines_plain_pa", "From bitlines, no footers"), ("hold_plain_pa", "Cell ground, no footers"),
              ("own_ratio", "Own, footers over none"))),
    "array_leakage": ("One column in power-down, with VDDP discharged and the wordlines clamped",
                      (("pd_bitline_mv", "Bitlines (mV)"), ("pd_array_na", "Array (nA)"),
                       ("pd_cells_na", "Cells' own (nA)"), ("pd_access_na", "Access devices (nA)"),
                       ("pd_access_share_pct", "Access share (%)"), ("pd_to_periphery_na", "Into periphery (nA)"),
                       ("pd_macro_array_ua", "Eight columns (uA)"))),
    "sense_noise": ("Sense amplifier input-referred noise, an estimate from .noise",
                    (("integration_ps", "Integration (ps)"), ("noise_band_ghz", "Band (GHz)"),
                     ("noise_density_nv", "Density (nV/rtHz)"), ("noise_input_uv", "Input-referred (uV rms)"))),
}


def log_figures(path):
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\b", path.read_text())}


def runs_of(spec_dir, bench, log_name="run.log"):
    """{run folder name: figures} over a bench's runs, tt first."""
    folders = sorted((path for path in (Path(spec_dir) / bench).glob("*") if (path / log_name).is_file()),
                     key=lambda path: (CORNERS.index(path.name[:2]) if path.name[:2] in CORNERS else 9, path.name))
    return {folder.name: log_figures(folder / log_name) for folder in folders}


def corner_name(folder):
    return where_text(folder.replace("_temp_", " temp=").replace("_vdd_", " vdd=").replace("_sample_", " sample "))


def significant(value, digits=4):
    """A figure to four significant digits without an exponent, as 10670 or 0.002850."""
    if value == 0:
        return "0"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):.{max(places, 0)}f}"


def figure_table(title, runs, columns):
    """A list-table of figures by run; a run that lacks a figure fails."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Corner"]
    lines += [f"     - {label}" for _, label in columns]
    for folder, values in runs.items():
        missing = [name for name, _ in columns if name not in values]
        if missing:
            raise TableError(f"run {folder} prints no {', '.join(missing)}")
        lines.append(f"   * - {corner_name(folder)}")
        lines += [f"     - {significant(values[name])}" for name, _ in columns]
    return lines


def corner_tables(spec_dir):
    lines = []
    for bench in ("access", "wake"):
        runs = runs_of(spec_dir, bench)
        if not runs:
            raise TableError(f"no {bench} runs in {spec_dir}")
        columns = [(name, label) for each, name, label in BY_CORNER if each == bench]
        source = source_text({"figure": f"{bench}.any"}, "schematic", spec_dir)
        lines += figure_table(f"{bench.capitalize()} bench by corner ({source})", runs, columns) + [""]
    return lines


def measurement_tables(spec_dir):
    lines = []
    for bench, (title, columns) in MEASUREMENTS.items():
        runs = runs_of(spec_dir, bench)
        if not runs:
            raise TableError(f"no {bench} runs in {spec_dir}")
        lines += figure_table(title, runs, columns) + [""]
    return lines


def render(rows, others, run, config_name, corners, measurements=None, measured_by=None):
    lines = [f".. generated by scripts/datasheet_table.py from the {config_name} run's values.csv, logs, limits and"
             " open items; edit those, not this file", "", ".. rows", "",
             f"Figures of the {run}. Each figure is the worst over the corners and samples of its row.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 12 12 14 14 18", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Where", "     - Source", "     - Status"]
    for row in rows:
        lines += [f"   * - {escape(row['about'])} (``{row['name']}``)", f"     - {escape(row['limit'])}",
                  f"     - {escape(row['worst'])}", f"     - {escape(row['where'])}", f"     - {escape(row['source'])}",
                  f"     - {escape(row['status'])}"]
    if others:
        lines += ["", "Other open items of the run:", ""]
        lines += [f"- ``{key}``: {escape(reason)}" for key, reason in others]
    lines += ["", ".. corners", "", f"Figures of the {run}, from each run's log.", ""] + corners
    if measurements is not None:
        lines += [".. measurements", "", f"Figures of the {measured_by}, schematic.", ""] + measurements
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/cadet/spec", help="a run's spec folder")
    parser.add_argument("--config", help="the run's configuration (default: signoff/NAME.toml of the run's checkout)")
    parser.add_argument("--pending", help="the run's open items (default: signoff/pending of the run's checkout)")
    parser.add_argument("--run", help="name of the run (default: its commit and date)")
    parser.add_argument("--measurements", help="spec folder of a run of benches/datasheet.toml")
    parser.add_argument("--measured-by", help="name of that run (default: its commit and date)")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)

    spec_dir = Path(args.spec)
    root = spec_dir.resolve().parents[3]
    config_name = spec_dir.resolve().parent.name
    try:
        values = read_values(spec_dir / "values.csv")
        specs, name = read_specs(args.config or root / "signoff" / f"{config_name}.toml")
        pending, others = read_pending(args.pending or root / "signoff" / "pending", name)
        rows = table_rows(specs, values, pending, spec_dir, root)
        corners = corner_tables(spec_dir)
        measurements = measurement_tables(args.measurements) if args.measurements else None
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    unknown = sorted(set(values) - {spec["name"] for spec in specs})
    if unknown:
        print(f"datasheet_table: values for rows with no limits entry: {', '.join(unknown)}", file=sys.stderr)
        return 1
    measured_by = args.measured_by or (run_name(args.measurements, "datasheet measurement run")
                                       if args.measurements else None)
    Path(args.out).write_text(render(rows, others, args.run or run_name(spec_dir), name, corners, measurements,
                                     measured_by))
    print(f"wrote {args.out}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
