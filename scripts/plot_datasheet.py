#!/usr/bin/env python3
"""Plots of the datasheet from a signoff run's spec folder, and the reruns that write out waveforms and block power."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_BLOCKS = (("control", "control"), ("decoder", "decoder"), ("columns", "precharge, write drivers, sense amplifiers"),
                ("output", "output latches"), ("array", "array"), ("isolation", "output isolation"))
CORNERS = ("tt", "ss", "ff", "sf", "fs")
WAKE_SIGNALS = ("v(pd)", "v(hdr_n0)", "v(hdr_n1)", "v(xmacro.vddp)", "v(iso)", "v(ready)", "v(q0)")


class PlotError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log, by name."""
    return {name.lower(): float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\b", text)}


def corner_label(folder):
    """'ss_temp_105' as ('ss, 105 C', None), 'ff_vdd_1.08_sample_9' as ('ff, 1.08 V', 9)."""
    match = re.fullmatch(r"(\w\w)((?:_(?:temp|vdd)_[-\d.]+)*)(?:_sample_(\d+))?", folder)
    if not match:
        raise PlotError(f"run folder {folder!r} names no corner")
    parts = [match.group(1)]
    for key, value in re.findall(r"_(temp|vdd)_([-\d.]+)", match.group(2)):
        parts.append(f"{value} C" if key == "temp" else f"{value} V")
    return ", ".join(parts), int(match.group(3)) if match.group(3) else None


def read_bench_figure(spec, bench, log_name, figure):
    """{corner label: figure} over a bench's run folders."""
    folders = sorted(path for path in (Path(spec) / bench).glob("*") if path.is_dir())
    if not folders:
        raise PlotError(f"no {bench} runs in {spec}")
    found = {}
    for folder in folders:
        log = folder / log_name
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        values = figures(log.read_text())
        if figure not in values:
            raise PlotError(f"{log} prints no {figure}")
        found[corner_label(folder.name)[0]] = values[figure]
    return found


def read_access(spec):
    return read_bench_figure(spec, "access", "run.log", "access_ns")


def read_offsets(spec):
    """{corner: [(sample, before, after)]} from each offset run's log, samples in order. The offset before trim is
    measured at tt only, so before is None at the other corners."""
    folders = sorted(path for path in (Path(spec) / "offset").glob("*_sample_*") if path.is_dir())
    if not folders:
        raise PlotError(f"no offset runs in {spec}")
    found = {}
    for folder in folders:
        corner, sample = corner_label(folder.name)
        log = folder / "command.log"
        values = figures(log.read_text()) if log.is_file() else {}
        if "offset_after_mv" not in values or (corner == "tt" and "offset_before_mv" not in values):
            raise PlotError(f"{log} prints no offset {'before and ' if corner == 'tt' else ''}after trim")
        found.setdefault(corner, []).append((sample, values.get("offset_before_mv"), values["offset_after_mv"]))
    return {corner: sorted(rows) for corner, rows in found.items()}


def read_power(log):
    """{block: uW} from the power rerun's log."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    values = figures(log.read_text())
    missing = [name for name, _ in POWER_BLOCKS if f"power_{name}_uw" not in values]
    if missing or "power_uw" not in values:
        raise PlotError(f"{log} prints no power for {', '.join(missing) or 'the macro'}")
    return {label: values[f"power_{name}_uw"] for name, label in POWER_BLOCKS}, values["power_uw"]


def read_raw(path):
    """Vectors of the last real plot of an ASCII ngspice raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    plots = re.split(r"(?m)^Title:", path.read_text())[1:]
    if not plots:
        raise PlotError(f"{path} is not an ASCII raw file")
    header, _, values = plots[-1].partition("\nValues:\n")
    counts = dict(re.findall(r"(?m)^No\. (Variables|Points):\s*(\d+)", header))
    if "complex" in header or len(counts) != 2 or not values:
        raise PlotError(f"{path}: no real plot with its counts and values")
    variables, points = int(counts["Variables"]), int(counts["Points"])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.partition("Variables:")[2])
    tokens = values.split()
    if len(names) != variables or len(tokens) != points * (variables + 1):
        raise PlotError(f"{path}: {len(names)} names and {len(tokens)} numbers for {variables} vectors of {points}")
    try:
        numbers = [float(token) for token in tokens]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    for point in range(points):
        if numbers[point * (variables + 1)] != point:
            raise PlotError(f"{path}: point {point} is out of order")
    return {name.lower(): numbers[index + 1::variables + 1] for index, name in enumerate(names)}


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set filetype=ascii"]
    lines += [f"osdi '{kit / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def rerun(run_folder, work, edit, raw=None):
    """Copies a run folder, edits its deck and runs ngspice on it there; returns the log."""
    run_folder, work = Path(run_folder), Path(work)
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(run_folder, work)
    (work / "rerun_of").write_text(f"{run_folder.resolve()}\n")
    (work / "run.sp").write_text(edit(deck.read_text()))
    spiceinit(work)
    command = ["ngspice", "-b"] + (["-r", raw] if raw else []) + ["run.sp"]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()), HOME=str(work.resolve()))
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^error|failed!|no such vector", log):
        raise PlotError(f"ngspice failed in {work}; see run.log")
    return log


def copied_from(work):
    """The spec folder of the run that a rerun copied, as the rerun recorded it."""
    record = Path(work) / "rerun_of"
    if not record.is_file():
        raise PlotError(f"{work} does not say which run it copied")
    return Path(record.read_text().strip()).parents[1]


def with_wake_saves(deck):
    saves = ".save " + " ".join(signal for signal in WAKE_SIGNALS if signal != "v(q0)") + "\n"
    return re.sub(r"(?im)^\.end\s*$", saves + ".end", deck, count=1)


def with_power_ammeters(deck):
    """Splits the macro's supplies by block with 0 V ammeters inside cadet_macro, and adds the block measures."""
    start = deck.find(".subckt cadet_macro ")
    end = deck.find(".ends cadet_macro", start)
    if start < 0 or end < 0:
        raise PlotError("the deck holds no cadet_macro subcircuit")
    renames = {"xcontrol": {"VDDP": "VDDP_CONTROL"}, "xdecoder": {"VDDP": "VDDP_DECODER"},
               "xcol": {"VDD": "VDD_ARRAY", "VDDP": "VDDP_COLUMNS"},
               "xout": {"VDD": "VDD_ISOLATION", "VDDP": "VDDP_OUTPUT"}}
    lines = []
    for line in deck[start:end].splitlines():
        words = line.split()
        prefix = next((key for key in renames if words and re.fullmatch(rf"{key}\d*", words[0])), None)
        if prefix:
            line = " ".join([words[0]] + [renames[prefix].get(word, word) for word in words[1:-1]] + [words[-1]])
        lines.append(line)
    ammeters = ["vpower_control VDDP VDDP_CONTROL 0", "vpower_decoder VDDP VDDP_DECODER 0",
                "vpower_columns VDDP VDDP_COLUMNS 0", "vpower_output VDDP VDDP_OUTPUT 0",
                "vpower_array VDD VDD_ARRAY 0", "vpower_isolation VDD VDD_ISOLATION 0"]
    measures = f".include {ROOT / 'benches' / 'meas' / 'datasheet_power.inc'}\n"
    body = deck[:start] + "\n".join(lines + ammeters) + "\n" + deck[end:]
    return re.sub(r"(?im)^\.end\s*$", measures + ".end", body, count=1)


def figure_axes(width=7.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9})
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    return plt, figure, axes


def save(plt, figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": "scripts/plot_datasheet.py", "Source": run})
    plt.close(figure)
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def corner_order(label):
    process = label.split(",")[0]
    return (CORNERS.index(process) if process in CORNERS else len(CORNERS), label)


def plot_access(spec, out, run):
    access = read_access(spec)
    plt, figure, axes = figure_axes(height=2.8)
    labels = sorted(access, key=corner_order)
    bars = axes.bar(labels, [access[label] for label in labels], color="0.55")
    axes.bar_label(bars, fmt="%.2f", fontsize=8)
    axes.axhline(3.0, color="firebrick", linewidth=1)
    axes.text(len(labels) - 0.5, 3.02, "limit at ss, 1.08 V", ha="right", va="bottom", fontsize=8, color="firebrick")
    axes.set_ylabel("read access (ns)")
    axes.set_ylim(0, 3.4)
    save(plt, figure, out / "access_time.png", run)


def plot_offsets(spec, out, run):
    offsets = read_offsets(spec)
    if "tt" not in offsets:
        raise PlotError(f"no offset runs at tt in {spec}")
    plt, figure, axes = figure_axes(height=3.2)

    # the offset command measures the untrimmed offset at tt only and holds the tt code at the other corners
    before = [row[1] for row in offsets["tt"]]
    axes.scatter([0] * len(before), before, s=12, color="0.6", label="before trim")
    corners = sorted(offsets, key=corner_order)
    for index, corner in enumerate(corners, start=1):
        after = [row[2] for row in offsets[corner]]
        axes.scatter([index] * len(after), after, s=12, color="navy", label="after trim" if index == 1 else None)
    for level in (-12, 12):
        axes.axhline(level, color="firebrick", linewidth=1)
    for level in (-6, 6):
        axes.axhline(level, color="firebrick", linewidth=0.8, linestyle=":")
    labels = [f"tt, before\n({len(before)} samples)"]
    labels += [f"{corner}, after\n({len(offsets[corner])} samples)" for corner in corners]
    axes.set_xticks(range(len(labels)), labels)
    axes.set_ylabel("offset (mV)")
    axes.legend(loc="upper right", fontsize=8)
    save(plt, figure, out / "offset_trim.png", run)


def plot_power(log, out, run):
    blocks, total = read_power(log)
    plt, figure, axes = figure_axes(height=2.8)
    labels = list(blocks)[::-1]
    bars = axes.barh(labels, [blocks[label] for label in labels], color="0.55")
    axes.bar_label(bars, fmt="%.1f", fontsize=8, padding=2)
    axes.set_xlabel(f"average power at tt, 100 MHz (uW)\nblocks {sum(blocks.values()):.1f} uW in all,"
                    f" macro supply {total:.1f} uW")
    axes.set_xlim(0, max(blocks.values()) * 1.2)
    save(plt, figure, out / "power_split.png", f"{run}, its access tt deck rerun with block ammeters")


def plot_wake(raw, out, run, start_ns=225.0):
    vectors = read_raw(raw)
    missing = [signal for signal in ("time",) + WAKE_SIGNALS if signal not in vectors]
    if missing:
        raise PlotError(f"{raw} holds no {', '.join(missing)}")
    time = [value * 1e9 for value in vectors["time"]]
    first = next(index for index, value in enumerate(time) if value >= start_ns)
    top = max(vectors["v(pd)"]) or 1.0
    plt, figure, axes = figure_axes(height=3.6)
    for offset, signal in enumerate(WAKE_SIGNALS[::-1]):
        trace = vectors[signal][first:]
        axes.plot(time[first:], [offset * 1.4 + value / top for value in trace], linewidth=1, color="navy")
        axes.text(time[first] - 0.5, offset * 1.4 + 0.3, signal[2:-1].upper().replace("XMACRO.", ""), ha="right",
                  fontsize=8)
    axes.set_yticks([])
    axes.set_xlabel("time (ns)")
    axes.set_xlim(time[first], time[-1])
    axes.spines[["left", "top", "right"]].set_visible(False)
    save(plt, figure, out / "wake_waveform.png", run)


def power_figures(log):
    return [(name, value) for name, value in figures(log).items() if name.startswith("power_")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    plot = commands.add_parser("plot", help="write the PNG plots into doc/")
    plot.add_argument("spec", nargs="?", default="build/signoff/cadet/spec")
    plot.add_argument("--wake", help="the wake rerun's raw file")
    plot.add_argument("--power", help="the power rerun's log")
    plot.add_argument("--run", help="name of the run, printed on every plot (default: its commit and date)")
    plot.add_argument("--wake-run", help="name of the wake run (default: the commit and date of the folder that"
                                         " the rerun copied)")
    plot.add_argument("--out", default="doc")
    wake = commands.add_parser("rerun-wake", help="rerun a wake run folder with the sequencer's outputs written out")
    wake.add_argument("folder")
    wake.add_argument("--work", default="build/datasheet/wake")
    power = commands.add_parser("rerun-power", help="rerun an access run folder with an ammeter in each block's supply")
    power.add_argument("folder")
    power.add_argument("--work", default="build/datasheet/power")
    args = parser.parse_args(argv)

    try:
        if args.command == "rerun-wake":
            rerun(args.folder, args.work, with_wake_saves, raw="wake.raw")
        elif args.command == "rerun-power":
            print("\n".join(f"{name} = {value:.4g}" for name, value in
                            power_figures(rerun(args.folder, args.work, with_power_ammeters))))
        else:
            from datasheet_table import run_name
            run = args.run or run_name(args.spec)
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            plot_access(args.spec, out, run)
            plot_offsets(args.spec, out, run)
            if args.power:
                plot_power(args.power, out, run)
            if args.wake:
                wake_run = args.wake_run or run_name(copied_from(Path(args.wake).parent), "signoff sim")
                plot_wake(args.wake, out, f"{wake_run}, its wake tt deck rerun with outputs saved")
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
