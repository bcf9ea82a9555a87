#!/usr/bin/env python3

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

RTL = "rtl/cadet_sequencer.sv"
MODEL = "model/cadet_macro_model.sv"

BENCH = [RTL, MODEL, "benches/sequencer/cadet_sequencer_tb.sv"]
RESET = [RTL, "benches/sequencer/cadet_sequencer_reset_tb.sv"]


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one count printed as 'name = N' in a simulation log."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no {name} count in the log")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines of {name} in the log")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled count: {lines[0]!r}")
    return int(match.group(1))


def parse_reset(text):
    """Unknown outputs of the reset test, which must have started from unknown state."""
    known = parse_count(text, "known_before_clock")
    if known:
        raise BenchError(f"{known} outputs were known before the first clock edge, so the reset test did not start from unknown state")
    return parse_count(text, "unknown_outputs")


def simulate(test, sources, work):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    image = work / f"{test}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    (work / f"{test}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on {test}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{test}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"vvp failed on {test} with status {run.returncode}")
    return run.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("sequencer bench: SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate("bench", BENCH, work)
        for line in [line for line in bench.splitlines() if line.startswith("FAIL")][:20]:
            print(line, file=sys.stderr)
        failures = parse_count(bench, "failures")
        parse_count(bench, "checks")
        unknown = parse_reset(simulate("reset", RESET, work))
    except BenchError as error:
        sys.exit(f"sequencer bench: {error}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()
