#!/usr/bin/env python3
"""Charge that each group of the control's devices draws from VDDP, from a rerun of an access run folder."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_datasheet import NUMBER, PlotError, figures, spiceinit  # noqa: E402

# first match wins; the flat names are those of the control before its leaf cells, the x names its instances
GROUPS = (
    ("clock", r"xm[pn](ck|eni|wei|ae\d|wre\d|l[aw]\w+|g[aw]\w*)|xcwg[aw]|x(clock|gate|enable)\w*"),
    ("flip_flops", r"xm[pn](f(acc|we|a\d|d\d)\w+|rs\d|rsi)|x(flop|reset)\w*"),
    ("wlen", r"xm[pn]wlb?\d?|xwlen\w*"),
    ("replica", r"xm[pn](re|rd|rw)|xm(rr|rt\d|rn)|xcrwl|xreplica\w*"),
    ("write_end", r"xm[pn]w\d+|xwrite_end\w*"),
    ("sae_driver", r"xm[pn]s[45]|xsae\w*"),
    ("sense", r"xm[pn](s\d|se|sr)|xsense\w*"),
    ("precharge", r"xm[pn](det|pa\d|pb|pd)|xprecharge\w*"),
    ("write_enable", r"xm[pn](wa\d|wb|wd)|xwrite_enable\w*"),
)
CELL = "cadet_control"
INSTANCE = "xmacro.xcontrol"
WINDOW = ("t_window_start", "t_window_end")


def logical_lines(text):
    """The lines of a netlist with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def group_of(element):
    found = [name for name, pattern in GROUPS if re.fullmatch(pattern, element, re.IGNORECASE)]
    if not found:
        raise PlotError(f"{element} of {CELL} is in no group")
    return found[0]


def node_span(words):
    """Index range of an element's nodes: after its name, up to its model or subcircuit."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return range(1, end - 1)


def split_supplies(netlist):
    """Gives each group of the control its own VDDP behind a 0 V ammeter; returns the netlist and the groups used."""
    lines = logical_lines(netlist)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    end = next((index for index, line in enumerate(lines)
                if start is not None and index > start and re.match(r"\.ends\b", line, re.IGNORECASE)), None)
    if start is None or end is None:
        raise PlotError(f"the netlist holds no {CELL} subcircuit")
    supply = next((word for word in lines[start].split()[2:] if word.upper() == "VDDP"), None)
    if supply is None:
        raise PlotError(f"{CELL} has no VDDP port")

    used = []
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0][0] in "*.":
            body.append(line)
            continue
        span = node_span(words)
        if not any(words[index] == supply for index in span):
            body.append(line)
            continue
        group = group_of(words[0])
        if group not in used:
            used.append(group)
        for index in span:
            if words[index] == supply:
                words[index] = f"{supply}_{group.upper()}"
        body.append(" ".join(words))
    if not used:
        raise PlotError(f"no element of {CELL} is on {supply}")
    ammeters = [f"vgroup_{group} {supply} {supply}_{group.upper()} 0" for group in used]
    return "\n".join(lines[:start + 1] + body + ammeters + lines[end:]) + "\n", used


def measures(groups, instance, window):
    return "".join(f".meas tran control_{group}_current avg i(v.{instance}.vgroup_{group}) "
                   f"from={window[0]} to={window[1]}\n" for group in groups)


def with_measures(deck, groups, instance, window):
    if not re.search(r"(?im)^\.end\s*$", deck):
        raise PlotError("the deck has no .end line")
    return re.sub(r"(?im)^\.end\s*$", lambda _: measures(groups, instance, window) + ".end", deck, count=1)


def charges(log, groups, vdd, period):
    """{group: fJ a clock cycle} from the rerun's log."""
    values = figures(log)
    missing = [group for group in groups if f"control_{group}_current" not in values]
    if missing:
        raise PlotError(f"the log prints no current for {', '.join(missing)}")
    return {group: values[f"control_{group}_current"] * vdd * period * 1e15 for group in groups}


def supply_voltage(deck):
    match = re.search(rf"(?im)^\.param\s+vdd\s*=\s*({NUMBER})\s*$", deck)
    if not match:
        raise PlotError("the deck sets no vdd")
    return float(match.group(1))


def rerun(run_folder, work, instance=INSTANCE, window=WINDOW):
    run_folder, work = Path(run_folder), Path(work)
    for name in ("run.sp", "cells.spice"):
        if not (run_folder / name).is_file():
            raise PlotError(f"{run_folder / name} is missing")
    if work.exists():
        shutil.rmtree(work)
    shutil.copytree(run_folder, work)
    (work / "rerun_of").write_text(f"{run_folder.resolve()}\n")
    cells, groups = split_supplies((work / "cells.spice").read_text())
    (work / "cells.spice").write_text(cells)
    deck = (work / "run.sp").read_text()
    (work / "run.sp").write_text(with_measures(deck, groups, instance, window))
    spiceinit(work)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work.resolve()), HOME=str(work.resolve()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, env=environment)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^error|failed!|no such vector", log):
        raise PlotError(f"ngspice failed in {work}; see run.log")
    return log, groups, supply_voltage(deck)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="an access run folder (spec/access/CORNER)")
    parser.add_argument("--work", default="build/control_charge")
    parser.add_argument("--period", type=float, default=10e-9, help="clock period in s")
    parser.add_argument("--instance", default=INSTANCE, help="the control's instance path in the deck")
    parser.add_argument("--window", nargs=2, default=WINDOW, metavar=("FROM", "TO"),
                        help="averaging window, times or the deck's parameters")
    args = parser.parse_args(argv)
    try:
        log, groups, vdd = rerun(args.folder, args.work, args.instance, args.window)
        energy = charges(log, groups, vdd, args.period)
    except PlotError as error:
        print(f"control_charge: {error}", file=sys.stderr)
        return 1
    for group in groups:
        print(f"control_{group}_fj = {energy[group]:.4g}")
    print(f"control_fj = {sum(energy.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
